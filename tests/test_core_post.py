# ============================================================================
# test_core_post.py : tests of the core bench's overshoot script
# ============================================================================
import math
import os
import random
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "core_post.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import core_post  # noqa: E402

# the deck's timing: markers st1, st2, stg up and down, 500 ns apart
EDGES = {"st1": (100e-9, 600e-9), "st2": (1100e-9, 1600e-9), "stg": (2100e-9, 2600e-9)}
T_END = 3100e-9
DT = 0.1e-9
WN = 2 * math.pi * 30e6


def second_order(zeta):
    """Unit step response of wn^2 / (s^2 + 2 zeta wn s + wn^2), zeta < 1."""
    wd = WN * math.sqrt(1 - zeta * zeta)
    phi = math.acos(zeta)

    def y(t):
        if t <= 0:
            return 0.0
        return 1 - math.exp(-zeta * WN * t) / math.sqrt(1 - zeta * zeta) * math.sin(wd * t + phi)
    return y


def first_order(tau):
    return lambda t: 0.0 if t <= 0 else 1 - math.exp(-t / tau)


def with_bumps(shape, bumps):
    """A settled response plus Gaussian bumps (height, centre, width) after the edge."""
    def y(t):
        if t <= 0:
            return 0.0
        return shape(t) + sum(a * math.exp(-((t - c) / w) ** 2) for a, c, w in bumps)
    return y


def overshoot_of(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def write_run(path, responses, o1=0.9, vdd=1.8, edges=EDGES, noise=0.0):
    """A core_L file. responses: node -> (marker, step in V, up shape, down shape)."""
    rng = random.Random(1)
    base = {"D1": 1.37, "D2": 1.37, "F": 1.31}
    n = int(round(T_END / DT))
    with open(path, "w") as f:
        for k in range(n + 1):
            t = k * DT
            row = {}
            for marker, (rise, fall) in edges.items():
                row[marker] = (min(1.0, max(0.0, (t - rise) / 0.1e-9 + 0.5))
                               - min(1.0, max(0.0, (t - fall) / 0.1e-9 + 0.5)))
            for node, v0 in base.items():
                v = v0
                if node in responses:
                    marker, step, up, down = responses[node]
                    rise, fall = edges[marker]
                    v += step * (up(t - rise) - down(t - fall))
                row[node] = v + noise * rng.uniform(-1, 1)
            row["o1"], row["vdd"] = o1, vdd
            f.write(" ".join("%.9e %.12e" % (t, row[name]) for name in core_post.VECTORS) + "\n")


def run_main(folder):
    out = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=folder),
                         capture_output=True, text=True)
    vals = [float(l.split("=")[1]) for l in out.stdout.splitlines()
            if l.startswith("overshoot_pct")]
    return out.returncode, vals, out.stderr


def measure(path):
    time, cols = core_post.read_run(path)
    return {(loop, d): pct for loop, d, pct, _, _, _ in core_post.measure(time, cols)}


def plain():
    """Every loop settling with zeta 0.6, F falling as the gates rise."""
    s = second_order(0.6)
    return {"D1": ("st1", 2e-3, s, s), "D2": ("st2", 2e-3, s, s), "F": ("stg", -3e-3, s, s)}


