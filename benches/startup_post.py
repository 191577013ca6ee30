#!/usr/bin/env python3
# ============================================================================
# startup_post.py : failed power-up and test-mode events of startup.sp
# ============================================================================
"""benches/startup.sp writes startup_RAMP_SIGN (wrdata: time and value of
v(vdd), v(test), v(out), v(xdut.xtsw.gs), v(vcm), i(vidd)). The events are
found in the waves: up where vdd first reaches its final value, then each
crossing of test through vdd/2 (enter rising, leave falling). From SETTLE
after an event until GUARD before the next one (or the end), out, gs and
idd must hold the levels in the deck's header. gs - vcm is averaged over
each clock period first, since the pump's edges dip it for a few ns.
Prints a dbg line per event and failures = N over all runs.
"""
import bisect
import math
import os
import sys

RUNS = (("1", "p"), ("1", "m"), ("100", "p"), ("100", "m"))
NAMES = ("vdd", "test", "out", "gs", "vcm", "idd")
SETTLE = 5e-6
PERIOD = 100e-9
OUT_HIGH = 0.9          # x vdd
OUT_LOW = 0.1           # x vdd
GS_ON = 0.9             # gs - vcm, x vdd, test = 1
GS_OFF = 0.1            # abs(gs - vcm) in V, test = 0
IDD_TOL = 0.05
IDD_ABS = 1e-6
IDD_MIN = 50e-6
GUARD = 50e-9           # judged windows end this long before the next event


def read_run(path):
    """Times and a dict of the six waves of one run."""
    times, cols = [], [[] for _ in NAMES]
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            x = line.split()
            if len(x) != 2 * len(NAMES):
                raise ValueError("%s:%d: expected %d columns, found %d"
                                 % (path, n, 2 * len(NAMES), len(x)))
            x = [float(c) for c in x]
            if not all(math.isfinite(c) for c in x):
                raise ValueError("%s:%d: not a number" % (path, n))
            if any(x[2 * k] != x[0] for k in range(len(NAMES))):
                raise ValueError("%s:%d: time columns differ" % (path, n))
            if times and x[0] <= times[-1]:
                raise ValueError("%s:%d: time does not rise" % (path, n))
            times.append(x[0])
            for k in range(len(NAMES)):
                cols[k].append(x[2 * k + 1])
    if len(times) < 2:
        raise ValueError("%s: no data" % path)
    return times, dict(zip(NAMES, cols))


def mean_over(times, values, start, stop):
    """Mean of a piecewise-linear wave from start to stop."""
    if start < times[0] or stop > times[-1] or stop <= start:
        raise ValueError("window %.4g to %.4g s outside the run" % (start, stop))
    total = 0.0
    first = max(1, bisect.bisect_right(times, start))
    last = min(len(times), bisect.bisect_left(times, stop) + 1)
    for k in range(first, last):
        a, b = max(times[k - 1], start), min(times[k], stop)
        if b <= a:
            continue
        span = times[k] - times[k - 1]
        va = values[k - 1] + (values[k] - values[k - 1]) * (a - times[k - 1]) / span
        vb = values[k - 1] + (values[k] - values[k - 1]) * (b - times[k - 1]) / span
        total += 0.5 * (va + vb) * (b - a)
    return total / (stop - start)


def period_means(times, values, start, stop, step=10e-9):
    """Means over each clock period that starts from start on, in steps."""
    count = int(math.floor((stop - start - PERIOD) / step + 1e-6)) + 1
    return [mean_over(times, values, start + k * step, start + k * step + PERIOD)
            for k in range(count)]


def find_events(times, waves):
    """(name, time, test level) of up, then each test edge."""
    vdd = waves["vdd"]
    final = vdd[-1]
    if final <= 0:
        raise ValueError("the supply never rises")
    up = next(k for k, v in enumerate(vdd) if v >= (1 - 1e-4) * final)
    events = [("up", times[up], 0)]
    level = 1 if waves["test"][up] > final / 2 else 0
    if level:
        raise ValueError("test is high when the supply comes up")
    for k in range(up + 1, len(times)):
        now = 1 if waves["test"][k] > final / 2 else 0
        if now != level:
            events.append(("enter" if now else "leave", times[k], now))
            level = now
    return events, final


def judge(times, waves, high):
    """A (name, failed, text) per event; high is the right level of out."""
    events, vdd = find_events(times, waves)
    rows = []
    for n, (name, t0, test) in enumerate(events):
        stop = events[n + 1][1] - GUARD if n + 1 < len(events) else times[-1]
        start = t0 + SETTLE
        if stop - start < PERIOD:
            raise ValueError("%s at %.4g s: the next event comes before the settling time"
                             % (name, t0))
        inside = [k for k, t in enumerate(times) if start <= t < stop]
        misses = []

        if test:
            out_text = "not judged"
        else:
            outs = [waves["out"][k] for k in inside]
            if high:
                worst = min(outs)
                if worst < OUT_HIGH * vdd:
                    misses.append("out")
            else:
                worst = max(outs)
                if worst > OUT_LOW * vdd:
                    misses.append("out")
            out_text = "%.4f" % worst

        lift = period_means(times, [g - c for g, c in zip(waves["gs"], waves["vcm"])],
                            start, stop)
        if test:
            gs_worst = min(lift)
            if gs_worst < GS_ON * vdd:
                misses.append("gs")
        else:
            gs_worst = max(lift, key=abs)
            if abs(gs_worst) > GS_OFF:
                misses.append("gs")

        early = mean_over(times, waves["idd"], start, start + PERIOD)
        steady_end = stop if test else times[-1]
        steady = mean_over(times, waves["idd"], steady_end - PERIOD, steady_end)
        if abs(early - steady) > IDD_TOL * abs(steady) + IDD_ABS or steady < IDD_MIN:
            misses.append("idd")

        text = ("%s at %.3f us test %d out_v %s gs_minus_vcm_v %.4f idd_ua %.2f steady_ua %.2f %s"
                % (name, t0 * 1e6, test, out_text, gs_worst, early * 1e6, steady * 1e6,
                   "fails " + ",".join(misses) if misses else "ok"))
        rows.append((name, bool(misses), text))
    return rows


def main(folder):
    failures = 0
    for ramp, sign in RUNS:
        times, waves = read_run(os.path.join(folder, "startup_%s_%s" % (ramp, sign)))
        rows = judge(times, waves, sign == "p")
        if [r[0] for r in rows] != ["up", "enter", "leave"]:
            raise ValueError("ramp %s us %s: events %s, not up, enter, leave"
                             % (ramp, sign, [r[0] for r in rows]))
        for name, failed, text in rows:
            print("dbg ramp_us %s input %s10mV %s" % (ramp, "+" if sign == "p" else "-", text))
            failures += failed
    print("failures = %d" % failures)
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
