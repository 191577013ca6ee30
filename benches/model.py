#!/usr/bin/env python3
# ============================================================================
# model.py : block tables, model fit and model against transistors
# ============================================================================
"""The model bench: at each corner one nominal run (no mismatch) and one
run for each mismatch sample.

The nominal run (SIGNOFF_SEED empty) simulates two ngspice decks of the
whole comparator (every block from $SIGNOFF_NETLIST, the drawn core
extracted) with the DC fixture's sources, mismatch switched off:
nominal deck, CM 1.0 V:
  the offset at sixteen levels spread over the range (fit.SPARSE_LEVELS)
  at -40, 27 and 125 C, with the servo checked at levels 0, 63, 64 and
  127 at each temperature; at 27 C and level 64 the delay of out after a
  100 mV underdrive for each overdrive of OVERDRIVES_MV, both edges, each
  edge a 61 ns transient from its own operating point with the step held
  at 0.05 ns; the settling of G1 - G2 after full-scale code steps.
DAC deck: the DAC and its bias alone, with S held where the whole circuit
  puts it, G1 - G2 at every level at 27 C. Every level of the whole
  circuit in one DC sweep took about 3 minutes, as each point falls back
  on gmin stepping; the DAC alone takes seconds, and a cubic from G1 - G2
  to the offset fitted at the sixteen levels reproduced such a sweep
  within 2 uV (tt).
model/fit.py turns the nominal tables into the corner's parameter table,
which must lie within model/fit.py's tolerance of the committed
model/params/CORNER.txt. The run prints delay_ns for each overdrive of
OVERDRIVES_MV (rise, then fall), and fails when the refit moved the table.

A sample run (SIGNOFF_SEED set) simulates the sample deck, the run's own
mismatch sample, CM 1.0 V:
  untrimmed offset at the code centre (mean of levels 63 and 64) at -40, 27
  and 125 C; the level found at 27 C by the logic's rule (a trial bit is
  kept while out is low); the trimmed offset at that level at -40, 27 and
  125 C; at 27 C the offset at levels 48 and 79, which give the sample's
  own step on each sign (SIDE_LEVELS, 15 steps from the code centre). Every
  servo point is checked with the servo open: out must lie below vdd/2 at
  the offset - 0.1 mV and above it at + 0.1 mV.
The model (model/docslice_model.sv, in Icarus) with the committed table,
which the nominal run holds to the circuit, then takes the sample's
untrimmed offsets, its level and its own step on each sign as a ratio to
the table's nominal transfer (step_scales), with the step's temperature
dependence from the table, and predicts the trimmed offset at the three
temperatures. The run prints offset_error_mv = model - transistors for each
temperature.
Every run prints dbg lines, and exits non-zero when a simulation, a servo
check, the fit or the model fails. The nominal deck once ran in every
sample's run as well, three times at each corner (design notes 1.28).
"""
import os
import re
import subprocess
import sys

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
CELLS = ("bias", "testsw", "preamp", "shunt", "dac", "stage2", "outbuf")
TEMPS = (-40, 27, 125)
CHECK_LEVELS = (0, 63, 64, 127)
SPARSE_LEVELS = fit.SPARSE_LEVELS
OVERDRIVES_MV = (2, 5, 10, 20, 50)
UNDERDRIVE_MV = 100
CM = 1.0
STEP_US = 1.0
SIDE_LEVELS = (48, 79)
SCALE_RANGE = (0.7, 1.3)


# ---------------------------------------------------------------- decks
def preamble(title, header, netlist, nominal):
    lines = [title, ".include %s" % header]
    if nominal:
        lines.append(".param MC_MM_SWITCH=0")
    lines += [".include %s" % HD_CELLS,
              ".include %s" % netlist,
              ".include %s" % os.path.join(ROOT, "cells", "docslice.spice"),
              ".param cm=%g" % CM,
              ".include %s" % os.path.join(ROOT, "benches", "sources.inc"),
              "xdut vdd 0 inp inn vcm ibias test clk c6 c5 c4 c3 c2 c1 c0 out drvoff docslice",
              "xff clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1",
              "eobs obs 0 xdut.xob.ob 0 1"]
    return lines


