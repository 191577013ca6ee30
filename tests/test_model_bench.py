# ============================================================================
# test_model_bench.py : tests of the model bench's log and wave readers
# ============================================================================
import importlib.util
import os
import re
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "model")
SCRIPT = os.path.join(HERE, "..", "benches", "model.py")
SPEC = importlib.util.spec_from_file_location("model_bench", SCRIPT)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

HALF = 0.9
RISE_NS, FALL_NS = 5.0, 7.0
VOD = 0.01


# ---------------------------------------------------------------- logs
# the sample deck's log of tt sample 1, the lines that the bench reads (and
# a few of ngspice's own)
SAMPLE_LOG_PATH = os.path.join(CASES, "sample_good.log")
with open(SAMPLE_LOG_PATH) as _f:
    SAMPLE_LOG = _f.read()
SAMPLE_LEVELS = {0: 31, 12: 2, -12: 60}
# a line of it, and its value
LINE = "point trimmed 12 85 2 12.3013"

NOMINAL_LOG = """sparse -40 0 2.410000e+01
sparse -40 127 -2.380000e+01
source -40 4.100000e-01
sparse 27 0 2.470000e+01
source 27 4.300000e-01
sparse 125 9 -1.500000e+00
source 125 4.700000e-01
servo_misses 2
"""


class Points(unittest.TestCase):

    def test_known(self):
        points, levels, misses = bench.parse_points(SAMPLE_LOG)
        self.assertEqual(levels, SAMPLE_LEVELS)
        self.assertEqual(misses, 0)
        self.assertEqual(len(points), 6 + 6 + 6 + 15)
        self.assertEqual(points[("untrimmed", 0, -40, 63)], -13.2513)
        self.assertEqual(points[("side", 0, 27, 79)], -19.9986)
        self.assertEqual(points[("side", 0, 125, 48)], -7.02612)
        self.assertEqual(points[("side", 0, 27, 0)], 12.9514)
        self.assertEqual(points[("trimmed", 12, 85, 2)], 12.3013)
        self.assertEqual(points[("trimmed", -12, 0, 60)], -11.9988)
        bench.check_sample(points, levels, misses)

    def test_untrimmed_is_the_centre(self):
        points, _, _ = bench.parse_points(SAMPLE_LOG)
        u = bench.untrimmed_offsets(points)
        self.assertEqual(sorted(u), [-40, 27, 125])
        self.assertAlmostEqual(u[27], (-13.2474 - 13.6621) / 2, places=12)

    def test_garbled_point_fails(self):
        for line in ("point trimmed 12 85 12.3013", "point trimmed 12 85 2 x",
                     "point trimmed 12 85 2 12.3013 1", "point trimmd 12 85 2 12.3013",
                     "point trimmed 12 85 2.5 12.3013", "point trimmed 1.2e1 85 2 1e+02x"):
            with self.subTest(line), self.assertRaises(ValueError):
                bench.parse_points(SAMPLE_LOG.replace(LINE, line))

    def test_garbled_level_fails(self):
        for line in ("level 12", "level 12 2 1", "level 12 2.5", "level 12 128", "level 12 -1",
                     "level 0 31"):
            with self.subTest(line), self.assertRaises(ValueError):
                bench.parse_points(SAMPLE_LOG.replace("level 12 2\n", line + "\n"))

    def test_repeated_point_fails(self):
        with self.assertRaises(ValueError):
            bench.parse_points(SAMPLE_LOG.replace(LINE, LINE + "\n" + LINE))

    def test_missing_servo_count_fails(self):
        with self.assertRaises(ValueError):
            bench.parse_points(SAMPLE_LOG.replace("servo_misses 0\n", ""))
        with self.assertRaises(ValueError):
            bench.parse_points(SAMPLE_LOG.replace("servo_misses 0", "servo_misses"))

    def test_value_out_of_range_fails(self):
        for value in ("2.5e+02", "-2.5e+02", "nan", "inf"):
            with self.subTest(value), self.assertRaises(ValueError):
                bench.parse_points(SAMPLE_LOG.replace(LINE, LINE.replace("12.3013", value)))

    def test_missing_point_fails(self):
        for line in (LINE, "point untrimmed 0 125 64 -13.8323", "point side 0 27 48 -6.97961",
                     "point side 0 125 79 -20.2722", "point side 0 27 95 -26.928",
                     "point side 0 27 0 12.9514", "point trimmed -12 0 60 -11.9988"):
            self.assertIn(line + "\n", SAMPLE_LOG)
            points, levels, misses = bench.parse_points(SAMPLE_LOG.replace(line + "\n", ""))
            with self.subTest(line), self.assertRaises(ValueError):
                bench.check_sample(points, levels, misses)

    def test_missing_level_fails(self):
        points, levels, misses = bench.parse_points(SAMPLE_LOG.replace("level -12 60\n", ""))
        with self.assertRaises(ValueError):
            bench.check_sample(points, levels, misses)

    def test_point_at_another_level_fails(self):
        # a trimmed point that is not at its case's level
        points, levels, misses = bench.parse_points(
            SAMPLE_LOG.replace("point trimmed 12 85 2 ", "point trimmed 12 85 3 "))
        with self.assertRaises(ValueError):
            bench.check_sample(points, levels, misses)

    def test_swapped_series_sign_fails(self):
        # the levels of +12 and -12 mV swapped against their points
        text = SAMPLE_LOG.replace("level 12 2\n", "level 12 60\n").replace("level -12 60\n",
                                                                          "level -12 2\n")
        points, levels, misses = bench.parse_points(text)
        with self.assertRaises(ValueError):
            bench.check_sample(points, levels, misses)

    def test_servo_miss_fails(self):
        points, levels, _ = bench.parse_points(SAMPLE_LOG)
        with self.assertRaises(RuntimeError):
            bench.check_sample(points, levels, 1)

    def test_misses_of_the_nominal_deck(self):
        self.assertEqual(bench.parse_misses(NOMINAL_LOG), 2)
        for text in (NOMINAL_LOG.replace("servo_misses 2\n", ""),
                     NOMINAL_LOG + "servo_misses 0\n",
                     NOMINAL_LOG.replace("servo_misses 2", "servo_misses 2 3")):
            with self.subTest(text[-30:]), self.assertRaises(ValueError):
                bench.parse_misses(text)

    def test_codes(self):
        self.assertEqual([bench.code_of(i) for i in (0, 32, 63, 64, 89, 127)],
                         ["-63", "-31", "-0", "+0", "+25", "+63"])


