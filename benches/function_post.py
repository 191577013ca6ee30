#!/usr/bin/env python3
# ============================================================================
# function_post.py : optimum trim level and code error, function bench
# ============================================================================
"""Reads function_windows.txt, written by benches/function.sp in its run
folder:

    sar_level C            level index of the shifted-out code
    wrong_decisions W      wrong codes, phases and ramp ends seen by the deck
    clipped_windows N      windows whose ramp did not contain the trip
    window K LEVEL OFF     offset in mV at level c - 1 + K, K = 0, 1, 2

The offset falls as the level rises. The optimum is the level of least
magnitude among c - 1, c, c + 1; where that is an end that does not
bracket zero, the local step extrapolates to the level beyond. Prints
code_error_lsb (127 when a window was clipped), offset_trimmed_mv (the
offset at c) and wrong_decisions.
"""
import math
import os
import sys

NAME = "function_windows.txt"
LEVELS = 128


def _int(word, path, n):
    try:
        x = float(word)
    except ValueError:
        raise ValueError("%s:%d: not a number: %r" % (path, n, word)) from None
    if not math.isfinite(x) or x != int(x):
        raise ValueError("%s:%d: not an integer: %r" % (path, n, word))
    return int(x)


def read_windows(path):
    """Dict with sar_level, wrong_decisions, clipped_windows and windows,
    the last a list of (level, offset_mv) for K = 0, 1, 2."""
    keys = {}
    windows = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "window":
                if len(words) != 4:
                    raise ValueError("%s:%d: expected 'window K LEVEL OFFSET'" % (path, n))
                k = _int(words[1], path, n)
                level = _int(words[2], path, n)
                try:
                    off = float(words[3])
                except ValueError:
                    raise ValueError("%s:%d: not a number: %r" % (path, n, words[3])) from None
                if not math.isfinite(off):
                    raise ValueError("%s:%d: offset not finite" % (path, n))
                if k not in (0, 1, 2) or k in windows:
                    raise ValueError("%s:%d: window %d unknown or repeated" % (path, n, k))
                windows[k] = (level, off)
            elif words[0] in ("sar_level", "wrong_decisions", "clipped_windows"):
                if len(words) != 2 or words[0] in keys:
                    raise ValueError("%s:%d: bad or repeated %s" % (path, n, words[0]))
                keys[words[0]] = _int(words[1], path, n)
            else:
                raise ValueError("%s:%d: unknown line %r" % (path, n, line.strip()))
    for key in ("sar_level", "wrong_decisions", "clipped_windows"):
        if key not in keys:
            raise ValueError("%s: no %s" % (path, key))
    for k in (0, 1, 2):
        if k not in windows:
            raise ValueError("%s: window %d missing" % (path, k))
    c = keys["sar_level"]
    if not 0 <= c < LEVELS:
        raise ValueError("%s: sar level %d out of range" % (path, c))
    if keys["wrong_decisions"] < 0 or keys["clipped_windows"] < 0:
        raise ValueError("%s: negative count" % path)
    for k in (0, 1, 2):
        want = min(max(c - 1 + k, 0), LEVELS - 1)
        if windows[k][0] != want:
            raise ValueError("%s: window %d at level %d, not %d" % (path, k, windows[k][0], want))
    keys["windows"] = [windows[k] for k in (0, 1, 2)]
    return keys


def optimum(c, om, oc, op):
    """Optimum level from the offsets om, oc, op (mV) at c - 1, c, c + 1,
    and a note when the step next to it is reversed."""
    best = c
    note = None
    if abs(op) < abs(oc) and abs(op) <= abs(om):
        best = c + 1
        step = oc - op
        if op * oc > 0 and step > 0:
            best = c + 1 + math.floor(op / step + 0.5)
        if step <= 0:
            note = "trim step reversed above the sar level"
    if abs(om) < abs(oc) and abs(om) < abs(op):
        best = c - 1
        step = om - oc
        if om * oc > 0 and step > 0:
            best = c - 1 - math.floor(-om / step + 0.5)
        if step <= 0:
            note = "trim step reversed below the sar level"
    return min(max(best, 0), LEVELS - 1), note


def figures(res):
    """code_error_lsb, offset_trimmed_mv, wrong_decisions and the optimum."""
    c = res["sar_level"]
    (_, om), (_, oc), (_, op) = res["windows"]
    best, note = optimum(c, om, oc, op)
    err = abs(best - c)
    if res["clipped_windows"] > 0:
        err = 127
    return err, oc, res["wrong_decisions"], best, note


def main(folder):
    res = read_windows(os.path.join(folder, NAME))
    err, oc, wrong, best, note = figures(res)
    if note:
        print("dbg %s" % note)
    print("dbg optimum_level %d offsets_mv %s" % (best, " ".join("%.6g" % w[1] for w in res["windows"])))
    print("code_error_lsb = %d" % err)
    print("offset_trimmed_mv = %.6g" % oc)
    print("wrong_decisions = %d" % wrong)
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