class OvershootTests(unittest.TestCase):

    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.dir.name, "core_64")

    def tearDown(self):
        self.dir.cleanup()

    def test_second_order_zeta_06(self):
        # 9.48 % in closed form, both directions, F stepping downwards
        write_run(self.path, plain())
        got = measure(self.path)
        self.assertAlmostEqual(overshoot_of(0.6), 9.478, places=2)
        self.assertEqual(len(got), 6)
        for key, pct in got.items():
            self.assertAlmostEqual(pct, overshoot_of(0.6), delta=0.05, msg=str(key))

    def test_direction_and_loop_kept_apart(self):
        # unequal responses on each edge, in both orders
        a, b = second_order(0.3), second_order(0.7)
        for up, down in ((a, b), (b, a)):
            write_run(self.path, {"D1": ("st1", 2e-3, up, down), "D2": ("st2", 2e-3, down, up),
                                  "F": ("stg", -3e-3, first_order(10e-9), up)})
            got = measure(self.path)
            want_up = overshoot_of(0.3 if up is a else 0.7)
            want_down = overshoot_of(0.7 if up is a else 0.3)
            self.assertAlmostEqual(got[("load1", "up")], want_up, delta=0.05)
            self.assertAlmostEqual(got[("load1", "down")], want_down, delta=0.05)
            self.assertAlmostEqual(got[("load2", "up")], want_down, delta=0.05)
            self.assertAlmostEqual(got[("load2", "down")], want_up, delta=0.05)
            self.assertLess(got[("sense", "up")], 0.01)
            self.assertAlmostEqual(got[("sense", "down")], want_up, delta=0.05)

    def test_first_order_is_zero(self):
        f = first_order(20e-9)
        write_run(self.path, {"D1": ("st1", 2e-3, f, f), "D2": ("st2", -2e-3, f, f),
                              "F": ("stg", 3e-3, f, f)})
        for key, pct in measure(self.path).items():
            self.assertGreaterEqual(pct, 0.0)
            self.assertLess(pct, 0.01, msg=str(key))

    def test_worst_excursion_in_both_orders(self):
        # a settled step with two late bumps: the larger one counts, first or second
        base = first_order(5e-9)
        for bumps in (((0.05, 60e-9, 5e-9), (0.12, 150e-9, 5e-9)),
                      ((0.12, 60e-9, 5e-9), (0.05, 150e-9, 5e-9))):
            s = with_bumps(base, bumps)
            write_run(self.path, {"D1": ("st1", 2e-3, s, s), "D2": ("st2", -2e-3, s, s),
                                  "F": ("stg", 3e-3, s, s)})
            for key, pct in measure(self.path).items():
                self.assertAlmostEqual(pct, 12.0, delta=0.05, msg=str(key))

    def test_main_prints_each_level_loop_and_direction(self):
        zetas = {64: 0.6, 127: 0.4, 0: 0.8}
        for level, z in zetas.items():
            s = second_order(z)
            write_run(os.path.join(self.dir.name, "core_%d" % level),
                      {"D1": ("st1", 2e-3, s, s), "D2": ("st2", 2e-3, s, s),
                       "F": ("stg", -3e-3, s, s)})
        code, vals, err = run_main(self.dir.name)
        self.assertEqual(code, 0, err)
        self.assertEqual(len(vals), 18)
        for k, level in enumerate((64, 127, 0)):
            for v in vals[6 * k:6 * k + 6]:
                self.assertAlmostEqual(v, overshoot_of(zetas[level]), delta=0.05)

    def test_missing_file_fails(self):
        write_run(self.path, plain())          # core_127 and core_0 are missing
        code, vals, err = run_main(self.dir.name)
        self.assertNotEqual(code, 0)
        self.assertEqual(vals, [])

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            core_post.read_run(os.path.join(HERE, "cases", "core_garbled.txt"))

    def test_nan_fails(self):
        write_run(self.path, plain())
        with open(self.path) as f:
            lines = f.readlines()
        words = lines[5].split()
        words[7] = "nan"
        lines[5] = " ".join(words) + "\n"
        with open(self.path, "w") as f:
            f.writelines(lines)
        with self.assertRaises(ValueError):
            core_post.read_run(self.path)

    def test_step_below_floor_fails(self):
        s = second_order(0.6)
        write_run(self.path, {"D1": ("st1", 2e-5, s, s), "D2": ("st2", 2e-3, s, s),
                              "F": ("stg", -3e-3, s, s)})
        with self.assertRaisesRegex(ValueError, "noise"):
            measure(self.path)

    def test_step_in_noise_fails(self):
        # 2 mV steps under +-0.1 mV of noise: 20x, short of the 50x needed
        write_run(self.path, plain(), noise=1e-4)
        with self.assertRaisesRegex(ValueError, "noise"):
            measure(self.path)

    def test_unsettled_ringing_fails(self):
        s = second_order(0.003)
        write_run(self.path, {"D1": ("st1", 2e-3, s, s), "D2": ("st2", 2e-3, s, s),
                              "F": ("stg", -3e-3, s, s)})
        with self.assertRaises(ValueError):
            measure(self.path)

    def test_inputs_off_the_trip_fail(self):
        write_run(self.path, plain(), o1=1.6)
        with self.assertRaisesRegex(ValueError, "trip"):
            measure(self.path)

    def test_missing_edge_fails(self):
        edges = dict(EDGES, stg=(2100e-9, 9e-6))          # gates never step back
        write_run(self.path, plain(), edges=edges)
        with self.assertRaisesRegex(ValueError, "marker stg"):
            measure(self.path)


if __name__ == "__main__":
    unittest.main()