class Comparison(unittest.TestCase):
    """Model minus transistors, and the trimmed trip less the series offset."""

    def case(self):
        levels = {0: 60, 12: 32, -12: 89}
        points, model = {}, {}
        for s in bench.SERIES_MV:
            model[s] = {}
            for k, t in enumerate(bench.TRIM_TEMPS):
                trip = s + 0.25 + 0.01 * k
                points[("trimmed", s, t, levels[s])] = trip
                model[s][t] = trip + 0.001 * (k + 1) * (1 if s >= 0 else -1)
        return points, levels, model

    def test_known(self):
        points, levels, model = self.case()
        errors, large = bench.compare(points, levels, model)
        self.assertEqual([(s, t) for s, t, _ in errors],
                         [(s, t) for s in (0, 12, -12) for t in (-40, 0, 27, 85, 125)])
        want = [0.001 * (k + 1) * (1 if s >= 0 else -1) for s in (0, 12, -12) for k in range(5)]
        for (_, _, got), value in zip(errors, want):
            self.assertAlmostEqual(got, value, places=12)
        # trimmed trip - series offset at -40 and 125 C: 0.25 and 0.29 mV for
        # both signs; a swapped sign would give 24.25, half the offset 6.25
        self.assertEqual([(s, t) for s, t, _ in large], [(12, -40), (12, 125), (-12, -40), (-12, 125)])
        for (_, _, got), value in zip(large, (0.25, 0.29, 0.25, 0.29)):
            self.assertAlmostEqual(got, value, places=12)

    def test_sample_log_known(self):
        points, levels, _ = bench.parse_points(SAMPLE_LOG)
        model = {s: {t: points[("trimmed", s, t, levels[s])] + 0.1 for t in bench.TRIM_TEMPS}
                 for s in bench.SERIES_MV}
        errors, large = bench.compare(points, levels, model)
        self.assertEqual(len(errors), 15)
        for _, _, value in errors:
            self.assertAlmostEqual(value, 0.1, places=9)
        self.assertEqual(len(large), 4)
        for (s, t, got), want in zip(large, (12.5669 - 12, 12.4018 - 12, -11.9749 + 12, -12.1302 + 12)):
            self.assertAlmostEqual(got, want, places=9, msg=(s, t))

    def test_search_residual(self):
        points, levels, _ = bench.parse_points(SAMPLE_LOG)
        residuals, ends = bench.check_search(points, levels, 0.42)
        self.assertEqual(ends, [])
        self.assertAlmostEqual(residuals[0], 0.150662, places=9)
        self.assertAlmostEqual(residuals[12], 12.1273 - 12, places=9)
        self.assertAlmostEqual(residuals[-12], -11.989 + 12, places=9)
        # a wrong decision: a step less, two more, or the series offset's sign swapped
        for old, new in (("point trimmed 12 27 2 12.1273", "point trimmed 12 27 2 11.7073"),
                         ("point trimmed 12 27 2 12.1273", "point trimmed 12 27 2 13.1273"),
                         ("point trimmed -12 27 60 -11.989", "point trimmed -12 27 60 12.011")):
            self.assertIn(old, SAMPLE_LOG)
            bad, lv, _ = bench.parse_points(SAMPLE_LOG.replace(old, new))
            with self.subTest(new), self.assertRaises(RuntimeError):
                bench.check_search(bad, lv, 0.42)

    @staticmethod
    def moved(text, series, old, new, trip27):
        """The log with a case's level moved and its trip at 27 C set."""
        text = text.replace("level %d %d\n" % (series, old), "level %d %d\n" % (series, new))
        text = re.sub(r"(?m)^point trimmed %d (\S+) %d " % (series, old),
                      r"point trimmed %d \1 %d " % (series, new), text)
        return re.sub(r"(?m)^point trimmed %d 27 %d \S+$" % (series, new),
                      "point trimmed %d 27 %d %s" % (series, new, trip27), text)

    def test_search_at_the_end_of_the_range(self):
        # beyond the trim's reach: the +12 mV case at level 0 with the trip
        # 2.3 mV below the series offset (ff sample 1), the -12 mV case at
        # level 127 with the trip 1.5 mV above it
        text = self.moved(SAMPLE_LOG, 12, 2, 0, "9.6967")
        text = self.moved(text, -12, 60, 127, "-10.5")
        points, levels, _ = bench.parse_points(text)
        self.assertEqual(levels, {0: 31, 12: 0, -12: 127})
        residuals, ends = bench.check_search(points, levels, 0.42)
        self.assertEqual(ends, [12, -12])
        self.assertAlmostEqual(residuals[12], 9.6967 - 12, places=9)
        self.assertAlmostEqual(residuals[-12], 1.5, places=9)
        # the same residuals short of the range's end are wrong decisions
        for series, old, new in ((12, 0, 1), (-12, 127, 126)):
            bad, lv, _ = bench.parse_points(self.moved(text, series, old, new,
                                                       "9.6967" if series > 0 else "-10.5"))
            with self.subTest(series), self.assertRaises(RuntimeError):
                bench.check_search(bad, lv, 0.42)

    def test_missing_model_temperature_fails(self):
        points, levels, model = self.case()
        del model[12][85]
        with self.assertRaises(KeyError):
            bench.compare(points, levels, model)


