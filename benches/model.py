#!/usr/bin/env python3
# ============================================================================
# model.py : runs the model bench's decks, fits the model, compares it
# ============================================================================
"""The model bench: at each corner one nominal run (no mismatch) and one
run for each mismatch sample. The simulations are plain ngspice decks in
benches/, each with its parameters at its top; this script composes each
with the run's kit and cells, runs it, fits and compares.

Composition: the deck's title, $SIGNOFF_HEADER (the corner's models, and
the sample's seed), `.param MC_MM_SWITCH=0` for the nominal run's decks,
the kit's hd cells, $SIGNOFF_NETLIST (every block, the drawn core
extracted), then the deck with $ROOT replaced by the project's folder
(an included project file that names $ROOT itself is read in). The
composed deck is written into $SIGNOFF_DIR as NAME.sp, where
`ngspice -b NAME.sp` reruns it. Each deck runs on KLU; where an operating
point of that run fell back on the transient op, or its log fails its
checks, the deck runs once more on Sparse, as NAME_sparse.sp (run_deck).

The nominal run (SIGNOFF_SEED empty):
  model_nominal.sp  the offset at fit.SPARSE_LEVELS at fit.STEP_TEMPS,
                    servo checks at four levels a temperature, v(S) at
                    level 64, and the DAC's settling after full-scale steps
  model_dac.sp      the DAC and its bias alone, S held at the nominal
                    deck's v(S) at 27 C: G1 - G2 at every level
  model_delay.sp    the delay of out after a 100 mV underdrive for each
                    overdrive of OVERDRIVES_MV, both edges, level 64, 27 C
model/fit.py turns the tables into the corner's parameter table, which
must lie within model/fit.py's tolerance of the committed
model/params/CORNER.txt. The run prints delay_ns for each overdrive (rise,
then fall) and fails when the refit moved the table.

A sample run (SIGNOFF_SEED set) runs model_sample.sp: for each series
input offset of SERIES_MV, the level found at 27 C by the logic's rule with
the inputs held that far apart; the trimmed trip at that level at each of
TRIM_TEMPS; the untrimmed offset at the code centre and the trip at
SIDE_LEVELS (codes -15, +15) at UNTRIMMED_TEMPS, and at FAR_LEVELS (codes
-31, -47, -63, +31, +47, +63) at 27 C, for the sample's own step. Every
servo point is checked with the servo open (+-0.1 mV).
The model (model/docslice_model.sv, in Icarus, with the committed table)
takes the sample's untrimmed offsets at UNTRIMMED_TEMPS, its own step on
each sign as a ratio to the table's (sample_step: over codes 0 to 15, 15
to 31, 31 to 47 and 47 to 63 at 27 C, and the first at -40 and 125 C over
27 C) and each case's level, and predicts the trip at the pins at TRIM_TEMPS; the series offset,
which sets only the level, cancels in the comparison. The run prints, case
by case, offset_error_mv = model - transistors at each of TRIM_TEMPS, then
large_code_offset_mv = trimmed trip - series offset at LARGE_CODE_TEMPS for
each nonzero series offset, the offset that a trim against an offset in
series leaves at the temperature ends.
Every run prints dbg lines, and exits non-zero when a simulation, a servo
check, a reader, the fit or the model fails.
"""
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import wrdata  # noqa: E402
import dacsettle_post  # noqa: E402
import delay_post  # noqa: E402
from delay_post import crossing  # noqa: E402
import fit  # noqa: E402

HD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                        "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
DECKS = {name: os.path.join(HERE, "model_%s.sp" % name)
         for name in ("sample", "nominal", "dac", "delay")}
