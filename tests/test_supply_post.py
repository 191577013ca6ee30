# ============================================================================
# test_supply_post.py : tests of the clock-period supply current average
# ============================================================================
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "supply_post.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import supply_post  # noqa: E402


def pulse_wave(base, height, start, width, end, step=0.5e-9):
    """base, plus height from start to start + width (1 ps edges)."""
    times = [0.0]
    t = step
    while t < end:
        times.append(t)
        t += step
    times += [start - 1e-12, start, start + width, start + width + 1e-12, end]
    times = sorted(set(round(x, 15) for x in times))
    values = [base + (height if start - 1e-13 <= x <= start + width + 1e-13 else 0.0) for x in times]
    return times, values


def write_wave(path, times, values):
    with open(path, "w") as f:
        for t, v in zip(times, values):
            f.write(" %.10e  %.10e \n" % (t, v))


def run_main(folder):
    return subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=folder),
                          capture_output=True, text=True)


def figures(stdout):
    return [float(l.split("=")[1]) for l in stdout.splitlines() if l.startswith("idd_ua")]


class WindowTests(unittest.TestCase):

    def test_constant(self):
        t, v = pulse_wave(120e-6, 0.0, 0.0, 0.0, 2e-6)
        peak, _ = supply_post.window_max(t, v)
        self.assertAlmostEqual(peak, 120e-6, delta=1e-12)

    def test_short_pulse_averaged_over_the_period(self):
        # 1 mA for 10 ns on 100 uA: 200 uA over the 100 ns around it
        t, v = pulse_wave(100e-6, 1e-3, 1.0e-6, 10e-9, 2e-6)
        peak, start = supply_post.window_max(t, v)
        self.assertAlmostEqual(peak, 200e-6, delta=0.5e-6)
        self.assertTrue(0.91e-6 <= start <= 1.0e-6)

    def test_window_slides_over_period_boundaries(self):
        # 50 ns of 1 mA from 175 ns: whole in a sliding window, split between
        # the fixed windows 100-200 ns and 200-300 ns
        t, v = pulse_wave(0.0, 1e-3, 175e-9, 50e-9, 1e-6)
        peak, _ = supply_post.window_max(t, v)
        self.assertAlmostEqual(peak, 500e-6, delta=2e-6)

    def test_uneven_steps(self):
        times = [0.0, 1e-9, 3e-9, 40e-9, 41e-9, 90e-9, 150e-9, 300e-9]
        values = [10e-6 * (1 + k % 2) for k in range(len(times))]
        peak, _ = supply_post.window_max(times, values)
        # exact trapezoid charge over every 1 ns start, as a reference
        def charge(a, b):
            total, n = 0.0, 2000
            for k in range(n):
                x0 = a + (b - a) * k / n
                x1 = a + (b - a) * (k + 1) / n
                total += 0.5 * (interp(times, values, x0) + interp(times, values, x1)) * (x1 - x0)
            return total
        want = max(charge(s * 1e-9, s * 1e-9 + 100e-9) / 100e-9 for s in range(0, 201))
        self.assertAlmostEqual(peak, want, delta=0.05e-6)

    def test_shorter_than_a_period_fails(self):
        t, v = pulse_wave(1e-4, 0.0, 0.0, 0.0, 50e-9)
        with self.assertRaises(ValueError):
            supply_post.window_max(t, v)


def interp(times, values, x):
    for k in range(len(times) - 1):
        if times[k] <= x <= times[k + 1]:
            f = (x - times[k]) / (times[k + 1] - times[k])
            return values[k] + f * (values[k + 1] - values[k])
    return values[-1]


class MainTests(unittest.TestCase):

    def write_states(self, folder, heights):
        # heights[sign][state]: a 20 ns pulse of that height on 100 uA
        for sign, row in enumerate(heights):
            for state, h in zip(supply_post.STATES, row):
                t, v = pulse_wave(100e-6, h, 0.5e-6, 20e-9, 2e-6)
                write_wave(os.path.join(folder, "idd_%s_%d" % (state, sign)), t, v)

    def test_largest_state_per_code_both_orders(self):
        with tempfile.TemporaryDirectory() as d:
            # +63: trip largest; -63: p50 largest
            self.write_states(d, [(0.0, 50e-6, 500e-6), (400e-6, 50e-6, 0.0)])
            out = run_main(d)
            self.assertEqual(out.returncode, 0, out.stderr)
            vals = figures(out.stdout)
            self.assertEqual(len(vals), 2)
            self.assertAlmostEqual(vals[0], 200.0, delta=0.5)
            self.assertAlmostEqual(vals[1], 180.0, delta=0.5)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.write_states(d, [(0.0, 0.0, 0.0), (0.0, 0.0, 0.0)])
            os.remove(os.path.join(d, "idd_trip_1"))
            out = run_main(d)
            self.assertNotEqual(out.returncode, 0)
            self.assertEqual(len(figures(out.stdout)), 1)

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            supply_post.read_wave(os.path.join(HERE, "cases", "supply_garbled.txt"))

    def test_nan_fails(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "w")
            with open(path, "w") as f:
                f.write("0 1e-4\n1e-7 nan\n2e-7 1e-4\n")
            with self.assertRaises(ValueError):
                supply_post.read_wave(path)

    def test_current_of_the_wrong_sign_fails(self):
        with tempfile.TemporaryDirectory() as d:
            for sign in (0, 1):
                for state in supply_post.STATES:
                    t, v = pulse_wave(-100e-6, 0.0, 0.0, 0.0, 1e-6)
                    write_wave(os.path.join(d, "idd_%s_%d" % (state, sign)), t, v)
            out = run_main(d)
            self.assertNotEqual(out.returncode, 0)
            self.assertEqual(figures(out.stdout), [])


if __name__ == "__main__":
    unittest.main()
