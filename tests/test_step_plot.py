# ============================================================================
# test_step_plot.py : tests of the datasheet's D1 step plot
# ============================================================================
import math
import os
import struct
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "step_plot")
SCRIPT = os.path.join(HERE, "..", "doc", "step_plot.py")
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import step_plot  # noqa: E402
import core_post  # noqa: E402  (put on the path by step_plot)

# the deck's timing: markers st1, st2, stg up and down, 500 ns apart
EDGES = {"st1": (100e-9, 600e-9), "st2": (1100e-9, 1600e-9), "stg": (2100e-9, 2600e-9)}
T_END = 3100e-9
DT = 0.1e-9
WN = 2 * math.pi * 30e6
STEP_V = 2e-3


def zeta_for(pct):
    """Damping of a second-order step with pct % overshoot."""
    a = math.log(pct / 100)
    return -a / math.sqrt(math.pi ** 2 + a * a)


def second_order(pct):
    """Unit step of wn^2 / (s^2 + 2 zeta wn s + wn^2) with pct % overshoot,
    and the time of its peak."""
    zeta = zeta_for(pct)
    wd = WN * math.sqrt(1 - zeta * zeta)

    def y(t):
        if t <= 0:
            return 0.0
        return 1 - math.exp(-zeta * WN * t) / math.sqrt(1 - zeta * zeta) * math.sin(wd * t + math.acos(zeta))
    y.peak_s = math.pi / wd
    return y


def first_order(tau):
    y = lambda t: 0.0 if t <= 0 else 1 - math.exp(-t / tau)  # noqa: E731
    y.peak_s = None
    return y


def write_run(path, up, down, step=STEP_V, edges=EDGES, drift_v=0.0):
    """A core_L file: D1 steps by step at the rise of st1 (shape up) and back
    at its fall (shape down), and by drift_v for good at the rise of stg;
    D2 and F quiet, o1 at mid-supply."""
    n = int(round(T_END / DT))
    rise, fall = edges["st1"]
    with open(path, "w") as f:
        for k in range(n + 1):
            t = k * DT
            row = {}
            for marker, (r, d) in edges.items():
                row[marker] = (min(1.0, max(0.0, (t - r) / 0.1e-9 + 0.5))
                               - min(1.0, max(0.0, (t - d) / 0.1e-9 + 0.5)))
            row["D1"] = (1.37 + step * (up(t - rise) - down(t - fall))
                         + drift_v * (t > edges["stg"][0]))
            row["D2"], row["F"], row["o1"], row["vdd"] = 1.37, 1.31, 0.9, 1.8
            f.write(" ".join("%.9e %.12e" % (t, row[name]) for name in core_post.VECTORS) + "\n")


def run(path, out, label="test"):
    return subprocess.run([sys.executable, SCRIPT, path, out, label], capture_output=True, text=True)


def printed(stdout):
    """{direction: overshoot %} from the script's lines."""
    found = {}
    for line in stdout.splitlines():
        head, _, tail = line.partition(":")
        found[head.split()[-1]] = float(tail.split("overshoot")[1].split()[0])
    return found


def png_size(path):
    with open(path, "rb") as stream:
        head = stream.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n" or head[12:16] != b"IHDR":
        raise AssertionError("%s is not a PNG" % path)
    return struct.unpack(">II", head[16:24])