TEMPS = fit.TEMPS                       # the model's own temperatures
SPARSE_LEVELS = fit.SPARSE_LEVELS
OVERDRIVES_MV = (2, 5, 10, 20, 50)      # model_delay.sp's overdrives_mv
SERIES_MV = (0, 12, -12)                # model_sample.sp's series_mv, in its order
TRIM_TEMPS = (-40, 0, 27, 85, 125)      # model_sample.sp's temps
UNTRIMMED_TEMPS = TEMPS                 # model_sample.sp's untrimmed_temps
# model_sample.sp's side_levels (codes -15, +15), at UNTRIMMED_TEMPS, and
# far_levels (codes -31, -47, -63, +31, +47, +63), at 27 C
SIDE_LEVELS = tuple(ends[0] for ends in fit.SEGMENT_LEVELS)
FAR_LEVELS = fit.SEGMENT_LEVELS[0][1:] + fit.SEGMENT_LEVELS[1][1:]
LARGE_CODE_TEMPS = (-40, 125)
SCALE_RANGE = (0.7, 1.3)
RATIO_RANGE = (0.9, 1.1)
OFFSET_LIMIT_MV = 200
# the solver of each deck's run and the name of its composed deck: KLU,
# then Sparse where the KLU run falls back or fails its checks
SOLVERS = (("klu", "%s"), ("sparse", "%s_sparse"))
# the servo check's band: the search's residual may lie this far outside
# [0, one step) before the search counts as wrong
SEARCH_MARGIN_MV = 0.1


# ---------------------------------------------------------------- decks
def set_param(text, name, value):
    """The deck with the value of its one `.param NAME=...` line replaced."""
    pattern = re.compile(r"(?im)^\.param[ \t]+%s[ \t]*=[ \t]*\S+[ \t]*$" % re.escape(name))
    if len(pattern.findall(text)) != 1:
        raise ValueError("the deck holds no single .param %s" % name)
    return pattern.sub(".param %s=%s" % (name, value), text)


def resolve_root(text, seen=()):
    """$ROOT replaced by the project's folder; an included project file that
    names $ROOT itself is read in, as signoff reads a deck's includes."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", lambda _: ROOT, text)
    out = []
    for line in text.split("\n"):
        match = re.match(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)", line)
        path = match and match.group(1)
        if path and path.startswith(ROOT + os.sep):
            if path in seen:
                raise ValueError("%s includes itself" % path)
            with open(path) as f:
                inner = f.read()
            if re.search(r"\$ROOT\b|\$\{ROOT\}", inner):
                out.append("* ---- %s" % os.path.relpath(path, ROOT))
                out.append(resolve_root(inner, seen + (path,)).rstrip("\n"))
                continue
        out.append(line)
    return "\n".join(out)


def set_control(text, name, value):
    """The deck with the value of its one `set NAME = ...` line replaced."""
    pattern = re.compile(r"(?m)^set[ \t]+%s[ \t]*=[ \t]*\S+[ \t]*$" % re.escape(name))
    if len(pattern.findall(text)) != 1:
        raise ValueError("the deck holds no single set %s" % name)
    return pattern.sub("set %s = %s" % (name, value), text)


def compose(deck_text, header, netlist, nominal, params=None, solver=None):
    """The deck as it runs: its title, the header, the no-mismatch line for
    the nominal run's decks, the hd cells, the netlist, then the deck with
    its parameters (and its solver) set."""
    for name, value in (params or {}).items():
        deck_text = set_param(deck_text, name, value)
    if solver is not None:
        deck_text = set_control(deck_text, "solver", solver)
    title, _, body = deck_text.partition("\n")
    lines = [title, ".include %s" % header]
    if nominal:
        lines.append(".param MC_MM_SWITCH=0")
    lines += [".include %s" % HD_CELLS, ".include %s" % netlist, resolve_root(body)]
    return "\n".join(lines).rstrip("\n") + "\n"


def fallbacks(text):
    """Operating points of a log that converged only by ngspice's transient
    fallback, after gmin and source stepping failed."""
    return text.count("Transient op started")


def run_once(folder, name, text):
    """Write text into folder/NAME.sp and run it there; the log's text. A
    non-zero exit or an error line raises."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log = path + ".log"
    start = time.time()
    proc = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=folder)
    print("dbg %s deck: %.1f s" % (name, time.time() - start))
    with open(log) as f:
        out = f.read()
    if proc.returncode != 0:
        raise RuntimeError("ngspice failed on %s (exit %d)" % (name, proc.returncode))
    for line in out.splitlines():
        if re.match(r"^\s*Error", line, re.I):
            raise RuntimeError("%s: %s" % (name, line.strip()))
    return out


