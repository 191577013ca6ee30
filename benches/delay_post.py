#!/usr/bin/env python3
# ============================================================================
# delay_post.py : propagation delays and extra transitions, delay bench
# ============================================================================
"""Reads delay_cases.txt, written by benches/delay.sp in its run folder:

    half H                            vdd/2, the threshold of out
    case LEVEL CM TRIP FILE           a transient around the trip TRIP
    case LEVEL CM none                no trip inside +-60 mV

one case for each level 64, 127, 0 and CM 0.9, 1.1, in that order. FILE is
ngspice's wrdata of v(inp) and v(out): time, v(inp), time, v(out). The
steps of inp: trip - 100 mV until 1 us, trip + 10 mV (out rises) until
2 us, trip + 100 mV until 3 us, trip - 10 mV (out falls) until 4 us.

Prints tpd_ns twice a case, rise then fall: from inp crossing the trip
(rising after 0.99 us, falling after 2.99 us) to out's first crossing of
vdd/2 the same way after the same instant; 1000 for a case with no trip.
Then extra_transitions: crossings of vdd/2 by out beyond two, summed over
the cases. An edge of out that is missing, or that comes before its input
edge or after the next one, fails the script.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402

CASES = [(lvl, cm) for lvl in (64, 127, 0) for cm in ("0.9", "1.1")]
T_RISE = 0.99e-6
T_FALL = 2.99e-6
NO_TRIP_NS = 1000


def read_wave(path):
    """Time, v(inp) and v(out) from a wrdata file of two vectors."""
    t, vin, vout = wrdata.read_two(path)
    return t, vin, vout


def crossing(t, v, level, rising, after):
    """First time after `after` at which v crosses level the given way,
    linear between samples; None when there is none."""
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        a, b = v[k - 1] - level, v[k] - level
        hit = (a < 0 <= b) if rising else (a >= 0 > b)
        if hit:
            x = t[k - 1] + (t[k] - t[k - 1]) * a / (a - b)
            if x > after:
                return x
    return None


def delays(t, vin, vout, trip, half):
    """Rise and fall delay in s, and the number of crossings of half by out."""
    tir = crossing(t, vin, trip, True, T_RISE)
    tif = crossing(t, vin, trip, False, T_FALL)
    tor = crossing(t, vout, half, True, T_RISE)
    tof = crossing(t, vout, half, False, T_FALL)
    if tir is None or tif is None:
        raise ValueError("inp does not cross the trip both ways")
    if tor is None or not tir <= tor < tif:
        raise ValueError("no rise of out between the input edges")
    if tof is None or tof < tif:
        raise ValueError("no fall of out after the falling input edge")
    hi = [v > half for v in vout]
    flips = sum(1 for k in range(1, len(hi)) if hi[k] != hi[k - 1])
    return tor - tir, tof - tif, flips


def read_cases(path):
    """vdd/2 and the list of (level, cm, trip or None, file or None)."""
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
                elif words[0] == "case" and len(words) == 5:
                    cases.append((int(words[1]), words[2], float(words[3]), words[4]))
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
    for level, cm, trip, name in cases:
        if trip is None:
            lines.append("tpd_ns = %d" % NO_TRIP_NS)
            lines.append("tpd_ns = %d" % NO_TRIP_NS)
            continue
        if os.path.basename(name) != name:
            raise ValueError("waveform %r outside the run folder" % name)
        t, vin, vout = read_wave(os.path.join(folder, name))
        try:
            tr, tf, flips = delays(t, vin, vout, trip, half)
        except ValueError as e:
            raise ValueError("%s: %s" % (name, e)) from None
        lines.append("tpd_ns = %.6g" % (tr * 1e9))
        lines.append("tpd_ns = %.6g" % (tf * 1e9))
        more = flips - 2
        print("dbg level %d cm %s rise_ns %.4g fall_ns %.4g crossings_beyond_two %d"
              % (level, cm, tr * 1e9, tf * 1e9, more))
        if more > 0:
            extra += more
    for line in lines:
        print(line)
    print("extra_transitions = %d" % extra)
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