def synthetic_table(step=0.4, room=0.25, tc1=-3e-4, tc2=2e-6):
    return {"step_mv": step, "step_tc1": tc1, "step_tc2": tc2, "step_tc3": 0.0, "step_tc4": 0.0,
            "nominal_cold_mv": room + 0.1, "nominal_room_mv": room,
            "nominal_hot_mv": room - 0.2,
            "deviation": [0.001 * ((i % 5) - 2) for i in range(128)]}


def synthetic_sample(table, neg, pos, cold, hot, offset=3.0):
    """A sample's untrimmed and side points whose step is the table's times
    neg and pos (four segments a sign, 27 C), and over codes 0 to 15 at -40
    and 125 C times cold and hot over 27 C, each (neg, pos)."""
    step = {"scales": (neg, pos), "cold": cold, "hot": hot}
    points = {}
    for temp in bench.UNTRIMMED_TEMPS:
        levels = (63, 64) + bench.SIDE_LEVELS + (bench.FAR_LEVELS if temp == 27 else ())
        for level in levels:
            kind = "untrimmed" if level in (63, 64) else "side"
            points[(kind, 0, temp, level)] = offset - bench.fit.sample_trim_mv(table, level, temp, step)
    return points


ONES = (1.0, 1.0, 1.0, 1.0)