def run_deck(folder, name, header, netlist, nominal, params=None, validate=None):
    """Compose benches/model_NAME.sp and run it in folder; returns the log
    and what validate(log) returned.

    Each deck runs on KLU first. Where an operating point fell back on the
    transient op, or validate raises (a servo check missed, a search left
    its residual outside one step, a table is incomplete), the deck runs
    again on Sparse as NAME_sparse.sp: with the string sink's first cascode
    bias (nc from a copy of the string diode, which gave the circuit a second,
    zero-current state), KLU took seven such fallbacks in one sample (tt
    sample 3), two of them wrong decisions of the search, where Sparse took
    none. The Sparse run must pass validate; its fallbacks, if any, are
    printed."""
    with open(DECKS[name]) as f:
        deck = f.read()
    validate = validate or (lambda log: None)
    for solver, run_name in SOLVERS:
        text = run_once(folder, run_name % name,
                        compose(deck, header, netlist, nominal, params, solver))
        falls = fallbacks(text)
        if solver != SOLVERS[-1][0]:
            try:
                result = validate(text)
            except (ValueError, RuntimeError, KeyError, OSError) as error:
                print("dbg %s deck on %s: %s; once more on Sparse" % (name, solver, error))
                continue
            if falls:
                print("dbg %s deck on %s: %d operating points converged only by the transient "
                      "fallback; once more on Sparse" % (name, solver, falls))
                continue
            return text, result
        result = validate(text)
        if falls:
            print("dbg %s deck on %s: %d operating points converged only by the transient "
                  "fallback, its checks passed" % (name, solver, falls))
        return text, result


# ---------------------------------------------------------------- readers
def offset_value(word, line):
    value = float(word)
    if not abs(value) < OFFSET_LIMIT_MV:
        raise ValueError("offset out of range: %s" % line)
    return value


def whole(word, line):
    """An integer that ngspice may print as a float."""
    value = float(word)
    if value != int(value):
        raise ValueError("not a whole number: %s" % line)
    return int(value)


def parse_points(text):
    """The sample deck's lines: {(kind, series_mv, temp, level): trip_mv},
    {series_mv: level found}, servo misses."""
    points, levels, misses = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "point":
            if len(words) != 6 or words[1] not in ("untrimmed", "side", "trimmed"):
                raise ValueError("unparsed line: %s" % line)
            key = (words[1], whole(words[2], line), whole(words[3], line), whole(words[4], line))
            if key in points:
                raise ValueError("point given twice: %s" % line)
            points[key] = offset_value(words[5], line)
        elif words[0] == "level":
            if len(words) != 3:
                raise ValueError("unparsed line: %s" % line)
            series, level = whole(words[1], line), whole(words[2], line)
            if series in levels or not 0 <= level <= 127:
                raise ValueError("level line: %s" % line)
            levels[series] = level
        elif words[0] == "servo_misses":
            if len(words) != 2:
                raise ValueError("unparsed line: %s" % line)
            misses = whole(words[1], line)
    if misses is None:
        raise ValueError("no servo count in the log")
    return points, levels, misses


def expected_points(levels):
    """Every point that the sample deck must give, for the levels found."""
    keys = {("untrimmed", 0, t, lv) for t in UNTRIMMED_TEMPS for lv in (63, 64)}
    keys |= {("side", 0, t, lv) for t in UNTRIMMED_TEMPS for lv in SIDE_LEVELS}
    keys |= {("side", 0, 27, lv) for lv in FAR_LEVELS}
    keys |= {("trimmed", s, t, levels[s]) for s in SERIES_MV for t in TRIM_TEMPS}
    return keys


