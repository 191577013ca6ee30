#!/usr/bin/env python3
# ============================================================================
# core_post.py : overshoot of the core's loops from benches/core.sp
# ============================================================================
"""For each level L the deck writes core_L (ngspice wrdata: a time column
before each vector) with the vectors st1, st2, stg, D1, D2, F, o1, vdd. The
markers st1, st2 and stg go 0 -> 1 -> 0 with the current step into D1, into
D2 and (through the shunt gates) into F.

Each edge of a marker is a step of its loop's node. Between two edges of
any marker the node is quiet before the edge (initial window: the last 10 %
before it, less a 1 % guard) and settled at the end (final window: the last
10 % before the next edge or the end of the run, less the guard). The
overshoot is

    100 x max over the step of (v - final) x sign(final - initial)
          / abs(final - initial)

and 0 for a response that never passes its final value. A step that is not
at least STEP_TO_NOISE times the largest deviation in its two windows, or
smaller than MIN_STEP_V, is not measured: the run fails. So do a missing or
garbled file, a marker without exactly one rise and one fall, and o1 away
from mid-supply before the first step (inputs not at the trip).

Prints overshoot_pct = N for each level, loop and direction (up: current
into the node, or gates, stepped up), and nothing unless every level reads.
"""
import math
import os
import sys

LEVELS = (64, 127, 0)
VECTORS = ("st1", "st2", "stg", "D1", "D2", "F", "o1", "vdd")
# marker, node, loop
LOOPS = (("st1", "D1", "load1"), ("st2", "D2", "load2"), ("stg", "F", "sense"))
WINDOW = 0.1
GUARD = 0.01
STEP_TO_NOISE = 50.0
MIN_STEP_V = 0.2e-3
TRIP_BAND_V = 0.25


def read_run(path, names=VECTORS):
    """Time and a column per name from a wrdata file of len(names) vectors."""
    want = 2 * len(names)
    time, cols = [], [[] for _ in names]
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            words = line.split()
            if len(words) != want:
                raise ValueError("%s:%d: expected %d columns, found %d" % (path, n, want, len(words)))
            x = [float(w) for w in words]
            if not all(math.isfinite(v) for v in x):
                raise ValueError("%s:%d: value not finite" % (path, n))
            if any(x[2 * k] != x[0] for k in range(len(names))):
                raise ValueError("%s:%d: time columns differ" % (path, n))
            if time and x[0] <= time[-1]:
                raise ValueError("%s:%d: time does not rise" % (path, n))
            time.append(x[0])
            for k in range(len(names)):
                cols[k].append(x[2 * k + 1])
    if len(time) < 10:
        raise ValueError("%s: no data" % path)
    return time, dict(zip(names, cols))


def edges(time, marker):
    """Times where a 0 -> 1 marker crosses 0.5, with +1 (rise) or -1 (fall)."""
    out = []
    for k in range(1, len(time)):
        a, b = marker[k - 1] - 0.5, marker[k] - 0.5
        if (a < 0) != (b < 0):
            t = time[k - 1] + (time[k] - time[k - 1]) * a / (a - b)
            out.append((t, 1 if b > a else -1))
    return out


def window_mean(time, y, t0, t1):
    """Mean and largest deviation from it of y over t0 <= t <= t1."""
    vals = [v for t, v in zip(time, y) if t0 <= t <= t1]
    if len(vals) < 3:
        raise ValueError("window %.4g to %.4g s holds %d samples" % (t0, t1, len(vals)))
    mean = sum(vals) / len(vals)
    return mean, max(abs(v - mean) for v in vals)


def overshoot(time, y, t_prev, t_edge, t_next):
    """Overshoot in % of the step of y at t_edge, quiet since t_prev and
    settled by t_next; also initial, final and the time of the peak."""
    before, after = t_edge - t_prev, t_next - t_edge
    initial, noise_i = window_mean(time, y, t_edge - WINDOW * before, t_edge - GUARD * before)
    final, noise_f = window_mean(time, y, t_next - WINDOW * after, t_next - GUARD * after)
    step = final - initial
    noise = max(noise_i, noise_f)
    if abs(step) < MIN_STEP_V or abs(step) < STEP_TO_NOISE * noise:
        raise ValueError("step of %.3g V at %.4g s is not above the noise (%.3g V)"
                         % (step, t_edge, noise))
    sign = 1.0 if step > 0 else -1.0
    peak, t_peak = 0.0, t_edge
    for t, v in zip(time, y):
        if t_edge <= t <= t_next - GUARD * after and (v - final) * sign > peak:
            peak, t_peak = (v - final) * sign, t
    return 100.0 * peak / abs(step), initial, final, t_peak


def measure(time, cols):
    """(loop, direction, overshoot %, initial, final, peak time) for each edge."""
    vdd = cols["vdd"][0]
    if abs(cols["o1"][0] - vdd / 2) > TRIP_BAND_V:
        raise ValueError("o1 is %.3f V at the start, not at the trip (vdd/2 = %.3f V)"
                         % (cols["o1"][0], vdd / 2))
    marks = {}
    for marker, node, loop in LOOPS:
        e = edges(time, cols[marker])
        if [d for _, d in e] != [1, -1]:
            raise ValueError("marker %s: expected one rise then one fall, found %s"
                             % (marker, [d for _, d in e]))
        marks[marker] = e
    every = sorted(t for e in marks.values() for t, _ in e)
    out = []
    for marker, node, loop in LOOPS:
        for t_edge, d in marks[marker]:
            k = every.index(t_edge)
            t_prev = every[k - 1] if k > 0 else time[0]
            t_next = every[k + 1] if k + 1 < len(every) else time[-1]
            pct, initial, final, t_peak = overshoot(time, cols[node], t_prev, t_edge, t_next)
            out.append((loop, "up" if d > 0 else "down", pct, initial, final, t_peak - t_edge))
    return out


def main(folder):
    results = []
    for level in LEVELS:
        time, cols = read_run(os.path.join(folder, "core_%d" % level))
        results += [(level,) + r for r in measure(time, cols)]
    for level, loop, direction, pct, initial, final, t_peak in results:
        print("dbg level %d %s step %s: %.3f mV, peak %.2f ns after the edge"
              % (level, loop, direction, 1e3 * (final - initial), 1e9 * t_peak))
        print("overshoot_pct = %.3f" % pct)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
    except (OSError, ValueError) as err:
        print("core_post: %s" % err, file=sys.stderr)
        sys.exit(1)