class SampleStep(unittest.TestCase):
    """The sample's own step from its side points, against the table."""

    def test_known(self):
        table = synthetic_table()
        neg, pos = (1.04, 1.06, 1.01, 0.93), (0.97, 0.95, 1.08, 1.02)
        points = synthetic_sample(table, neg, pos, (0.99, 1.012), (1.008, 0.985))
        step = bench.sample_step(points, table)
        for got, want in zip(step["scales"][0] + step["scales"][1], neg + pos):
            self.assertAlmostEqual(got, want, places=9)
        for name, want in (("cold", (0.99, 1.012)), ("hot", (1.008, 0.985))):
            for got, value in zip(step[name], want):
                self.assertAlmostEqual(got, value, places=9, msg=name)

    def test_nominal_sample_gives_ones(self):
        table = synthetic_table()
        points = synthetic_sample(table, ONES, ONES, (1.0, 1.0), (1.0, 1.0), offset=-7.0)
        step = bench.sample_step(points, table)
        for got in step["scales"][0] + step["scales"][1] + step["cold"] + step["hot"]:
            self.assertAlmostEqual(got, 1.0, places=12)

    def test_sides_swapped(self):
        table = synthetic_table()
        low, high = (0.96, 0.95, 0.94, 0.93), (1.04, 1.05, 1.06, 1.07)
        a = bench.sample_step(synthetic_sample(table, low, high, (1, 1), (1, 1)), table)
        b = bench.sample_step(synthetic_sample(table, high, low, (1, 1), (1, 1)), table)
        for x, y in zip(a["scales"][0], b["scales"][1]):
            self.assertAlmostEqual(x, y, places=12)
        self.assertLess(a["scales"][0][3], 1.0)
        self.assertGreater(a["scales"][1][3], 1.0)

    def test_sample_log_known(self):
        # tt sample 1 against a straight table (no deviation): each scale is
        # the fall of its trip over the segment over the nominal fall
        points, _, _ = bench.parse_points(SAMPLE_LOG)
        table = synthetic_table(step=0.4145, tc1=1.2e-05, tc2=3.1e-06)
        table["deviation"] = [0.0] * 128
        step = bench.sample_step(points, table)
        trip = {lv: bench.trip_at(points, 27, lv) for lv in (0, 16, 32, 48, 63, 64, 79, 95, 111, 127)}
        for side, ends in enumerate(((63, 48, 32, 16, 0), (64, 79, 95, 111, 127))):
            for j, (a, b) in enumerate(zip(ends, ends[1:])):
                want = abs(trip[a] - trip[b]) / (abs(a - b) * 0.4145)
                self.assertAlmostEqual(step["scales"][side][j], want, places=9, msg=(side, j))
        s40 = bench.fit.step_at(table, -40)
        self.assertAlmostEqual(step["cold"][0] * step["scales"][0][0],
                               (bench.trip_at(points, -40, 48) - bench.trip_at(points, -40, 63))
                               / (15 * s40), places=9)

    def test_missing_point_fails(self):
        table = synthetic_table()
        points = synthetic_sample(table, ONES, ONES, (1, 1), (1, 1))
        for key in (("side", 0, 27, 79), ("side", 0, -40, 48), ("side", 0, 27, 95),
                    ("side", 0, 27, 0), ("untrimmed", 0, 125, 64)):
            broken = dict(points)
            del broken[key]
            with self.subTest(key), self.assertRaises(KeyError):
                bench.sample_step(broken, table)

    def test_step_of_the_wrong_sign_fails(self):
        table = synthetic_table()
        with self.assertRaises(ValueError):
            bench.sample_step(synthetic_sample(table, (-1.0, 1, 1, 1), ONES, (1, 1), (1, 1)), table)

    def test_far_off_step_fails(self):
        table = synthetic_table()
        for neg, pos, cold in (((2.0, 1, 1, 1), ONES, (1, 1)), (ONES, (1, 1, 0.5, 1), (1, 1)),
                               (ONES, ONES, (1.0, 1.2))):
            with self.subTest((neg, pos, cold)), self.assertRaises(ValueError):
                bench.sample_step(synthetic_sample(table, neg, pos, cold, (1, 1)), table)

    def test_half_step_table_doubles_the_scale(self):
        full = synthetic_table(step=0.4)
        points = synthetic_sample(full, ONES, ONES, (1, 1), (1, 1))
        with self.assertRaises(ValueError):
            # twice the table's step lies outside SCALE_RANGE
            bench.sample_step(points, synthetic_table(step=0.2))


class NominalTransfer(unittest.TestCase):
    """The committed tables."""

    def test_known(self):
        t = bench.nominal_transfer27(synthetic_table())
        self.assertEqual(len(t), 128)
        # room offset less the step from the centre less the deviation
        self.assertAlmostEqual(t[64], 0.25 - 0.4 * 0.5 - 0.001 * 2, places=12)
        self.assertAlmostEqual(t[0], 0.25 + 0.4 * 63.5 - 0.001 * -2, places=12)
        self.assertAlmostEqual(t[127], 0.25 - 0.4 * 63.5 - 0.001 * 0, places=12)

    def test_committed_tables_fall_with_the_level(self):
        for corner in ("tt", "ss", "ff"):
            table = bench.fit.read_table(bench.committed_table(corner))
            for temp in bench.fit.STEP_TEMPS:
                t = [bench.fit.nominal_offset_mv(table, i, temp) for i in range(128)]
                self.assertTrue(all(t[i] > t[i + 1] for i in range(127)), (corner, temp))