def servo_check(tag):
    """Servo open at the offset held in $dv (V) -+ 0.1 mV; counts misses in nbad."""
    return ["alter vkserv dc = 0",
            "let t = $cmv + ($dv - 1e-4)/2", "alter vinp dc = t",
            "let t = $cmv - ($dv - 1e-4)/2", "alter vinn dc = t",
            "op", "let t = v(out) lt $vh", "set oklo = \"$&t\"", "destroy all",
            "let t = $cmv + ($dv + 1e-4)/2", "alter vinp dc = t",
            "let t = $cmv - ($dv + 1e-4)/2", "alter vinn dc = t",
            "op", "let t = v(out) gt $vh", "set okhi = \"$&t\"", "destroy all",
            "if $oklo + $okhi lt 2",
            "  let nbad = nbad + 1",
            "  echo dbg servo check failed %s out_low_ok $oklo out_high_ok $okhi" % tag,
            "end",
            "alter vinp dc = $cmv", "alter vinn dc = $cmv"]


def servo_point(tag):
    """Servo closed at the present level and temperature; offset in $dv, echoed."""
    return ["alter vkserv dc = 1", "op",
            "let d = v(inp) - v(inn)", "set dv = \"$&d\"", "let o = 1000*d",
            "echo point %s $&o" % tag, "destroy all"] + servo_check(tag)


def control_start():
    # operating points go straight to gmin stepping (design notes 1.28)
    return [".save v(inp) v(inn) v(out) v(vdd)", ".control",
            "option noopiter", "option temp = 27", "op",
            "let t = v(vdd)/2", "set vh = \"$&t\"",
            "let t = v(inp)", "set cmv = \"$&t\"",
            "destroy all", "let nbad = 0"]


def control_end():
    return ["echo servo_misses $&nbad", ".endc", ".end"]


def sample_deck(header, netlist):
    lines = preamble("model bench: sample tables", header, netlist, nominal=False)
    lines += control_start()
    for temp in TEMPS:
        lines.append("option temp = %d" % temp)
        for level in (63, 64):
            lines.append("alter vlvl dc = %d" % level)
            lines += servo_point("untrimmed %d %d" % (temp, level))
    lines.append("option temp = 27")
    for level in SIDE_LEVELS:
        lines.append("alter vlvl dc = %d" % level)
        lines += servo_point("side 27 %d" % level)
    lines += ["alter vkserv dc = 0", "set lvl = 0"]
    lines += ["foreach bit 64 32 16 8 4 2 1",
              "  let t = $lvl + $bit", "  set trial = \"$&t\"",
              "  alter vlvl dc = $trial", "  op",
              "  let o = v(out)",
              "  if o lt $vh", "    set lvl = $trial", "  end",
              "  destroy all",
              "end",
              "echo level $lvl",
              "alter vlvl dc = $lvl"]
    for temp in TEMPS:
        lines.append("option temp = %d" % temp)
        lines += servo_point("trimmed %d $lvl" % temp)
    lines += control_end()
    return "\n".join(lines) + "\n"


def nominal_deck(header, netlist):
    lines = preamble("model bench: nominal tables", header, netlist, nominal=True)
    lines.append(".save v(xdut.G1) v(xdut.G2) v(xdut.xdac.t63) v(xdut.xdac.t64) v(xdut.S)")
    lines += control_start()
    for temp in TEMPS:
        lines.append("option temp = %d" % temp)
        for level in SPARSE_LEVELS:
            lines += ["alter vlvl dc = %d" % level, "alter vkserv dc = 1", "op",
                      "let d = v(inp) - v(inn)", "set dv = \"$&d\"", "let o = 1000*d",
                      "echo sparse %d %d $&o" % (temp, level)]
            if level == 64:
                lines += ["let t = v(xdut.S)", "echo source %d $&t" % temp]
            lines.append("destroy all")
            if level in CHECK_LEVELS:
                lines += servo_check("nominal %d %d" % (temp, level))

    # delay at the trip of level 64, 27 C, inp stepped alone
    lines += ["option temp = 27", "alter vlvl dc = 64", "alter vkserv dc = 1", "op",
              "let t = v(inp) - v(inn)", "set trip = \"$&t\"", "destroy all",
              "alter vkserv dc = 0", "alter vinp dc = $cmv", "alter vinn dc = $cmv"]
    for vod in OVERDRIVES_MV:
        u = UNDERDRIVE_MV * 1e-3
        o = vod * 1e-3
        lines += ["let t = $cmv + $trip - %g" % u, "set v0 = \"$&t\"",
                  "let t = $cmv + $trip + %g" % o, "set v1 = \"$&t\"",
                  "let t = $cmv + $trip + %g" % u, "set v2 = \"$&t\"",
                  "let t = $cmv + $trip - %g" % o, "set v3 = \"$&t\""]
        # each edge from its own operating point, the step held at 0.05 ns
        for edge, a, b in (("rise", "$v0", "$v1"), ("fall", "$v2", "$v3")):
            lines += ["alter @vinp[pwl] = [ 0 %s 1n %s 2n %s 61n %s ]" % (a, a, b, b),
                      "tran 0.01n 61n 0 0.05n",
                      "let vd = v(inp) - v(inn) - $trip",
                      "wrdata delay_%d_%s.txt vd v(out)" % (vod, edge),
                      "destroy all"]

    # DAC settling: levels 64, 127 at 3 us, 0 at 6 us, 64 at 9 us
    lines += ["alter @vinp[pwl] = [ 0 $cmv 1 $cmv ]", "alter vinn dc = $cmv",
              "alter @vlvl[pwl] = [ 0 64 3u 64 3.001u 127 6u 127 6.001u 0 9u 0 9.001u 64 12u 64 ]",
              "tran 0.5n 12u 0 5n",
              "let d = v(xdut.G1) - v(xdut.G2)",
              "let delta = v(xdut.xdac.t63) - v(xdut.xdac.t64)",
              "wrdata %s d delta" % dacsettle_post.NAME,
              "destroy all"]
    lines += control_end()
    return "\n".join(lines) + "\n"