def check_sample(points, levels, misses):
    """The sample deck's log is whole: a level for each case, each point
    once, no servo check failed."""
    if sorted(levels) != sorted(SERIES_MV):
        raise ValueError("levels for series offsets %s, %s expected"
                         % (sorted(levels), sorted(SERIES_MV)))
    want = expected_points(levels)
    if set(points) != want:
        missing = sorted(want - set(points))
        extra = sorted(set(points) - want)
        raise ValueError("points missing %s, unexpected %s" % (missing[:4], extra[:4]))
    if misses:
        raise RuntimeError("sample deck: %d servo checks failed" % misses)


def parse_sparse(text):
    """{temp: {level: offset_mv}} from the sparse lines of the nominal deck."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "sparse":
            if len(words) != 4:
                raise ValueError("unparsed line: %s" % line)
            found.setdefault(whole(words[1], line), {})[whole(words[2], line)] = \
                offset_value(words[3], line)
    return found


def parse_misses(text):
    """The servo_misses count of a deck's log."""
    found = [line.split() for line in text.splitlines() if line.startswith("servo_misses")]
    if len(found) != 1 or len(found[0]) != 2:
        raise ValueError("no single servo count in the log")
    return whole(found[0][1], found[0])


def parse_source(text):
    """v(S) at level 64, 27 C, of the nominal deck."""
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[:2] == ["source", "27"]:
            value = float(words[2])
            if not 0.05 < value < 1.5:
                raise ValueError("v(S) out of range: %s" % line)
            return value
    raise ValueError("no v(S) at 27 C in the nominal deck's log")


def read_transfer(path, limit=200):
    """The 128 values (mV) of one DC sweep of the level, from wrdata."""
    values = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            cols = line.split()
            if not cols:
                continue
            if len(cols) != 2:
                raise ValueError("%s:%d: expected 2 columns" % (path, n))
            level, value = float(cols[0]), float(cols[1])
            if level != len(values) or not abs(value) < limit:
                raise ValueError("%s:%d: level %g, offset %g" % (path, n, level, value))
            values.append(value)
    if len(values) != 128:
        raise ValueError("%s: %d levels, 128 expected" % (path, len(values)))
    return values


def edge_delay(t, vd, out, half, rising):
    """Delay (ns) of one overdrive transient, by the delay bench's own rule
    (delay_post.delay, with the input difference crossing 0): a missing
    edge, out crossing the other way first, or samples more than
    delay_post.MAX_GAP apart at out's edge, raise."""
    return delay_post.delay(t, vd, out, 0.0, half, rising)[0] * 1e9


def read_delays(folder):
    """{vod_mv: [rise_ns, fall_ns]} from the delay deck's wrdata files, out's
    threshold half of its largest value in the first file."""
    half = None
    delays = {}
    for vod in OVERDRIVES_MV:
        delays[vod] = []
        for edge, rising in (("rise", True), ("fall", False)):
            t, vd, out = wrdata.read_two(os.path.join(folder, "delay_%d_%s.txt" % (vod, edge)))
            half = max(out) / 2 if half is None else half
            delays[vod].append(edge_delay(t, vd, out, half, rising))
    return delays


# ---------------------------------------------------------------- model
def code_of(level):
    """The signed code of a level index, as text: +0..+63, -0..-63."""
    return "+%d" % (level - 64) if level >= 64 else "-%d" % (63 - level)


def trip_at(points, temp, level):
    """The sample's trip at a level of the code centre or a side level."""
    kind = "untrimmed" if level in (63, 64) else "side"
    return points[(kind, 0, temp, level)]


