# ============================================================================
# test_supply_post.py : tests of the clock-period supply current average
# ============================================================================
import os
import shutil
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


def write_out(path, times, out, vdd):
    with open(path, "w") as f:
        for t, o, v in zip(times, out, vdd):
            f.write(" %.10e  %.10e  %.10e  %.10e \n" % (t, o, t, v))


def out_wave(levels, vdd=1.8, start=1e-6, end=12e-6, edge=100e-9):
    """out of the trip state: levels is [(time, volts), ...] after a first
    level at start; out moves linearly over edge, centred on each time."""
    times, out = [start], [levels[0][1]]
    for t, v in levels[1:]:
        times += [t - edge / 2, t + edge / 2]
        out += [out[-1], v]
    times.append(end)
    out.append(out[-1])
    return times, out, [vdd] * len(times)


def rising(t_rise=6e-6, vdd=1.8):
    return out_wave([(1e-6, 0.0), (t_rise, vdd)], vdd)


def low(vdd=1.8):
    return out_wave([(1e-6, 0.0)], vdd)


def run_main(folder):
    return subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=folder),
                          capture_output=True, text=True)


def figures(stdout):
    return [float(l.split("=")[1]) for l in stdout.splitlines() if l.startswith("idd_ua")]


def rise_times(stdout):
    return [float(l.split()[6]) for l in stdout.splitlines() if "out_rises_at_us" in l]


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


class RiseTests(unittest.TestCase):

    def test_known_crossing(self):
        # 0.2 V to 1.0 V from 5 us to 7 us, vdd/2 = 0.9 V: 6.75 us
        t = supply_post.rises_at([1e-6, 5e-6, 7e-6, 12e-6], [0.2, 0.2, 1.0, 1.0], [1.8] * 4)
        self.assertAlmostEqual(t, 6.75e-6, delta=1e-12)

    def test_threshold_follows_vdd(self):
        # out to 0.85 V: above vdd/2 at 1.62 V (at 5.5 + 0.81/0.85 us), not at 1.8 V
        times, out = [1e-6, 5.5e-6, 6.5e-6, 12e-6], [0.0, 0.0, 0.85, 0.85]
        t = supply_post.rises_at(times, out, [1.62] * 4)
        self.assertAlmostEqual(t, 5.5e-6 + 0.81 / 0.85 * 1e-6, delta=1e-12)
        self.assertIsNone(supply_post.rises_at(times, out, [1.8] * 4))

    def test_vdd_per_point(self):
        # vdd read at each point: 0.5 V on 1.0 V meets half of 1.0 V, not of 1.8 V
        t = supply_post.rises_at([1e-6, 4e-6, 5e-6, 12e-6], [0.0, 0.0, 1.0, 1.0], [1.8, 1.0, 1.0, 1.0])
        self.assertAlmostEqual(t, 4.5e-6, delta=1e-12)

    def test_fall_is_no_rise(self):
        self.assertIsNone(supply_post.rises_at(*out_wave([(1e-6, 1.8), (6e-6, 0.0)])))

    def test_low_or_high_throughout_is_no_rise(self):
        self.assertIsNone(supply_post.rises_at(*low()))
        self.assertIsNone(supply_post.rises_at(*out_wave([(1e-6, 1.8)])))

    def test_first_rise_after_a_fall(self):
        t = supply_post.rises_at(*out_wave([(1e-6, 1.8), (3e-6, 0.0), (8e-6, 1.8), (9e-6, 0.0), (10e-6, 1.8)]))
        self.assertAlmostEqual(t, 8e-6, delta=1e-12)

    def test_rise_before_the_ramp_not_counted(self):
        self.assertIsNone(supply_post.rises_at(*out_wave([(0.0, 0.0), (0.5e-6, 1.8)], start=0.0)))
        t = supply_post.rises_at(*out_wave([(0.0, 0.0), (0.5e-6, 1.8), (0.7e-6, 0.0), (6e-6, 1.8)], start=0.0))
        self.assertAlmostEqual(t, 6e-6, delta=1e-12)

    def test_run_short_of_the_ramp_fails(self):
        with self.assertRaises(ValueError):
            supply_post.rises_at(*out_wave([(1e-6, 0.0), (6e-6, 1.8)], end=10e-6))
        with self.assertRaises(ValueError):
            supply_post.rises_at(*out_wave([(2e-6, 0.0), (6e-6, 1.8)], start=2e-6))

    def test_read_back(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "out_trip_0")
            write_out(path, *rising(7.25e-6, 1.62))
            times, out, vdd = supply_post.read_out(path)
            self.assertEqual(len(times), 4)
            self.assertAlmostEqual(supply_post.rises_at(times, out, vdd), 7.25e-6, delta=1e-12)

    def test_repeated_time_keeps_the_later_row(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "w")
            with open(path, "w") as f:
                f.write("1e-6 0 1e-6 1.8\n6e-6 0.2 6e-6 1.8\n6e-6 1.6 6e-6 1.8\n12e-6 1.8 12e-6 1.8\n")
            times, out, vdd = supply_post.read_out(path)
            self.assertEqual(times, [1e-6, 6e-6, 12e-6])
            self.assertEqual(out, [0.0, 1.6, 1.8])

    def test_garbled_out_file_fails(self):
        for name in ("out_garbled.txt", "out_not_a_number.txt"):
            with self.assertRaises(ValueError):
                supply_post.read_out(os.path.join(HERE, "cases", "supply", name))

    def test_bad_out_files_fail(self):
        rows = {"nan": "1e-6 0 1e-6 1.8\n6e-6 nan 6e-6 1.8\n12e-6 1.8 12e-6 1.8\n",
                "times differ": "1e-6 0 1e-6 1.8\n6e-6 0 6.1e-6 1.8\n12e-6 1.8 12e-6 1.8\n",
                "backwards": "1e-6 0 1e-6 1.8\n6e-6 0 6e-6 1.8\n5e-6 1.8 5e-6 1.8\n",
                "two columns": "1e-6 0\n12e-6 1.8\n",
                "empty": ""}
        with tempfile.TemporaryDirectory() as d:
            for name, text in rows.items():
                path = os.path.join(d, "w")
                with open(path, "w") as f:
                    f.write(text)
                with self.assertRaises(ValueError, msg=name):
                    supply_post.read_out(path)


