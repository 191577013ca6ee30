#!/usr/bin/env python3
# ============================================================================
# make_cases.py : synthetic values.csv cases for doc/plots.py
# ============================================================================
"""Writes values_good.csv (every row that doc/plots.py reads, with made-up
values in the shape that `signoff run` leaves, and two rows it ignores)
and three broken copies of it beside this file. No value repeats within
one row and one where, as in signoff's values.csv."""
import csv
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ("tt", "ss", "ff")
STEP_MV = {"tt": 0.390, "ss": 0.430, "ff": 0.355}     # step at the code ends
BOW_MV = {"tt": 0.0070, "ss": 0.0090, "ff": 0.0055}   # dip at the centre
DELAY_NS = {"tt": (1.10, 1.25), "ss": (1.90, 2.20), "ff": (0.80, 0.88)}   # rise, fall at 50 mV
OVERDRIVES_MV = (2, 5, 10, 20, 50)


def trim_steps(corner):
    """A step that dips towards the centre, slightly steeper on one side,
    printed to six digits; a value printed before moves up by one digit."""
    steps = []
    for k in range(127):
        u = (k - 63) / 63
        step = STEP_MV[corner] - BOW_MV[corner] * (1 - u * u) + 0.0004 * u
        while "%.6g" % step in steps:
            step += 1e-6
        steps.append("%.6g" % step)
    return steps


def trim_offsets(corner):
    """The offset at each level from the code centre, from trim_steps."""
    offsets = [0.0]
    for step in trim_steps(corner):
        offsets.append(offsets[-1] - float(step))
    centre = (offsets[63] + offsets[64]) / 2
    return [offset - centre for offset in offsets]


def spread(n, seed):
    """A repeatable mismatch-like value in -1..1."""
    return math.sin(12.9898 * n + 78.233 * seed) * 0.9 + 0.05 * math.cos(3.1 * n + seed)


def good_rows():
    rows = [("trim_reach_pos", corner, "%.6g" % (24 + i), "mV", "schematic") for i, corner in enumerate(CORNERS)]
    rows.append(("offset_untrimmed_sigma", "tt, sigma of 10 samples", "4.178338", "mV", "schematic"))
    for corner in CORNERS:
        rows += [("trim_transfer", corner, "%.6g" % offset, "mV", "schematic")
                 for offset in trim_offsets(corner)]
    tilt = {"tt": 0.004, "ss": 0.006, "ff": 0.003}    # mV/K of drift against the room offset
    for c, corner in enumerate(CORNERS):
        for n in range(1, 11):
            where = "%s sample %d" % (corner, n)
            room = 0.25 * spread(n, c)
            rows.append(("offset_room", where, "%.6g" % room, "mV", "configured"))
            slope = tilt[corner] * spread(n, c + 7)
            cold = room - 67 * slope + 0.05
            hot = room + 98 * slope - 0.08
            rows += [("drift", where, "%.6g" % cold, "mV", "configured"),
                     ("drift", where, "%.6g" % hot, "mV", "configured")]
    for corner in CORNERS:
        rise50, fall50 = DELAY_NS[corner]
        values = []
        for vod in OVERDRIVES_MV:
            scale = (50 / vod) ** 0.45
            values += ["%.4f" % (rise50 * scale), "%.4f" % (fall50 * scale)]
        rows += [("delay_overdrive", corner, value, "ns", "configured") for value in values]
    for c, corner in enumerate(CORNERS):
        for n in range(1, 5):
            where = "%s sample %d" % (corner, n)
            errors = [0.12 * spread(n, c + 3) + 0.03 * t + 0.011 * k
                      for k in (0, 1, -1) for t in (-1, -0.4, 0, 0.6, 1)]
            rows += [("model_agreement_all", where, "%.4f" % error, "mV", "configured") for error in errors]
    return rows


def write(name, rows):
    with open(os.path.join(HERE, name), "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows(rows)


def main():
    rows = good_rows()
    seen = {}
    for row, where, value, _, _ in rows:
        key = (row, where)
        assert value not in seen.setdefault(key, []), (row, where, value)
        seen[key].append(value)
    write("values_good.csv", rows)
    # ---- broken copies
    write("values_missing_row.csv", [row for row in rows if row[0] != "model_agreement_all"])
    extra = [i for i, row in enumerate(rows) if row[:2] == ("drift", "ss sample 4")][-1]
    write("values_wrong_count.csv", rows[:extra + 1] + [("drift", "ss sample 4", "0.123456", "mV", "configured")] + rows[extra + 1:])
    garbled = [i for i, row in enumerate(rows) if row[:2] == ("trim_transfer", "ff")][40]
    write("values_garbled.csv", rows[:garbled] + [("trim_transfer", "ff", "0.35x61", "mV", "schematic")] + rows[garbled + 1:])


if __name__ == "__main__":
    main()