def dac_deck(header, netlist, source_v):
    """The DAC and its bias alone, mismatch off, S held where the whole
    circuit puts it at level 64: G1 - G2 at every level, 27 C."""
    lines = ["model bench: DAC table", ".include %s" % header, ".param MC_MM_SWITCH=0",
             ".include %s" % HD_CELLS, ".include %s" % netlist,
             ".param cm=%g" % CM,
             ".include %s" % os.path.join(ROOT, "benches", "sources.inc"),
             "vobs obs 0 dc 0",
             "vsrc S 0 dc %.6f" % source_v,
             "xbias vdd 0 ibias nb bias",
             "xdac vdd 0 S nb c6 c5 c4 c3 c2 c1 c0 G1 G2 dac",
             ".save v(G1) v(G2)",
             ".control", "option temp = 27", "dc vlvl 0 127 1",
             "let dg = 1000*(v(G1) - v(G2))", "wrdata dac_27.txt dg", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- runs
def run_ngspice(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log = path + ".log"
    proc = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=folder)
    with open(log) as f:
        out = f.read()
    if proc.returncode != 0:
        raise RuntimeError("ngspice failed on %s (exit %d)" % (name, proc.returncode))
    for line in out.splitlines():
        if re.match(r"^\s*Error", line, re.I):
            raise RuntimeError("%s: %s" % (name, line.strip()))
    return out


def parse_points(text):
    """{(kind, temp, level): offset_mv}, the level of the search, servo misses."""
    points, level, misses = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "point":
            if len(words) != 5:
                raise ValueError("unparsed line: %s" % line)
            value = float(words[4])
            if value != value or abs(value) > 200:
                raise ValueError("offset out of range: %s" % line)
            points[(words[1], int(words[2]), int(float(words[3])))] = value
        elif words[0] == "level":
            level = int(float(words[1]))
        elif words[0] == "servo_misses":
            misses = int(float(words[1]))
    if misses is None:
        raise ValueError("no servo count in the log")
    return points, level, misses


def parse_sparse(text):
    """{temp: {level: offset_mv}} from the sparse lines of the nominal deck."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "sparse":
            if len(words) != 4:
                raise ValueError("unparsed line: %s" % line)
            value = float(words[3])
            if not abs(value) < 200:
                raise ValueError("offset out of range: %s" % line)
            found.setdefault(int(words[1]), {})[int(words[2])] = value
    return found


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


def step_scales(points, transfer27, side=SIDE_LEVELS):
    """The sample's step on each sign over the nominal circuit's, (neg, pos).

    points: {(kind, temp, level): offset} of the sample deck, transfer27:
    the nominal offset at each level at 27 C. The negative side runs from
    level side[0] to 63, the positive from 64 to side[1]; a higher level
    lowers the offset, so each difference below is positive.
    """
    low, high = side
    sample_neg = points[("side", 27, low)] - points[("untrimmed", 27, 63)]
    sample_pos = points[("untrimmed", 27, 64)] - points[("side", 27, high)]
    nominal_neg = transfer27[low] - transfer27[63]
    nominal_pos = transfer27[64] - transfer27[high]
    if not (nominal_neg > 0 and nominal_pos > 0):
        raise ValueError("nominal transfer does not fall with the level: %g, %g mV"
                         % (nominal_neg, nominal_pos))
    scales = (sample_neg / nominal_neg, sample_pos / nominal_pos)
    for scale in scales:
        if not SCALE_RANGE[0] <= scale <= SCALE_RANGE[1]:
            raise ValueError("sample's step is %.3f of the nominal one" % scale)
    return scales


def run_model(folder, params, sample, level, scales=(1.0, 1.0)):
    """The model's trimmed offset (mV) at each temperature, from Icarus."""
    vvp = os.path.join(folder, "model_check.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_check", "-o", vvp,
                    '-Pmodel_check.PARAMS="%s"' % params,
                    os.path.join(ROOT, "model", "docslice_model.sv"),
                    os.path.join(ROOT, "tb", "model_check.sv")], check=True)
    args = ["vvp", "-n", vvp, "+level=%d" % level,
            "+cold=%.6f" % sample[-40], "+room=%.6f" % sample[27], "+hot=%.6f" % sample[125],
            "+neg=%.6f" % scales[0], "+pos=%.6f" % scales[1]]
    proc = subprocess.run(args, capture_output=True, text=True, check=True)
    found = {}
    for line in proc.stdout.splitlines():
        words = line.split()
        if words and words[0] == "model_offset_mv":
            found[int(words[1])] = float(words[2])
    if sorted(found) != sorted(TEMPS):
        raise ValueError("model printed %s" % proc.stdout.strip())
    return found


