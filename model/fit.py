# ============================================================================
# fit.py : parameter table of the real-number model
# ============================================================================
"""Fits the parameters of model/docslice_model.sv to the nominal block
tables of one corner, writes and reads the table, and compares two tables.

Offsets are v(inp) - v(inn) at the trip in mV, at level index i = 0..127;
a higher level lowers the offset. The bench gives the circuit's offset at
the sixteen SPARSE_LEVELS at each of STEP_TEMPS (-40, 0, 27, 85, 125 C),
and the DAC's G1 - G2 at every level at 27 C; a cubic in G1 - G2 fitted at
the sparse levels gives the offset at every level at 27 C. At each
temperature T:
    centre c(T) = (off(63) + off(64)) / 2
    step   s(T) = least-squares slope of -off against i over SPARSE_LEVELS
and  s(T) / s(27) - 1 = a1 x + a2 x^2 + a3 x^3 + a4 x^4, x = T - 27,
                        through -40, 0, 85 and 125 C,
     e(i) = c(27) - off(i) - s(27) (i - 63.5)         at 27 C,
     t_d(vod) = t0 + q / vod                           least squares, each edge.
The nominal centre keeps its parabola through -40, 27 and 125 C (TEMPS), as
a sample's untrimmed offset does. A parabola through three temperatures
left the step 0.4 to 0.7 % low at 85 C against the circuit (tt, cascoded
string sink), which is why the step has five.

A sample's offset (offset_mv) scales the nominal trim on each sign, segment
by segment (codes 0 to 15, 15 to 31, 31 to 47, 47 to 63), by its own step
over the nominal one there at 27 C, and by the temperature ratio of its
step over codes 0 to 15, measured at -40 and 125 C and taken on a parabola
through the three temperatures.
"""
import math

TEMPS = (-40, 27, 125)
STEP_TEMPS = (-40, 0, 27, 85, 125)
LEVELS = 128
SPARSE_LEVELS = (0, 9, 18, 27, 36, 45, 54, 63, 64, 73, 82, 91, 100, 109, 118, 127)
CENTRE = 63.5
# the levels that end the segments of a sample's own step on each sign:
# codes 15, 31, 47 and 63; each segment starts where the one before ends,
# the first at the code centre
SEGMENT_LEVELS = ((48, 32, 16, 0), (79, 95, 111, 127))
KEYS = ("step_mv", "step_tc1", "step_tc2", "step_tc3", "step_tc4", "nominal_cold_mv",
        "nominal_room_mv", "nominal_hot_mv", "dac_settle_ns", "rise_t0_ns", "rise_q_nsmv",
        "fall_t0_ns", "fall_q_nsmv")
STEP_TCS = ("step_tc1", "step_tc2", "step_tc3", "step_tc4")

# a refit may move the committed table this far before the model bench fails
TOLERANCE = {
    "step_pct": 1.0,          # s(T) at -40, 27 and 125 C
    "offset_mv": 0.05,        # c(T) and each e(i)
    "delay_pct": 10.0,        # t_d at 2 and 50 mV, and the DAC's settling
    "conversion_mv": 0.01,    # the cubic's miss at the sparse levels
}


# ---------------------------------------------------------------- fit
def centre(values):
    """values: {level: offset}, or a list of all 128."""
    return (values[63] + values[64]) / 2


def slope(values):
    """Step s: the least-squares slope of -offset against the level over
    SPARSE_LEVELS, which are symmetric about the centre."""
    xs = [i - CENTRE for i in SPARSE_LEVELS]
    return -sum(x * values[i] for x, i in zip(xs, SPARSE_LEVELS)) / sum(x * x for x in xs)