class Sparse(unittest.TestCase):

    def test_known(self):
        self.assertEqual(bench.parse_sparse(NOMINAL_LOG),
                         {-40: {0: 24.1, 127: -23.8}, 27: {0: 24.7}, 125: {9: -1.5}})

    def test_none_gives_no_table(self):
        self.assertEqual(bench.parse_sparse(SAMPLE_LOG), {})

    def test_level_not_whole_fails(self):
        with self.assertRaises(ValueError):
            bench.parse_sparse(NOMINAL_LOG.replace("sparse 27 0 ", "sparse 27 0.5 "))

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            bench.parse_sparse(NOMINAL_LOG.replace("sparse 27 0 2.470000e+01", "sparse 27 2.47e+01"))
        with self.assertRaises(ValueError):
            bench.parse_sparse(NOMINAL_LOG.replace("2.470000e+01", "2.47e+0l"))

    def test_out_of_range_fails(self):
        for value in ("2.5e+02", "-2.5e+02", "nan", "inf"):
            with self.subTest(value), self.assertRaises(ValueError):
                bench.parse_sparse(NOMINAL_LOG.replace("2.470000e+01", value))


class Source(unittest.TestCase):

    def test_takes_27_in_any_order(self):
        self.assertEqual(bench.parse_source(NOMINAL_LOG), 0.43)
        lines = NOMINAL_LOG.splitlines()
        self.assertEqual(bench.parse_source("\n".join(reversed(lines))), 0.43)

    def test_missing_fails(self):
        with self.assertRaises(ValueError):
            bench.parse_source(NOMINAL_LOG.replace("source 27 4.300000e-01\n", ""))

    def test_out_of_range_fails(self):
        for value in ("1.000000e-02", "1.600000e+00", "-4.3e-01", "nan"):
            with self.subTest(value), self.assertRaises(ValueError):
                bench.parse_source(NOMINAL_LOG.replace("4.300000e-01", value))


# ---------------------------------------------------------------- DAC table
class Transfer(unittest.TestCase):

    def read(self, rows):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "dac_27.txt")
            with open(path, "w") as f:
                for row in rows:
                    f.write(" " + "  ".join(row) + " \n")
            return bench.read_transfer(path, limit=2000)

    def rows(self, levels=range(128)):
        return [("%.8e" % i, "%.8e" % (150.0 - 2.3 * i)) for i in levels]

    def test_known(self):
        values = self.read(self.rows())
        self.assertEqual(len(values), 128)
        self.assertEqual(values[0], 150.0)
        self.assertAlmostEqual(values[127], 150.0 - 2.3 * 127, places=9)

    def test_wrong_count_fails(self):
        for levels in (range(127), range(129)):
            with self.subTest(len(levels)), self.assertRaises(ValueError):
                self.read(self.rows(levels))

    def test_level_not_consecutive_fails(self):
        with self.assertRaises(ValueError):
            self.read(self.rows([i for i in range(129) if i != 50]))

    def test_garbled_fails(self):
        rows = self.rows()
        for bad in (("5.00000000e+00",), ("5.00000000e+00", "1.0", "2.0"), ("5.00000000e+00", "x")):
            with self.subTest(bad), self.assertRaises(ValueError):
                self.read(rows[:5] + [bad] + rows[6:])

    def test_out_of_limit_fails(self):
        rows = self.rows()
        rows[7] = ("7.00000000e+00", "2.5e+03")
        with self.assertRaises(ValueError):
            self.read(rows)


# ---------------------------------------------------------------- delays
def pwl(points, t):
    for (ta, va), (tb, vb) in zip(points, points[1:]):
        if ta <= t <= tb:
            return va if tb == ta else va + (vb - va) * (t - ta) / (tb - ta)
    return points[-1][1]


# the input difference crosses zero 0.909 ns into its 1 ns steps at 1 and 3 us
# inp - inn - trip crosses 0 part-way into its 1 ns edge at 1 ns
T_IN = {True: 1e-9 + 1e-9 * 0.1 / (0.1 + VOD), False: 1e-9 + 1e-9 * 0.1 / (0.1 + VOD)}
T_END = 101e-9


def vd_points(rising):
    a, b = (-0.1, VOD) if rising else (0.1, -VOD)
    return [(0, a), (1e-9, a), (2e-9, b), (T_END, b)]


def out_points(edges, start):
    """out from `start`, a 0.2 ns edge to the other rail centred at each time given."""
    pts, level = [(0, start)], start
    for t in edges:
        pts += [(t - 0.1e-9, level), (t + 0.1e-9, 1.8 - level)]
        level = 1.8 - level
    return pts + [(T_END, level)]


def grid(dt=0.03e-9):
    """0.03 ns steps: 5 and 7 ns are no whole number of steps, so a
    crossing's error shows."""
    return [k * dt for k in range(int(T_END / dt) + 1)]