class MainTests(unittest.TestCase):

    def write_states(self, folder, heights, rises=(6e-6, 6e-6)):
        # heights[sign][state]: a 20 ns pulse of that height on 100 uA;
        # rises[sign]: when out rises on the ramp, None for never
        for sign, row in enumerate(heights):
            for state, h in zip(supply_post.STATES, row):
                t, v = pulse_wave(100e-6, h, 0.5e-6, 20e-9, 2e-6)
                write_wave(os.path.join(folder, "idd_%s_%d" % (state, sign)), t, v)
        for sign, t_rise in enumerate(rises):
            write_out(os.path.join(folder, "out_trip_%d" % sign), *(rising(t_rise) if t_rise else low()))

    def test_out_rises_on_both_signs(self):
        with tempfile.TemporaryDirectory() as d:
            self.write_states(d, [(0.0, 0.0, 0.0), (0.0, 0.0, 0.0)], rises=(3.5e-6, 9e-6))
            out = run_main(d)
            self.assertEqual(out.returncode, 0, out.stderr)
            self.assertEqual(rise_times(out.stdout), [3.5, 9.0])
            self.assertEqual(len(figures(out.stdout)), 2)

    def test_out_never_rising_voids_the_run_either_sign(self):
        # the first sign fine and the second never rising, then the other way
        for rises, bad in (((6e-6, None), 1), ((None, 6e-6), 0)):
            with tempfile.TemporaryDirectory() as d:
                self.write_states(d, [(0.0, 0.0, 0.0), (0.0, 0.0, 0.0)], rises=rises)
                out = run_main(d)
                self.assertNotEqual(out.returncode, 0)
                self.assertEqual(figures(out.stdout), [])
                self.assertIn("sign %d state trip: out never crosses" % bad, out.stderr)

    def test_out_falling_on_the_second_sign_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.write_states(d, [(0.0, 0.0, 0.0), (0.0, 0.0, 0.0)])
            write_out(os.path.join(d, "out_trip_1"), *out_wave([(1e-6, 1.8), (6e-6, 0.0)]))
            out = run_main(d)
            self.assertNotEqual(out.returncode, 0)
            self.assertEqual(figures(out.stdout), [])
            self.assertIn("sign 1", out.stderr)

    def test_missing_out_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.write_states(d, [(0.0, 0.0, 0.0), (0.0, 0.0, 0.0)])
            os.remove(os.path.join(d, "out_trip_1"))
            out = run_main(d)
            self.assertNotEqual(out.returncode, 0)
            self.assertEqual(figures(out.stdout), [])
            self.assertIn("out_trip_1", out.stderr)

    def test_garbled_out_file_in_a_run_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.write_states(d, [(0.0, 0.0, 0.0), (0.0, 0.0, 0.0)])
            shutil.copy(os.path.join(HERE, "cases", "supply", "out_garbled.txt"), os.path.join(d, "out_trip_1"))
            out = run_main(d)
            self.assertNotEqual(out.returncode, 0)
            self.assertEqual(figures(out.stdout), [])
            self.assertIn("expected 4 columns", out.stderr)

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
                write_out(os.path.join(d, "out_trip_%d" % sign), *rising())
            out = run_main(d)
            self.assertNotEqual(out.returncode, 0)
            self.assertEqual(figures(out.stdout), [])


if __name__ == "__main__":
    unittest.main()