def delay_fit(points):
    """t0, q of t = t0 + q / vod, least squares over (vod, t) points."""
    xs = [1.0 / v for v, _ in points]
    ys = [t for _, t in points]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    q = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    return my - q * mx, q


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the small fits."""
    n = len(vector)
    a = [list(row) + [v] for row, v in zip(matrix, vector)]
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(a[r][col]))
        if a[pivot][col] == 0:
            raise ValueError("singular fit")
        a[col], a[pivot] = a[pivot], a[col]
        for r in range(col + 1, n):
            f = a[r][col] / a[col][col]
            for c in range(col, n + 1):
                a[r][c] -= f * a[col][c]
    x = [0.0] * n
    for r in range(n - 1, -1, -1):
        x[r] = (a[r][n] - sum(a[r][c] * x[c] for c in range(r + 1, n))) / a[r][r]
    return x


def transfer_from_dac(dac, sparse27):
    """The offset at every level at 27 C from the DAC's G1 - G2 (mV, every
    level) and the circuit's offset at SPARSE_LEVELS: a cubic in G1 - G2,
    least squares. Returns the 128 offsets and the cubic's worst miss at
    the sparse levels."""
    if len(dac) != LEVELS:
        raise ValueError("DAC table has %d levels" % len(dac))
    missing = [i for i in SPARSE_LEVELS if i not in sparse27]
    if missing:
        raise ValueError("levels %s missing at 27 C" % missing)
    scale = max(abs(v) for v in dac)
    xs = [dac[i] / scale for i in SPARSE_LEVELS]
    ys = [sparse27[i] for i in SPARSE_LEVELS]
    normal = [[sum(x ** (j + k) for x in xs) for k in range(4)] for j in range(4)]
    right = [sum(y * x ** j for x, y in zip(xs, ys)) for j in range(4)]
    coef = solve(normal, right)
    curve = [sum(c * (v / scale) ** j for j, c in enumerate(coef)) for v in dac]
    miss = max(abs(curve[i] - sparse27[i]) for i in SPARSE_LEVELS)
    return curve, miss


def tables(transfer27, sparse):
    """{T: {level: offset}} from the 27 C list and the sparse tables."""
    if len(transfer27) != LEVELS:
        raise ValueError("transfer at 27 C has %d levels" % len(transfer27))
    out = {27: dict(enumerate(transfer27))}
    for temp in STEP_TEMPS:
        if temp == 27:
            continue
        missing = [i for i in SPARSE_LEVELS if i not in sparse.get(temp, {})]
        if missing:
            raise ValueError("levels %s missing at %d C" % (missing, temp))
        out[temp] = dict(sparse[temp])
    return out


def fit_table(corner, transfer, delays, settle_ns):
    """transfer: {T: {level: offset}} as tables() gives;
    delays: {vod_mv: (rise_ns, fall_ns)}."""
    if len(delays) < 3:
        raise ValueError("delay at %d overdrives, three or more needed" % len(delays))
    steps = {t: slope(transfer[t]) for t in STEP_TEMPS}
    s27 = steps[27]
    if not s27 > 0:
        raise ValueError("step at 27 C is %g mV" % s27)
    # s(T) / s(27) - 1 through the four other temperatures, exactly; solved
    # in x / 100 for a well-scaled matrix
    others = [t - 27 for t in STEP_TEMPS if t != 27]
    scaled = solve([[(x / 100.0) ** p for p in range(1, 5)] for x in others],
                   [steps[x + 27] / s27 - 1 for x in others])
    coef = [c / 100.0 ** p for p, c in enumerate(scaled, 1)]
    off27 = transfer[27]
    c27 = centre(off27)
    table = {"corner": corner, "step_mv": s27,
             "nominal_cold_mv": centre(transfer[-40]), "nominal_room_mv": c27,
             "nominal_hot_mv": centre(transfer[125]), "dac_settle_ns": settle_ns,
             "deviation": [c27 - off27[i] - s27 * (i - CENTRE) for i in range(LEVELS)]}
    table.update(zip(STEP_TCS, coef))
    for k, edge in enumerate(("rise", "fall")):
        t0, q = delay_fit([(vod, d[k]) for vod, d in sorted(delays.items())])
        table[edge + "_t0_ns"], table[edge + "_q_nsmv"] = t0, q
    for key in KEYS:
        if not math.isfinite(table[key]):
            raise ValueError("%s is not finite" % key)
    return table


# ---------------------------------------------------------------- model equations
def step_at(table, temp):
    x = temp - 27
    return table["step_mv"] * (1 + sum(table[key] * x ** p for p, key in enumerate(STEP_TCS, 1)))


def parabola(cold, room, hot, temp):
    tc, tr, th = TEMPS
    return (cold * (temp - tr) * (temp - th) / ((tc - tr) * (tc - th))
            + room * (temp - tc) * (temp - th) / ((tr - tc) * (tr - th))
            + hot * (temp - tc) * (temp - tr) / ((th - tc) * (th - tr)))


def trim_mv(table, level, temp):
    s = step_at(table, temp)
    return s * (level - CENTRE) + s / table["step_mv"] * table["deviation"][level]


def nominal_offset_mv(table, level, temp):
    u = parabola(table["nominal_cold_mv"], table["nominal_room_mv"],
                 table["nominal_hot_mv"], temp)
    return u - trim_mv(table, level, temp)


def sample_trim_mv(table, level, temp, step=None):
    """A sample's trim, as model/docslice_model.sv gives it. step: its own
    step over the nominal one, {"scales": ((k1, k2, k3, k4) of the negative
    sign, (k1, k2, k3, k4) of the positive), "cold": (r-, r+), "hot": (r-,
    r+)}: k1..k4 over codes 0 to 15, 15 to 31, 31 to 47 and 47 to 63 (27 C),
    cold and hot the step over codes 0 to 15 at -40 and 125 C over that at
    27 C; missing entries are 1."""
    step = step or {}
    side = 0 if level < 64 else 1
    scales = step.get("scales", ((1.0,) * 4, (1.0,) * 4))[side]
    ratio = parabola(step.get("cold", (1.0, 1.0))[side], 1.0,
                     step.get("hot", (1.0, 1.0))[side], temp)
    trim, start = 0.0, 0.0                 # the nominal trim is 0 at the centre
    for k, end in zip(scales, SEGMENT_LEVELS[side]):
        past = level <= end if side == 0 else level >= end
        reach = trim_mv(table, end if past else level, temp)
        trim += k * (reach - start)
        if not past:
            break
        start = reach
    return ratio * trim


def offset_mv(table, level, temp, untrimmed, step=None):
    """A sample's offset, as model/docslice_model.sv gives it: untrimmed,
    {-40: Vu, 27: Vu, 125: Vu}, its untrimmed offsets (a parabola between
    them); step as sample_trim_mv takes it."""
    u = parabola(untrimmed[-40], untrimmed[27], untrimmed[125], temp)
    return u - sample_trim_mv(table, level, temp, step)


def delay_ns(table, vod_mv, edge):
    return table[edge + "_t0_ns"] + table[edge + "_q_nsmv"] / vod_mv


def describe(table, transfer):
    """Lines on the fit: the step and its ratio at the ends, and the worst
    difference between the model and the nominal transfer at each T, over
    the levels that the bench gives there."""
    lines = ["step %.4f mV, s(T)/s(27) %s at %s C" % (
        table["step_mv"], " ".join("%.4f" % (step_at(table, t) / table["step_mv"]) for t in STEP_TEMPS),
        " ".join("%d" % t for t in STEP_TEMPS))]
    for temp in STEP_TEMPS:
        worst = max(abs(nominal_offset_mv(table, i, temp) - v)
                    for i, v in transfer[temp].items())
        lines.append("nominal transfer at %d C: model within %.4f mV" % (temp, worst))
    lines.append("delay t0 %.3f / %.3f ns, q %.3f / %.3f ns mV (rise / fall), DAC %.1f ns"
                 % (table["rise_t0_ns"], table["fall_t0_ns"], table["rise_q_nsmv"],
                    table["fall_q_nsmv"], table["dac_settle_ns"]))
    return lines


# ---------------------------------------------------------------- table file
def write_table(path, table):
    with open(path, "w") as f:
        f.write("# docslice model parameters, corner %s\n" % table["corner"])
        f.write("# generated by model/fit.py from the model bench (make model-params)\n")
        for key in KEYS:
            f.write("%-18s %.6g\n" % (key, table[key]))
        for i, value in enumerate(table["deviation"]):
            f.write("deviation_%-8d %.6g\n" % (i, value))


def read_table(path):
    table = {"deviation": [None] * LEVELS}
    seen = set()
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            if line.startswith("#"):
                words = line.split()
                if words[1:4] == ["docslice", "model", "parameters,"]:
                    table["corner"] = words[-1]
                continue
            words = line.split()
            if len(words) != 2:
                raise ValueError("%s:%d: unparsed line" % (path, n))
            key, value = words[0], float(words[1])
            if not math.isfinite(value):
                raise ValueError("%s:%d: value not finite" % (path, n))
            if key in seen:
                raise ValueError("%s:%d: %s given twice" % (path, n, key))
            seen.add(key)
            index = key[len("deviation_"):]
            if key.startswith("deviation_") and index.isdigit() and int(index) < LEVELS:
                table["deviation"][int(index)] = value
            elif key in KEYS:
                table[key] = value
            else:
                raise ValueError("%s:%d: unknown key %s" % (path, n, key))
    missing = [k for k in KEYS if k not in table]
    if missing or None in table["deviation"]:
        raise ValueError("%s: values missing (%s)" % (path, " ".join(missing) or "deviation"))
    return table


def compare(committed, refit):
    """What moved beyond TOLERANCE from the committed table to the refit."""
    moved = []
    for temp in STEP_TEMPS:
        a, b = step_at(committed, temp), step_at(refit, temp)
        if abs(b / a - 1) * 100 > TOLERANCE["step_pct"]:
            moved.append("step at %d C %.4f -> %.4f mV" % (temp, a, b))
    for key in ("nominal_cold_mv", "nominal_room_mv", "nominal_hot_mv"):
        if abs(refit[key] - committed[key]) > TOLERANCE["offset_mv"]:
            moved.append("%s %.4f -> %.4f" % (key, committed[key], refit[key]))
    worst = max(range(LEVELS), key=lambda i: abs(refit["deviation"][i] - committed["deviation"][i]))
    if abs(refit["deviation"][worst] - committed["deviation"][worst]) > TOLERANCE["offset_mv"]:
        moved.append("deviation at level %d %.4f -> %.4f mV" % (
            worst, committed["deviation"][worst], refit["deviation"][worst]))
    for edge in ("rise", "fall"):
        for vod in (2.0, 50.0):
            a, b = delay_ns(committed, vod, edge), delay_ns(refit, vod, edge)
            if abs(b / a - 1) * 100 > TOLERANCE["delay_pct"]:
                moved.append("%s delay at %g mV %.3f -> %.3f ns" % (edge, vod, a, b))
    a, b = committed["dac_settle_ns"], refit["dac_settle_ns"]
    if abs(b / a - 1) * 100 > TOLERANCE["delay_pct"]:
        moved.append("DAC settling %.1f -> %.1f ns" % (a, b))
    return moved