def wave(rising, edges, dt=0.03e-9):
    outs = out_points(edges, 0.0 if rising else 1.8)
    t = grid(dt)
    return t, [pwl(vd_points(rising), x) for x in t], [pwl(outs, x) for x in t]


class Delays(unittest.TestCase):

    def test_crossing_known(self):
        t = [0.0, 1.0, 2.0, 3.0, 4.0]
        v = [0.0, 1.0, 4.0, 1.0, 0.0]
        self.assertAlmostEqual(bench.crossing(t, v, 2.0, True, 0.0), 1 + 1 / 3)
        self.assertAlmostEqual(bench.crossing(t, v, 2.0, False, 0.0), 2 + 2 / 3)
        self.assertAlmostEqual(bench.crossing(t, v, 0.8, False, 2.0), 3.2)
        self.assertIsNone(bench.crossing(t, v, 0.8, True, 2.0))
        self.assertIsNone(bench.crossing(t, v, 5.0, True, 0.0))

    def test_rise_and_fall_known(self):
        rise = bench.edge_delay(*wave(True, [T_IN[True] + RISE_NS * 1e-9]), HALF, True)
        fall = bench.edge_delay(*wave(False, [T_IN[False] + FALL_NS * 1e-9]), HALF, False)
        self.assertAlmostEqual(rise, RISE_NS, delta=1e-6)
        self.assertAlmostEqual(fall, FALL_NS, delta=1e-6)

    def test_missing_out_edge_fails(self):
        for rising in (True, False):
            with self.subTest(rising), self.assertRaises(ValueError):
                bench.edge_delay(*wave(rising, []), HALF, rising)

    def test_edge_the_other_way_fails(self):
        # a rise transient whose out starts high falls after the input edge
        t, vd, _ = wave(True, [])
        out = [pwl(out_points([T_IN[True] + RISE_NS * 1e-9], 1.8), x) for x in t]
        with self.assertRaises(ValueError):
            bench.edge_delay(t, vd, out, HALF, True)
        # out starts high, falls 1 ns after the input edge, then rises
        out = [pwl(out_points([T_IN[True] + 1e-9, T_IN[True] + RISE_NS * 1e-9], 1.8), x) for x in t]
        with self.assertRaises(ValueError):
            bench.edge_delay(t, vd, out, HALF, True)

    def test_coarse_samples_fail(self):
        with self.assertRaises(ValueError):
            bench.edge_delay(*wave(True, [T_IN[True] + RISE_NS * 1e-9], dt=4.5e-9), HALF, True)

    def test_missing_input_edge_fails(self):
        t, vd, out = wave(True, [T_IN[True] + RISE_NS * 1e-9])
        with self.assertRaises(ValueError):
            bench.edge_delay(t, [abs(v) for v in vd], out, HALF, True)

# ---------------------------------------------------------------- decks
def deck_list(name, variable):
    """The words of `set VARIABLE = ( ... )` in benches/model_NAME.sp."""
    with open(bench.DECKS[name]) as f:
        found = re.findall(r"(?m)^set %s = \(([^)]*)\)" % variable, f.read())
    if len(found) != 1:
        raise AssertionError("%s: set %s found %d times" % (name, variable, len(found)))
    return tuple(int(w) for w in found[0].split())


