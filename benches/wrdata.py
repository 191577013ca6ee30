# ============================================================================
# wrdata.py : reads ngspice wrdata files of two transient vectors
# ============================================================================
import math


def read_two(path, merge_repeated=False):
    """Time and the two vectors of a wrdata file (time, a, time, b a row).

    Raises ValueError on a missing value, a number that is not finite,
    unequal time columns, time that does not rise, or fewer than two rows.
    With merge_repeated, a row at the time of the row before replaces it
    (ngspice repeats a time point at some breakpoints) and only time that
    runs backwards fails.
    """
    t, a, b = [], [], []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            cols = line.split()
            if not cols:
                continue
            if len(cols) != 4:
                raise ValueError("%s:%d: expected 4 columns, found %d" % (path, n, len(cols)))
            try:
                x = [float(c) for c in cols]
            except ValueError:
                raise ValueError("%s:%d: not a number" % (path, n)) from None
            if not all(math.isfinite(c) for c in x):
                raise ValueError("%s:%d: value not finite" % (path, n))
            if x[0] != x[2]:
                raise ValueError("%s:%d: time columns differ" % (path, n))
            if t and merge_repeated and x[0] == t[-1]:
                a[-1], b[-1] = x[1], x[3]
                continue
            if t and x[0] <= t[-1]:
                raise ValueError("%s:%d: time does not rise" % (path, n))
            t.append(x[0])
            a.append(x[1])
            b.append(x[3])
    if len(t) < 2:
        raise ValueError("%s: no data" % path)
    return t, a, b
