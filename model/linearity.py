# ============================================================================
# linearity.py : full-code linearity from the model's sweep
# ============================================================================
"""Reads FOLDER/CORNER.txt, written by tb/linearity.sv (lines
'offset T LEVEL VALUE'), and prints for each corner and temperature the
smallest and largest step, the largest deviation from the end-point line
(INL, in steps) and the trim reach each way. A step outside the
specification's 0.3 to 0.9 mV, a reversal or a reach under 20 mV is
printed as a failure. Prints a last line 'linearity failures = N'."""
import math
import sys

LEVELS = 128
STEP_MIN, STEP_MAX, REACH = 0.3, 0.9, 20.0


def read(path):
    table = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            words = line.split()
            if not words or words[0] != "offset":
                continue
            if len(words) != 4:
                raise ValueError("%s:%d: unparsed line" % (path, n))
            value = float(words[3])
            if not math.isfinite(value):
                raise ValueError("%s:%d: value not finite" % (path, n))
            row = table.setdefault(int(words[1]), {})
            if int(words[2]) in row:
                raise ValueError("%s:%d: level given twice" % (path, n))
            row[int(words[2])] = value
    if not table:
        raise ValueError("%s: no offsets" % path)
    for temp, row in table.items():
        if sorted(row) != list(range(LEVELS)):
            raise ValueError("%s: %d C has %d levels" % (path, temp, len(row)))
    return table


def summarise(row):
    values = [row[i] for i in range(LEVELS)]
    steps = [values[i] - values[i + 1] for i in range(LEVELS - 1)]
    lsb = (values[0] - values[-1]) / (LEVELS - 1)
    inl = max(abs(values[0] - lsb * i - values[i]) for i in range(LEVELS)) / lsb
    centre = (values[63] + values[64]) / 2
    return min(steps), max(steps), inl, values[0] - centre, centre - values[-1]


def main(folder, corners):
    failures = 0
    print("%-6s %6s %9s %9s %9s %9s %9s" % ("corner", "T", "step_min", "step_max",
                                             "inl_lsb", "reach_up", "reach_dn"))
    for corner in corners:
        table = read("%s/%s.txt" % (folder, corner))
        for temp in sorted(table):
            smin, smax, inl, up, down = summarise(table[temp])
            bad = smin < STEP_MIN or smax > STEP_MAX or smin <= 0 or min(up, down) < REACH
            failures += bad
            print("%-6s %6d %9.4f %9.4f %9.3f %9.2f %9.2f%s" % (
                corner, temp, smin, smax, inl, up, down, "  FAIL" if bad else ""))
    print("linearity failures = %d" % failures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2:]))