class Steps(unittest.TestCase):

    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.dir.name, "core_64")

    def tearDown(self):
        self.dir.cleanup()

    def check_step(self, step, direction, shape, pct):
        self.assertEqual(step.direction, direction)
        self.assertAlmostEqual(step.pct, pct, delta=0.05, msg=direction)
        # final - initial: the step's size and sign
        sign = 1 if direction == "up" else -1
        self.assertAlmostEqual(step.final - step.initial, sign * STEP_V, delta=1e-3 * STEP_V)
        # the drawn curve: 0 at the edge, its peak at 1 + overshoot at the peak time in ns
        self.assertLess(abs(step.ns[0]), 0.11)
        self.assertGreater(step.ns[-1], 29.8)
        self.assertLess(step.ns[-1], 30.001)
        self.assertAlmostEqual(step.norm[0], 0.0, delta=0.01)
        peak = max(step.norm)
        self.assertAlmostEqual(peak, 1 + pct / 100, delta=0.001)
        if shape.peak_s is not None:
            self.assertAlmostEqual(step.ns[step.norm.index(peak)], 1e9 * shape.peak_s, delta=0.15)

    def test_second_order_20_pct(self):
        # 20 % in closed form, peak 18.7 ns after the edge, both directions
        s = second_order(20)
        self.assertAlmostEqual(1e9 * s.peak_s, 18.72, delta=0.01)
        write_run(self.path, s, s)
        up, down = step_plot.steps(self.path)
        self.check_step(up, "up", s, 20.0)
        self.check_step(down, "down", s, 20.0)

    def test_falling_node(self):
        # a step that takes D1 down on the rise of st1: still 20 %, peak at +1.2
        s = second_order(20)
        write_run(self.path, s, s, step=-STEP_V)
        up, down = step_plot.steps(self.path)
        self.assertEqual((up.direction, down.direction), ("up", "down"))
        self.assertAlmostEqual(up.final - up.initial, -STEP_V, delta=1e-6)
        self.assertAlmostEqual(down.final - down.initial, STEP_V, delta=1e-6)
        for step in (up, down):
            self.assertAlmostEqual(step.pct, 20.0, delta=0.05)
            self.assertAlmostEqual(max(step.norm), 1.2, delta=0.001)
            self.assertAlmostEqual(step.norm[0], 0.0, delta=0.01)

    def test_first_order_is_zero(self):
        f = first_order(5e-9)
        write_run(self.path, f, f)
        for step in step_plot.steps(self.path):
            self.assertGreaterEqual(step.pct, 0.0)
            self.assertLess(step.pct, 0.01, msg=step.direction)
            # 1 - exp(-6) at 30 ns
            self.assertAlmostEqual(step.norm[-1], 1 - math.exp(-6), delta=0.002)
            self.assertLess(max(step.norm), 1.0)

    def test_up_and_down_kept_apart(self):
        # unequal overshoots, in both orders
        a, b = second_order(20), second_order(5)
        for up_shape, down_shape, want_up, want_down in ((a, b, 20.0, 5.0), (b, a, 5.0, 20.0)):
            write_run(self.path, up_shape, down_shape)
            up, down = step_plot.steps(self.path)
            self.check_step(up, "up", up_shape, want_up)
            self.check_step(down, "down", down_shape, want_down)

    def test_windows_end_at_any_marker(self):
        # D1 moves 1 mV at the rise of stg: the fall of st1 settles by the rise of st2
        s = second_order(20)
        write_run(self.path, s, s, drift_v=1e-3)
        up, down = step_plot.steps(self.path)
        self.check_step(up, "up", s, 20.0)
        self.check_step(down, "down", s, 20.0)


class Script(unittest.TestCase):

    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.dir.name, "core_64")
        self.out_dir = os.path.join(self.dir.name, "plots")
        self.out = os.path.join(self.out_dir, "plot_step.png")

    def tearDown(self):
        self.dir.cleanup()

    def test_good_file_makes_the_plot(self):
        # and the printed overshoots, each on its own step, in both orders
        a, b = second_order(20), first_order(5e-9)
        for up_shape, down_shape, want in ((a, b, {"up": 20.0, "down": 0.0}),
                                           (b, a, {"up": 0.0, "down": 20.0})):
            write_run(self.path, up_shape, down_shape)
            done = run(self.path, self.out, "ss, level 64, synthetic")
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(done.stderr, "")
            got = printed(done.stdout)
            self.assertEqual(sorted(got), ["down", "up"])
            for direction in want:
                self.assertAlmostEqual(got[direction], want[direction], delta=0.05, msg=direction)
            self.assertEqual(os.listdir(self.out_dir), ["plot_step.png"])
            self.assertEqual(png_size(self.out), (640, 400))
            os.remove(self.out)

    def fails(self, path, words):
        done = run(path, self.out)
        self.assertEqual(done.returncode, 1, done.stderr)
        self.assertEqual(len(done.stderr.strip().splitlines()), 1, done.stderr)
        self.assertTrue(done.stderr.startswith("step_plot.py: "), done.stderr)
        self.assertIn(words, done.stderr)
        self.assertEqual(done.stdout, "")
        self.assertFalse(os.path.exists(self.out_dir) and os.listdir(self.out_dir))

    def test_missing_file(self):
        self.fails(os.path.join(CASES, "no_such_core_64"), "no file")

    def test_garbled_value(self):
        self.fails(os.path.join(CASES, "core_garbled.txt"), "1.37x2")

    def test_short_line(self):
        self.fails(os.path.join(CASES, "core_short_line.txt"), "expected 16 columns, found 14")

    def test_marker_without_fall(self):
        s = second_order(20)
        write_run(self.path, s, s, edges=dict(EDGES, st1=(100e-9, 9e-6)))
        self.fails(self.path, "marker st1: expected one rise then one fall, found [1]")

    def test_step_too_small(self):
        s = second_order(20)
        write_run(self.path, s, s, step=2e-5)
        self.fails(self.path, "D1 step up: step of")

    def test_next_edge_within_span(self):
        s = second_order(20)
        write_run(self.path, s, s, edges=dict(EDGES, st2=(120e-9, 1600e-9)))
        self.fails(self.path, "within the 30 ns drawn")

    def test_usage(self):
        done = subprocess.run([sys.executable, SCRIPT, self.path], capture_output=True, text=True)
        self.assertEqual(done.returncode, 2)
        self.assertIn("usage", done.stderr)


if __name__ == "__main__":
    unittest.main()
