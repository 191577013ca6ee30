#!/usr/bin/env python3
# ============================================================================
# delay_post.py : propagation delays and extra transitions, delay bench
# ============================================================================
"""Reads delay_cases.txt, written by benches/delay.sp in its run folder:

    half H                            vdd/2, the threshold of out
    case LEVEL CM TRIP RISE FALL      two transients around the trip TRIP
    case LEVEL CM none                no trip inside +-60 mV

one case for each level 64, 127, 0 and CM 0.9, 1.1, in that order. RISE and
FALL are ngspice's wrdata of v(inp) and v(out): time, v(inp), time, v(out).
Each starts from the operating point of its first level and steps inp with
a 1 ns edge at 1 ns: RISE from trip - 100 mV to trip + 10 mV (out rises),
FALL from trip + 100 mV to trip - 10 mV (out falls).

Prints tpd_ns twice a case, rise then fall: from inp crossing the trip
(after 0.99 ns) to out's first crossing of vdd/2 the same way after that
instant; 1000 for a case with no trip. Then extra_transitions: crossings
of vdd/2 by out beyond one a transient, summed over the cases. An edge of
out that is missing, a crossing the other way before it, or samples more
than 0.1 ns apart at the edge fail the script.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402

CASES = [(lvl, cm) for lvl in (64, 127, 0) for cm in ("0.9", "1.1")]
T_EDGE = 0.99e-9
# largest sample interval around out's crossing: a wider one leaves the
# edge's place to a straight line between far points
MAX_GAP = 0.1e-9
NO_TRIP_NS = 1000


def read_wave(path):
    """Time, v(inp) and v(out) from a wrdata file of two vectors."""
    t, vin, vout = wrdata.read_two(path)
    return t, vin, vout


def crossing(t, v, level, rising, after, gap=None):
    """First time after `after` at which v crosses level the given way,
    linear between samples; None when there is none. With gap, the two
    samples around the crossing must lie at most gap apart."""
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        a, b = v[k - 1] - level, v[k] - level
        hit = (a < 0 <= b) if rising else (a >= 0 > b)
        if hit:
            x = t[k - 1] + (t[k] - t[k - 1]) * a / (a - b)
            if x > after:
                if gap is not None and t[k] - t[k - 1] > gap:
                    raise ValueError("samples %.3g ns apart at out's edge" % ((t[k] - t[k - 1]) * 1e9))
                return x
    return None


def delay(t, vin, vout, trip, half, rising):
    """Delay in s of one step, and the number of crossings of half by out."""
    tin = crossing(t, vin, trip, rising, T_EDGE)
    if tin is None:
        raise ValueError("inp does not cross the trip")
    tout = crossing(t, vout, half, rising, T_EDGE, MAX_GAP)
    if tout is None:
        raise ValueError("no %s of out after the input edge" % ("rise" if rising else "fall"))
    back = crossing(t, vout, half, not rising, T_EDGE)
    if back is not None and back < tout:
        raise ValueError("out crosses the other way before its edge")
    if tout < tin:
        raise ValueError("out crosses before the input edge")
    hi = [v > half for v in vout]
    flips = sum(1 for k in range(1, len(hi)) if hi[k] != hi[k - 1])
    return tout - tin, flips


def read_cases(path):
    """vdd/2 and the list of (level, cm, trip or None, [rise file, fall file] or None)."""
    half = None
    cases = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            words = line.split()
            if not words:
                continue
            try:
                if words[0] == "half" and len(words) == 2 and half is None:
                    half = float(words[1])
                elif words[0] == "case" and len(words) == 4 and words[3] == "none":
                    cases.append((int(words[1]), words[2], None, None))
                elif words[0] == "case" and len(words) == 6:
                    cases.append((int(words[1]), words[2], float(words[3]), words[4:6]))
                else:
                    raise ValueError
            except ValueError:
                raise ValueError("%s:%d: unread line %r" % (path, n, line.strip())) from None
    if half is None or not math.isfinite(half) or half <= 0:
        raise ValueError("%s: no vdd/2" % path)
    if [(c[0], c[1]) for c in cases] != CASES:
        raise ValueError("%s: cases %s, expected %s" % (path, [(c[0], c[1]) for c in cases], CASES))
    for c in cases:
        if c[2] is not None and not math.isfinite(c[2]):
            raise ValueError("%s: trip not finite" % path)
    return half, cases


def main(folder):
    half, cases = read_cases(os.path.join(folder, "delay_cases.txt"))
    extra = 0
    lines = []
    for level, cm, trip, names in cases:
        if trip is None:
            lines.append("tpd_ns = %d" % NO_TRIP_NS)
            lines.append("tpd_ns = %d" % NO_TRIP_NS)
            continue
        got = []
        more = 0
        for name, rising in zip(names, (True, False)):
            if os.path.basename(name) != name:
                raise ValueError("waveform %r outside the run folder" % name)
            t, vin, vout = read_wave(os.path.join(folder, name))
            try:
                d, flips = delay(t, vin, vout, trip, half, rising)
            except ValueError as e:
                raise ValueError("%s: %s" % (name, e)) from None
            got.append(d)
            more += max(flips - 1, 0)
        lines.append("tpd_ns = %.6g" % (got[0] * 1e9))
        lines.append("tpd_ns = %.6g" % (got[1] * 1e9))
        print("dbg level %d cm %s rise_ns %.4g fall_ns %.4g crossings_beyond_one %d"
              % (level, cm, got[0] * 1e9, got[1] * 1e9, more))
        extra += more
    for line in lines:
        print(line)
    print("extra_transitions = %d" % extra)
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
