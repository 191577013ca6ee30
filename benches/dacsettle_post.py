#!/usr/bin/env python3
# ============================================================================
# dacsettle_post.py : band time of G1 - G2 after each code step
# ============================================================================
"""Reads dacsettle_wave.txt, written by benches/dacsettle.sp in its run
folder: ngspice's wrdata of d = v(G1) - v(G2) and delta = v(t63) - v(t64),
as time, d, time, delta. The code steps at 3, 6 and 9 us and holds each
code 3 us.

For each step the final value of d is its mean over the last 100 ns of the
step and tol is a quarter of the mean of delta there. settle_ns is the time
from the code edge to the instant after which d stays within tol of its
final value (the last sample outside the band, then the crossing to the
next, linear). Prints settle_ns for each step. A step with no sample
outside the band (no step seen) or one that does not settle within its
3 us fails the script.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402

NAME = "dacsettle_wave.txt"
STEPS = (3e-6, 6e-6, 9e-6)
HOLD = 3e-6
FINAL = 100e-9


def read_wave(path):
    """Time, d and delta from a wrdata file of two vectors."""
    t, d, delta = wrdata.read_two(path)
    if t[-1] < STEPS[-1] + HOLD * (1 - 1e-9):
        raise ValueError("%s: ends at %.4g s, before the last step's end" % (path, t[-1]))
    return t, d, delta


def _at(t, v, x):
    """v at x, linear between samples (x within the record)."""
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def mean(t, v, a, b):
    """Time average of v over [a, b], trapezoidal."""
    pts = [(a, _at(t, v, a))] + [(t[k], v[k]) for k in range(len(t)) if a < t[k] < b] \
        + [(b, _at(t, v, b))]
    area = sum((pts[k][0] - pts[k - 1][0]) * (pts[k][1] + pts[k - 1][1]) / 2
               for k in range(1, len(pts)))
    return area / (b - a)


def settle(t, d, delta, t0):
    """Band time in s after the edge at t0, with the final value, the DAC
    step and the drift of d over the step's last microsecond."""
    t1 = t0 + HOLD
    dfin = mean(t, d, t1 - FINAL, t1)
    step = mean(t, delta, t1 - FINAL, t1)
    tol = abs(step) / 4
    if not tol > 0:
        raise ValueError("no DAC step at %.3g s" % t0)
    last = None
    for k in range(len(t)):
        if t0 <= t[k] < t1 and abs(d[k] - dfin) > tol:
            last = k
    if last is None:
        raise ValueError("d never leaves the band after %.3g s: no step seen" % t0)
    ea = abs(d[last] - dfin)
    eb = abs(d[last + 1] - dfin)
    if eb > tol:
        raise ValueError("d does not settle within %.3g s after %.3g s" % (HOLD, t0))
    tx = t[last] + (t[last + 1] - t[last]) * (ea - tol) / (ea - eb)
    tail = dfin - mean(t, d, t1 - 1.1e-6, t1 - 1e-6)
    return tx - t0, dfin, step, tail


def main(folder):
    t, d, delta = read_wave(os.path.join(folder, NAME))
    res = [settle(t, d, delta, t0) for t0 in STEPS]
    for t0, (ts, dfin, step, tail) in zip(STEPS, res):
        print("dbg step_at %.3g final_mv %.4g delta_mv %.4g tail_uv %.4g"
              % (t0, dfin * 1e3, step * 1e3, tail * 1e6))
    for ts, _, _, _ in res:
        print("settle_ns = %.6g" % (ts * 1e9))
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