class Decks(unittest.TestCase):

    def test_deck_lists_are_the_benchs(self):
        self.assertEqual(deck_list("sample", "series_mv"), bench.SERIES_MV)
        self.assertEqual(deck_list("sample", "temps"), bench.TRIM_TEMPS)
        self.assertEqual(deck_list("sample", "untrimmed_temps"), bench.UNTRIMMED_TEMPS)
        self.assertEqual(deck_list("sample", "side_levels"), bench.SIDE_LEVELS)
        self.assertEqual(deck_list("nominal", "temps"), bench.fit.STEP_TEMPS)
        self.assertEqual(deck_list("sample", "far_levels"), bench.FAR_LEVELS)
        self.assertEqual(deck_list("nominal", "levels"), bench.fit.SPARSE_LEVELS)
        self.assertEqual(deck_list("delay", "overdrives_mv"), bench.OVERDRIVES_MV)

    def test_compose_order(self):
        for name in ("sample", "nominal", "dac", "delay"):
            with open(bench.DECKS[name]) as f:
                text = f.read()
            nominal = name != "sample"
            params = {"source_v": "0.431234"} if name == "dac" else None
            out = bench.compose(text, "/run/header.spice", "/run/cells.spice", nominal, params)
            lines = out.splitlines()
            with self.subTest(name):
                self.assertEqual(lines[0], text.splitlines()[0])
                self.assertTrue(lines[0].lower().startswith("model bench: %s deck" % name))
                head = [".include /run/header.spice"] + [".param MC_MM_SWITCH=0"] * nominal + \
                       [".include %s" % bench.HD_CELLS, ".include /run/cells.spice"]
                self.assertEqual(lines[1:1 + len(head)], head)
                self.assertNotIn("$ROOT", out)
                self.assertEqual(out.count("MC_MM_SWITCH"), int(nominal))
                self.assertTrue(out.rstrip().endswith(".end"))
                if name != "dac":
                    # the fixture read in, its own includes resolved
                    self.assertIn("xdut vdd 0 inp inn vcm", out)
                    self.assertIn(".include %s/cells/docslice.spice" % bench.ROOT, out)

    def test_dac_source_set(self):
        with open(bench.DECKS["dac"]) as f:
            out = bench.compose(f.read(), "h", "n", True, {"source_v": "0.431234"})
        self.assertEqual(re.findall(r"(?m)^\.param source_v=.*$", out), [".param source_v=0.431234"])

    def test_set_param(self):
        text = "t\n.param cm=1.0\n.param x = 3\n"
        self.assertEqual(bench.set_param(text, "x", "4"), "t\n.param cm=1.0\n.param x=4\n")
        for name in ("y", "c"):
            with self.subTest(name), self.assertRaises(ValueError):
                bench.set_param(text, name, "1")
        with self.assertRaises(ValueError):
            bench.set_param(text + ".param x=5\n", "x", "1")


class Solvers(unittest.TestCase):
    """Each deck on KLU first, once more on Sparse where KLU falls back on
    the transient op or fails its checks."""
    FALLBACK = "Note: Transient op started\nNote: Transient op finished successfully\n"

    def runs(self, logs, validate, result=None):
        calls = []

        def run_once(folder, name, text):
            calls.append((name, re.findall(r"(?m)^set solver = (\S+)$", text)))
            return logs[len(calls) - 1]
        saved = bench.run_once
        bench.run_once = run_once
        try:
            out = bench.run_deck("/nowhere", "sample", "h", "n", False, validate=validate)
            if result is not None:
                result.append(out)
        finally:
            bench.run_once = saved
        return calls

    @staticmethod
    def check(log):
        if "bad" in log:
            raise ValueError("servo check missed")
        return log.count("point")

    def test_klu_alone_when_clean(self):
        got = []
        calls = self.runs(["point\n", "unused"], self.check, got)
        self.assertEqual(calls, [("sample", ["klu"])])
        self.assertEqual(got[0][1], 1)

    def test_fallback_runs_sparse(self):
        got = []
        calls = self.runs([self.FALLBACK + "point\n", "point\npoint\n"], self.check, got)
        self.assertEqual(calls, [("sample", ["klu"]), ("sample_sparse", ["sparse"])])
        self.assertEqual(got[0][1], 2)

    def test_failed_check_runs_sparse(self):
        calls = self.runs(["bad\n", "point\n"], self.check)
        self.assertEqual([c[1] for c in calls], [["klu"], ["sparse"]])

    def test_sparse_must_pass(self):
        with self.assertRaises(ValueError):
            self.runs(["bad\n", "bad\n"], self.check)
        with self.assertRaises(ValueError):
            self.runs([self.FALLBACK, "bad\n" + self.FALLBACK], self.check)

    def test_sparse_fallback_with_passing_checks_is_kept(self):
        got = []
        self.runs([self.FALLBACK, self.FALLBACK + "point\n"], self.check, got)
        self.assertEqual(got[0][1], 1)

    def test_every_deck_names_its_solver(self):
        for name in bench.DECKS:
            with open(bench.DECKS[name]) as f:
                text = f.read()
            with self.subTest(name):
                self.assertEqual(re.findall(r"(?m)^set solver = (\S+)$", text), ["klu"])
                self.assertEqual(re.findall(r"(?m)^option \$solver$", text), ["option $solver"])
                out = bench.compose(text, "h", "n", True, {"source_v": "0.4"} if name == "dac" else None,
                                    "sparse")
                self.assertEqual(re.findall(r"(?m)^set solver = (\S+)$", out), ["sparse"])