def step_over(points, table, temp, low, high):
    """The sample's step over the nominal circuit's from level low to level
    high (low < high) at temp: the fall of its trip over the fall of the
    table's nominal offset. A higher level lowers the offset, so both falls
    are positive."""
    sample = trip_at(points, temp, low) - trip_at(points, temp, high)
    nominal = fit.nominal_offset_mv(table, low, temp) - fit.nominal_offset_mv(table, high, temp)
    if not nominal > 0:
        raise ValueError("nominal transfer does not fall from level %d to %d at %d C: %g mV"
                         % (low, high, temp, nominal))
    scale = sample / nominal
    if not SCALE_RANGE[0] <= scale <= SCALE_RANGE[1]:
        raise ValueError("sample's step from level %d to %d at %d C is %.3f of the nominal one"
                         % (low, high, temp, scale))
    return scale


def sample_step(points, table):
    """The sample's own step over the nominal one on each sign, as the model
    takes it: {"scales": ((k1..k4) negative, (k1..k4) positive)} at 27 C over
    codes 0 to 15, 15 to 31, 31 to 47 and 47 to 63, and "cold", "hot": (neg,
    pos), the step over codes 0 to 15 at -40 and 125 C over that at 27 C."""
    scales = []
    for side, ends in enumerate(fit.SEGMENT_LEVELS):
        start, row = 63 + side, []
        for end in ends:
            low, high = sorted((start, end))
            row.append(step_over(points, table, 27, low, high))
            start = end
        scales.append(tuple(row))
    step = {"scales": tuple(scales)}
    (n_low, n_high) = SIDE_LEVELS
    for name, temp in (("cold", -40), ("hot", 125)):
        step[name] = (step_over(points, table, temp, n_low, 63) / scales[0][0],
                      step_over(points, table, temp, 64, n_high) / scales[1][0])
        for ratio in step[name]:
            if not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
                raise ValueError("sample's step at %d C is %.4f of that at 27 C" % (temp, ratio))
    return step


def untrimmed_offsets(points):
    """The sample's offset at the code centre (mean of levels 63 and 64)."""
    return {t: (points[("untrimmed", 0, t, 63)] + points[("untrimmed", 0, t, 64)]) / 2
            for t in UNTRIMMED_TEMPS}


def compile_model(folder, params):
    vvp = os.path.join(folder, "model_check.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_check", "-o", vvp,
                    '-Pmodel_check.PARAMS="%s"' % params,
                    os.path.join(ROOT, "model", "docslice_model.sv"),
                    os.path.join(ROOT, "tb", "model_check.sv")], check=True)
    return vvp