def nominal_run(folder, header, netlist, corner):
    """The nominal run: the nominal and DAC decks, the fit, the delay
    figures, and the refit against the committed table."""
    text = run_ngspice(folder, "nominal", nominal_deck(header, netlist))
    _, _, misses = parse_points(text)
    if misses:
        raise RuntimeError("nominal deck: %d servo checks failed" % misses)
    sparse = parse_sparse(text)
    source_v = parse_source(text)
    run_ngspice(folder, "dac", dac_deck(header, netlist, source_v))
    dac = read_transfer(os.path.join(folder, "dac_27.txt"), limit=2000)
    transfer27, residual = fit.transfer_from_dac(dac, sparse[27])
    print("dbg DAC table through the cubic: within %.4f mV of the circuit at the sparse levels"
          % residual)
    if residual > fit.TOLERANCE["conversion_mv"]:
        raise RuntimeError("the cubic from G1 - G2 to the offset misses by %.4f mV" % residual)
    transfer = fit.tables(transfer27, sparse)
    half = None
    delays = {}
    for vod in OVERDRIVES_MV:
        delays[vod] = []
        for edge, rising in (("rise", True), ("fall", False)):
            t, vd, out = wrdata.read_two(os.path.join(folder, "delay_%d_%s.txt" % (vod, edge)))
            half = max(out) / 2 if half is None else half
            delays[vod].append(edge_delay(t, vd, out, half, rising))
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


def sample_run(folder, header, netlist, corner):
    """A mismatch sample's run: the sample deck, then the model with the
    committed table against the transistors."""
    text = run_ngspice(folder, "sample", sample_deck(header, netlist))
    points, level, misses = parse_points(text)
    if misses or level is None:
        raise RuntimeError("sample deck: %s servo checks failed, level %s" % (misses, level))
    untrimmed = {t: (points[("untrimmed", t, 63)] + points[("untrimmed", t, 64)]) / 2
                 for t in TEMPS}
    trimmed = {t: points[("trimmed", t, level)] for t in TEMPS}
    committed = committed_table(corner)
    table = fit.read_table(committed)
    scales = step_scales(points, nominal_transfer27(table))
    print("dbg sample's step over the nominal one: %.4f (codes -0 to -15), %.4f (+0 to +15)"
          % scales)
    model = run_model(folder, committed, untrimmed, level, scales)
    print("dbg level %d untrimmed %s trimmed %s model %s" % (
        level, " ".join("%.4f" % untrimmed[t] for t in TEMPS),
        " ".join("%.4f" % trimmed[t] for t in TEMPS), " ".join("%.4f" % model[t] for t in TEMPS)))
    for temp in TEMPS:
        print("offset_error_mv = %.6f" % (model[temp] - trimmed[temp]))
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