# ---------------------------------------------------------------- delay files
class DelayFiles(unittest.TestCase):

    def write(self, folder, swap=None):
        for vod in bench.OVERDRIVES_MV:
            for edge, rising in (("rise", True), ("fall", False)):
                wave_rising = (not rising) if vod == swap else rising
                t, vd, out = wave(wave_rising, [T_IN[wave_rising] + (RISE_NS if wave_rising else FALL_NS) * 1e-9])
                with open(os.path.join(folder, "delay_%d_%s.txt" % (vod, edge)), "w") as f:
                    for x, a, b in zip(t, vd, out):
                        f.write(" %.9e %.9e %.9e %.9e\n" % (x, a, x, b))

    def test_known(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder)
            delays = bench.read_delays(folder)
        self.assertEqual(sorted(delays), list(bench.OVERDRIVES_MV))
        for vod, (rise, fall) in delays.items():
            self.assertAlmostEqual(rise, RISE_NS, delta=1e-6)
            self.assertAlmostEqual(fall, FALL_NS, delta=1e-6)

    def test_swapped_edge_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, swap=10)
            with self.assertRaises(ValueError):
                bench.read_delays(folder)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder)
            os.remove(os.path.join(folder, "delay_20_fall.txt"))
            with self.assertRaises(OSError):
                bench.read_delays(folder)


# ---------------------------------------------------------------- model in Icarus
class ModelCheck(unittest.TestCase):
    """tb/model_check.sv with the test table against model/fit.py's equations."""
    PARAMS = os.path.join(CASES, "params_good.txt")
    UNTRIMMED = {-40: 3.1, 27: 2.5, 125: 1.7}
    STEP = {"scales": ((0.9, 0.85, 0.95, 1.05), (1.1, 1.2, 1.15, 0.97)),
            "cold": (0.98, 1.03), "hot": (1.02, 0.96)}

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.vvp = bench.compile_model(cls.folder.name, cls.PARAMS)
        cls.table = bench.fit.read_table(cls.PARAMS)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_five_temperatures_known(self):
        for level in (0, 5, 16, 30, 32, 48, 60, 63, 64, 70, 79, 97, 111, 120, 127):
            got = bench.run_model(self.vvp, self.UNTRIMMED, level, self.STEP)
            self.assertEqual(sorted(got), sorted(bench.TRIM_TEMPS))
            for temp in bench.TRIM_TEMPS:
                want = bench.fit.offset_mv(self.table, level, temp, self.UNTRIMMED, self.STEP)
                self.assertAlmostEqual(got[temp], want, delta=2e-6, msg=(level, temp))

    def test_hand_values(self):
        # level 30 lies 2 levels beyond code -31 (level 32): 0.9 from the
        # centre to level 48, 0.85 to 32, 0.95 beyond
        got = bench.run_model(self.vvp, self.UNTRIMMED, 30, self.STEP)
        s, e = self.table["step_mv"], self.table["deviation"]
        trim = (0.9 * (s * (48 - 63.5) + e[48]) + 0.85 * (s * (32 - 48) + e[32] - e[48])
                + 0.95 * (s * (30 - 32) + e[30] - e[32]))
        self.assertAlmostEqual(got[27], 2.5 - trim, delta=2e-6)
        # the temperature ratio of the negative side at -40 C
        plain = dict(self.STEP, cold=(1.0, 1.0), hot=(1.0, 1.0))
        flat = bench.run_model(self.vvp, self.UNTRIMMED, 30, plain)
        self.assertAlmostEqual((3.1 - got[-40]) / (3.1 - flat[-40]), 0.98, delta=1e-5)
        # the untrimmed offset's parabola gives 0 and 85 C
        uniform = {"scales": (ONES, ONES), "cold": (1.0, 1.0), "hot": (1.0, 1.0)}
        flat = bench.run_model(self.vvp, {-40: 1.0, 27: 1.0, 125: 1.0}, 64, uniform)
        line = bench.run_model(self.vvp, {-40: -0.67, 27: 0.0, 125: 0.98}, 64, uniform)
        for temp in bench.TRIM_TEMPS:
            trim = bench.fit.trim_mv(self.table, 64, temp)
            self.assertAlmostEqual(flat[temp], 1.0 - trim, delta=2e-6)
            self.assertAlmostEqual(line[temp], 0.01 * (temp - 27) - trim, delta=2e-6)

    def test_garbled_output_fails(self):
        good = "\n".join("model_offset_mv %d 0.5" % t for t in bench.TRIM_TEMPS)
        self.assertEqual(bench.parse_model(good), {t: 0.5 for t in bench.TRIM_TEMPS})
        for text in (good.replace("model_offset_mv 85 0.5\n", ""),
                     good + "\nmodel_offset_mv 85 0.5",
                     good.replace("model_offset_mv 85 0.5", "model_offset_mv 85"),
                     good.replace("model_offset_mv 85 0.5", "model_offset_mv 85 x"),
                     good.replace("model_offset_mv 85 0.5", "model_offset_mv 86 0.5")):
            with self.subTest(text), self.assertRaises(ValueError):
                bench.parse_model(text)


if __name__ == "__main__":
    unittest.main()