def parse_model(text):
    """{temp: offset_mv} from tb/model_check.sv's model_offset_mv lines;
    every temperature of TRIM_TEMPS once, nothing else."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "model_offset_mv":
            if len(words) != 3:
                raise ValueError("unparsed model line: %s" % line)
            temp = whole(words[1], line)
            if temp in found:
                raise ValueError("model gave %d C twice" % temp)
            found[temp] = offset_value(words[2], line)
    if sorted(found) != sorted(TRIM_TEMPS):
        raise ValueError("model printed %s" % text.strip())
    return found


def run_model(vvp, sample, level, step):
    """The model's trip (mV) at the pins at each of TRIM_TEMPS, from Icarus;
    step as sample_step gives it."""
    args = ["vvp", "-n", vvp, "+level=%d" % level,
            "+cold=%.6f" % sample[-40], "+room=%.6f" % sample[27], "+hot=%.6f" % sample[125]]
    for sign, scales in zip(("neg", "pos"), step["scales"]):
        args += ["+%s%d=%.6f" % (sign, n, k) for n, k in enumerate(scales, 1)]
    for name in ("cold", "hot"):
        args += ["+%sneg=%.6f" % (name, step[name][0]), "+%spos=%.6f" % (name, step[name][1])]
    proc = subprocess.run(args, capture_output=True, text=True, check=True)
    return parse_model(proc.stdout)


def check_search(points, levels, step_mv):
    """The search by the logic's rule leaves the trip at 27 C in [s, s + one
    step) for a series offset s, or, where the offset lies beyond the trim's
    reach, stops at level 0 below s or at level 127 above s + one step.
    Any other residual (less or more than SEARCH_MARGIN_MV beyond, the step
    taken at twice step_mv) means a wrong decision, and raises. Returns the
    residuals {s: mV} and the series offsets whose search hit the end of the
    range."""
    residuals, ends = {}, []
    for s in SERIES_MV:
        level = levels[s]
        residual = points[("trimmed", s, 27, level)] - s
        low, high = -SEARCH_MARGIN_MV, 2 * step_mv + SEARCH_MARGIN_MV
        if (level == 0 and residual < low) or (level == 127 and residual > high):
            ends.append(s)
        elif not low <= residual <= high:
            raise RuntimeError("search with %+d mV in series: level %d (code %s) leaves %.4f mV "
                               "at 27 C, outside [0, one step)" % (s, level, code_of(level),
                                                                   residual))
        residuals[s] = residual
    return residuals, ends


def compare(points, levels, model):
    """offset_error_mv (model - transistors) for each case and temperature,
    and large_code_offset_mv (trimmed trip - series offset) at the ends for
    each nonzero series offset, in the order printed."""
    errors, large = [], []
    for s in SERIES_MV:
        for t in TRIM_TEMPS:
            errors.append((s, t, model[s][t] - points[("trimmed", s, t, levels[s])]))
    for s in SERIES_MV:
        if s:
            for t in LARGE_CODE_TEMPS:
                large.append((s, t, points[("trimmed", s, t, levels[s])] - s))
    return errors, large


# ---------------------------------------------------------------- runs
def nominal_tables(text):
    """The nominal deck's log, checked: {temp: {level: offset}} at every
    sparse level and temperature, and v(S) at level 64, 27 C."""
    misses = parse_misses(text)
    if misses:
        raise RuntimeError("%d servo checks failed" % misses)
    sparse = parse_sparse(text)
    for temp in fit.STEP_TEMPS:
        missing = [i for i in SPARSE_LEVELS if i not in sparse.get(temp, {})]
        if missing:
            raise ValueError("levels %s missing at %d C" % (missing, temp))
    return sparse, parse_source(text)


def dac_transfer(folder, sparse27):
    """The offset at every level at 27 C from the DAC deck's table and the
    cubic's worst miss at the sparse levels, which must lie within
    model/fit.py's tolerance."""
    dac = read_transfer(os.path.join(folder, "dac_27.txt"), limit=2000)
    transfer27, residual = fit.transfer_from_dac(dac, sparse27)
    if residual > fit.TOLERANCE["conversion_mv"]:
        raise RuntimeError("the cubic from G1 - G2 to the offset misses by %.4f mV" % residual)
    return transfer27, residual


def nominal_run(folder, header, netlist, corner):
    """The nominal run: the nominal, DAC and delay decks, the fit, the delay
    figures, and the refit against the committed table."""
    _, (sparse, source_v) = run_deck(folder, "nominal", header, netlist, nominal=True,
                                     validate=nominal_tables)
    _, (transfer27, residual) = run_deck(
        folder, "dac", header, netlist, nominal=True, params={"source_v": "%.6f" % source_v},
        validate=lambda log: dac_transfer(folder, sparse[27]))
    print("dbg DAC table through the cubic: within %.4f mV of the circuit at the sparse levels"
          % residual)
    transfer = fit.tables(transfer27, sparse)
    _, delays = run_deck(folder, "delay", header, netlist, nominal=True,
                         validate=lambda log: read_delays(folder))
    wave = dacsettle_post.read_wave(os.path.join(folder, dacsettle_post.NAME))
    settle = max(dacsettle_post.settle(*wave, t0)[0] for t0 in dacsettle_post.STEPS) * 1e9

    # ---- fit, against the committed table
    table = fit.fit_table(corner, transfer, delays, settle)
    params = os.path.join(folder, "params_%s.txt" % corner)
    fit.write_table(params, table)
    for line in fit.describe(table, transfer):
        print("dbg " + line)
    for vod in OVERDRIVES_MV:
        print("dbg delay at %d mV: rise, fall" % vod)
        print("delay_ns = %.6f" % delays[vod][0])
        print("delay_ns = %.6f" % delays[vod][1])
    committed = committed_table(corner)
    moved = fit.compare(fit.read_table(committed), table)
    for line in moved:
        print("dbg table moved: " + line)
    if moved:
        print("model table %s moved beyond tolerance; `make model-params` rewrites it" % committed)
        return 1
    return 0


