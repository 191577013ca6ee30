#!/usr/bin/env python3
# ============================================================================
# supply_post.py : largest clock-period average of the supply current
# ============================================================================
"""benches/supply.sp writes i(vidd) of each state to idd_STATE_SIGN
(wrdata: time, current). The current is averaged over every window of one
clock period (100 ns) that fits in the file, sliding in 1 ns steps, and the
largest average over the states of a code is printed as idd_ua, code +63
(sign 0) first.

The trip state's v(out) and v(vdd) are in out_trip_SIGN (wrdata: time and
value of each). out must cross vdd/2 upward between the ramp's start (1 us)
and the end of the run (12 us; the ramp stops at 11 us and holds): a sign
whose out does not, or whose file is missing or cannot be read, voids the
run, which then prints no figure and exits 1.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402

PERIOD = 100e-9
STEP = 1e-9
STATES = ("p50", "m50", "trip")
SIGNS = (0, 1)
RAMP_START = 1e-6       # trip state: the input ramps 1 mV from 1 us to 11 us
RAMP_STOP = 11e-6
RUN_END = 12e-6
RAMP_MV = 1.0
SLACK = 10e-9           # first and last points of the written run


def read_wave(path):
    """Times and values of a two-column wrdata file, times rising."""
    times, values = [], []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            cols = line.split()
            if len(cols) != 2:
                raise ValueError("%s:%d: expected 2 columns, found %d" % (path, n, len(cols)))
            t, v = float(cols[0]), float(cols[1])
            if not (math.isfinite(t) and math.isfinite(v)):
                raise ValueError("%s:%d: not a number" % (path, n))
            if times and t < times[-1]:
                raise ValueError("%s:%d: time runs backwards" % (path, n))
            if times and t == times[-1]:
                values[-1] = v
                continue
            times.append(t)
            values.append(v)
    if len(times) < 2:
        raise ValueError("%s: no data" % path)
    return times, values


def read_out(path):
    """Times, v(out) and v(vdd) of a trip ramp's wrdata file, times rising."""
    return wrdata.read_two(path, merge_repeated=True)


def rises_at(times, out, vdd, start=RAMP_START, end=RUN_END):
    """Time of the first upward crossing of out through vdd/2 from start to
    end, linear between points, or None. The wave must cover start to end."""
    if times[0] > start + SLACK or times[-1] < end - SLACK:
        raise ValueError("the run spans %.4g to %.4g s, not %.4g to %.4g s"
                         % (times[0], times[-1], start, end))
    for k in range(1, len(times)):
        a = out[k - 1] - 0.5 * vdd[k - 1]
        b = out[k] - 0.5 * vdd[k]
        if a < 0 <= b:
            t = times[k - 1] + (times[k] - times[k - 1]) * (-a) / (b - a)
            if start <= t <= end:
                return t
    return None


def window_max(times, values, period=PERIOD, step=STEP):
    """Largest mean of the wave over a window of one period, and its start.

    The current is taken as linear between the simulator's points, and its
    charge is integrated exactly at the window's ends.
    """
    if times[-1] - times[0] < period * (1 - 1e-9):
        raise ValueError("the wave is %.3g s long, shorter than one window" % (times[-1] - times[0]))
    charge = [0.0]
    for k in range(1, len(times)):
        charge.append(charge[-1] + 0.5 * (values[k] + values[k - 1]) * (times[k] - times[k - 1]))

    def charge_at(t, j):
        while j + 1 < len(times) - 1 and times[j + 1] <= t:
            j += 1
        frac = (t - times[j]) / (times[j + 1] - times[j])
        now = values[j] + frac * (values[j + 1] - values[j])
        return charge[j] + 0.5 * (values[j] + now) * (t - times[j]), j

    count = int(math.floor((times[-1] - times[0] - period) / step + 1e-6)) + 1
    best, best_start = -math.inf, times[0]
    j0 = j1 = 0
    for k in range(count):
        start = times[0] + k * step
        q0, j0 = charge_at(start, j0)
        q1, j1 = charge_at(min(start + period, times[-1]), j1)
        mean = (q1 - q0) / period
        if mean > best:
            best, best_start = mean, start
    return best, best_start


def check_rise(folder, sign):
    """The time at which out rises on the trip state's ramp; ValueError if
    it does not."""
    path = os.path.join(folder, "out_trip_%d" % sign)
    times, out, vdd = read_out(path)
    t = rises_at(times, out, vdd)
    if t is None:
        raise ValueError("sign %d state trip: out never crosses vdd/2 upward from %.3g to %.3g us"
                         " (out %.3f V to %.3f V, vdd %.3f V): the run is void"
                         % (sign, RAMP_START * 1e6, RUN_END * 1e6, out[0], out[-1], vdd[-1]))
    return t


def main(folder):
    for sign in SIGNS:
        t = check_rise(folder, sign)
        past = RAMP_MV * (min(t, RAMP_STOP) - RAMP_START) / (RAMP_STOP - RAMP_START)
        print("dbg sign %d state trip out_rises_at_us %.3f mv_past_start %.4f" % (sign, t * 1e6, past))
    for sign in SIGNS:
        worst = -math.inf
        for state in STATES:
            times, values = read_wave(os.path.join(folder, "idd_%s_%d" % (state, sign)))
            peak, start = window_max(times, values)
            whole = (sum(0.5 * (values[k] + values[k - 1]) * (times[k] - times[k - 1])
                         for k in range(1, len(times))) / (times[-1] - times[0]))
            if whole <= 0:
                raise ValueError("sign %d state %s: mean current %.4g A is not drawn from the supply"
                                 % (sign, state, whole))
            print("dbg sign %d state %s window_max_ua %.3f from_us %.3f mean_ua %.3f"
                  % (sign, state, peak * 1e6, start * 1e6, whole * 1e6))
            worst = max(worst, peak)
        print("idd_ua = %.3f" % (worst * 1e6))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
    except (OSError, ValueError) as err:
        print("supply_post: %s" % err, file=sys.stderr)
        sys.exit(1)
