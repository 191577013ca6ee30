# ============================================================================
# test_model_bench.py : tests of the model bench's log and wave readers
# ============================================================================
import importlib.util
import os
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "model.py")
SPEC = importlib.util.spec_from_file_location("model_bench", SCRIPT)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

HALF = 0.9
RISE_NS, FALL_NS = 5.0, 7.0
VOD = 0.01


# ---------------------------------------------------------------- logs
SAMPLE_LOG = """Circuit: model bench: sample tables
Doing analysis at TEMP = 27.000000
point untrimmed -40 63 1.234000e-01
point untrimmed -40 64 -2.500000e-01
point untrimmed 27 63 3.100000e+00
level 3.700000e+01
point trimmed 125 37 -1.000000e-02
servo_misses 0
"""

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
        points, level, misses = bench.parse_points(SAMPLE_LOG)
        self.assertEqual(points, {("untrimmed", -40, 63): 0.1234, ("untrimmed", -40, 64): -0.25,
                                  ("untrimmed", 27, 63): 3.1, ("trimmed", 125, 37): -0.01})
        self.assertEqual(level, 37)
        self.assertEqual(misses, 0)

    def test_misses_counted_and_no_level(self):
        points, level, misses = bench.parse_points(NOMINAL_LOG)
        self.assertEqual(points, {})
        self.assertIsNone(level)
        self.assertEqual(misses, 2)

    def test_garbled_point_fails(self):
        for line in ("point untrimmed 27 1.0e-01", "point untrimmed 27 63 x", "point untrimmed 27 63 1 2"):
            with self.subTest(line), self.assertRaises(ValueError):
                bench.parse_points(SAMPLE_LOG.replace("point untrimmed 27 63 3.100000e+00", line))

    def test_missing_servo_count_fails(self):
        with self.assertRaises(ValueError):
            bench.parse_points(SAMPLE_LOG.replace("servo_misses 0\n", ""))

    def test_value_out_of_range_fails(self):
        for value in ("2.5e+02", "-2.5e+02", "nan"):
            with self.subTest(value), self.assertRaises(ValueError):
                bench.parse_points(SAMPLE_LOG.replace("3.100000e+00", value))


class StepScales(unittest.TestCase):
    # nominal transfer: 0.4 mV a level, 0.5 mV across the code centre
    NOMINAL = {48: 6.5, 63: 0.5, 64: 0.0, 79: -6.0}

    def points(self, neg_step, pos_step):
        return {("untrimmed", 27, 63): 1.0, ("untrimmed", 27, 64): 0.5,
                ("side", 27, 48): 1.0 + 15 * neg_step,
                ("side", 27, 79): 0.5 - 15 * pos_step}

    def test_known(self):
        neg, pos = bench.step_scales(self.points(0.44, 0.38), self.NOMINAL)
        self.assertAlmostEqual(neg, 0.44 / 0.4, places=9)
        self.assertAlmostEqual(pos, 0.38 / 0.4, places=9)

    def test_sides_in_both_orders(self):
        a = bench.step_scales(self.points(0.36, 0.42), self.NOMINAL)
        b = bench.step_scales(self.points(0.42, 0.36), self.NOMINAL)
        self.assertAlmostEqual(a[0], b[1], places=9)
        self.assertAlmostEqual(a[1], b[0], places=9)
        self.assertLess(a[0], 1.0)
        self.assertGreater(a[1], 1.0)

    def test_missing_point_fails(self):
        points = self.points(0.4, 0.4)
        del points[("side", 27, 79)]
        with self.assertRaises(KeyError):
            bench.step_scales(points, self.NOMINAL)

    def test_step_of_the_wrong_sign_fails(self):
        with self.assertRaises(ValueError):
            bench.step_scales(self.points(-0.4, 0.4), self.NOMINAL)

    def test_far_off_step_fails(self):
        with self.assertRaises(ValueError):
            bench.step_scales(self.points(0.8, 0.4), self.NOMINAL)

    def test_nominal_that_rises_fails(self):
        nominal = dict(self.NOMINAL)
        nominal[48] = -6.5
        with self.assertRaises(ValueError):
            bench.step_scales(self.points(0.4, 0.4), nominal)


class NominalTransfer(unittest.TestCase):
    """The sample runs take the nominal transfer from the committed table."""

    def table(self, step=0.4, room=0.25):
        return {"step_mv": step, "step_tc1": 0.0, "step_tc2": 0.0,
                "nominal_cold_mv": room + 0.1, "nominal_room_mv": room,
                "nominal_hot_mv": room - 0.2,
                "deviation": [0.001 * ((i % 5) - 2) for i in range(128)]}

    def test_known(self):
        t = bench.nominal_transfer27(self.table())
        self.assertEqual(len(t), 128)
        # room offset less the step from the centre less the deviation
        self.assertAlmostEqual(t[64], 0.25 - 0.4 * 0.5 - 0.001 * 2, places=12)
        self.assertAlmostEqual(t[0], 0.25 + 0.4 * 63.5 - 0.001 * -2, places=12)
        self.assertAlmostEqual(t[127], 0.25 - 0.4 * 63.5 - 0.001 * 0, places=12)

    def test_step_scales_against_the_table(self):
        # a sample with the table's own step on both sides gives 1.0 and 1.0
        t = bench.nominal_transfer27(self.table())
        points = {("untrimmed", 27, 63): t[63] + 3.0, ("untrimmed", 27, 64): t[64] + 3.0,
                  ("side", 27, 48): t[48] + 3.0, ("side", 27, 79): t[79] + 3.0}
        neg, pos = bench.step_scales(points, t)
        self.assertAlmostEqual(neg, 1.0, places=12)
        self.assertAlmostEqual(pos, 1.0, places=12)

    def test_half_step_table_doubles_the_scale(self):
        t = bench.nominal_transfer27(self.table(step=0.2))
        full = bench.nominal_transfer27(self.table(step=0.4))
        points = {("untrimmed", 27, 63): full[63], ("untrimmed", 27, 64): full[64],
                  ("side", 27, 48): full[48], ("side", 27, 79): full[79]}
        with self.assertRaises(ValueError):
            # twice the table's step lies outside SCALE_RANGE
            bench.step_scales(points, t)

    def test_committed_tables_fall_with_the_level(self):
        for corner in ("tt", "ss", "ff"):
            table = bench.fit.read_table(bench.committed_table(corner))
            t = bench.nominal_transfer27(table)
            self.assertTrue(all(t[i] > t[i + 1] for i in range(127)), corner)


class Sparse(unittest.TestCase):

    def test_known(self):
        self.assertEqual(bench.parse_sparse(NOMINAL_LOG),
                         {-40: {0: 24.1, 127: -23.8}, 27: {0: 24.7}, 125: {9: -1.5}})

    def test_none_gives_no_table(self):
        self.assertEqual(bench.parse_sparse(SAMPLE_LOG), {})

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

if __name__ == "__main__":
    unittest.main()