def sample_points(text, table):
    """The sample deck's log, checked: its points, levels, the sample's own
    step on each sign and the searches' residuals."""
    points, levels, misses = parse_points(text)
    check_sample(points, levels, misses)
    step = sample_step(points, table)
    residuals = check_search(points, levels, max(sum(step["scales"], ())) * table["step_mv"])
    return points, levels, step, residuals


def sample_run(folder, header, netlist, corner):
    """A mismatch sample's run: the sample deck, then the model with the
    committed table against the transistors."""
    start = time.time()
    committed = committed_table(corner)
    table = fit.read_table(committed)
    _, (points, levels, step, residuals) = run_deck(
        folder, "sample", header, netlist, nominal=False,
        validate=lambda log: sample_points(log, table))
    untrimmed = untrimmed_offsets(points)
    for sign, scales in zip("-+", step["scales"]):
        print("dbg sample's step over the nominal one, 27 C, codes %s0 to %s15, to %s31, to %s47, "
              "to %s63: %s" % (sign, sign, sign, sign, sign, " ".join("%.4f" % k for k in scales)))
    print("dbg the same at -40 and 125 C over 27 C, codes 0 to 15: %.4f %.4f (-), %.4f %.4f (+)"
          % (step["cold"][0], step["hot"][0], step["cold"][1], step["hot"][1]))
    residuals, ends = residuals
    print("dbg search residual at 27 C: %s mV" % " ".join(
        "%+d: %.4f" % (s, residuals[s]) for s in SERIES_MV))
    for s in ends:
        print("dbg case %+d mV: beyond the trim's reach, the search stopped at code %s with "
              "%.4f mV left at 27 C" % (s, code_of(levels[s]), residuals[s]))
    print("dbg untrimmed %s mV at %s C" % (" ".join("%.4f" % untrimmed[t] for t in UNTRIMMED_TEMPS),
                                           " ".join("%d" % t for t in UNTRIMMED_TEMPS)))
    vvp = compile_model(folder, committed)
    model = {s: run_model(vvp, untrimmed, levels[s], step) for s in SERIES_MV}
    for s in SERIES_MV:
        print("dbg case %+d mV: level %d code %s, trip %s, model %s mV at %s C" % (
            s, levels[s], code_of(levels[s]),
            " ".join("%.4f" % points[("trimmed", s, t, levels[s])] for t in TRIM_TEMPS),
            " ".join("%.4f" % model[s][t] for t in TRIM_TEMPS),
            " ".join("%d" % t for t in TRIM_TEMPS)))
    errors, large = compare(points, levels, model)
    for s, t, value in errors:
        print("dbg case %+d mV, %d C: model - transistors" % (s, t))
        print("offset_error_mv = %.6f" % value)
    for s, t, value in large:
        print("dbg case %+d mV, %d C: trimmed trip - series offset" % (s, t))
        print("large_code_offset_mv = %.6f" % value)
    print("dbg sample run: %.1f s" % (time.time() - start))
    return 0


def committed_table(corner):
    return os.path.join(ROOT, "model", "params", "%s.txt" % corner)


def nominal_transfer27(table):
    """The nominal offset at every level at 27 C, from a parameter table."""
    return [fit.nominal_offset_mv(table, level, 27) for level in range(fit.LEVELS)]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    if os.environ.get("SIGNOFF_SEED", "") == "":
        return nominal_run(folder, header, netlist, corner)
    return sample_run(folder, header, netlist, corner)


if __name__ == "__main__":
    sys.exit(main())
