# ============================================================================
# test_startup_post.py : tests of the start-up event judge
# ============================================================================
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "startup_post.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import startup_post  # noqa: E402

VDD = 1.8
VCM = 1.0
IDLE = 150e-6
PUMP = 148e-6


def make_run(ramp_us, high, out_late=0.0, gs_dead=False, idd_slow=0.0, idd_dead=False,
             step=50e-9):
    """Waves of a run that starts cleanly unless told otherwise.

    out_late: out reaches its level this long after up; gs_dead: gs never
    pumps; idd_slow: idd is this fraction low until 5.5 us after up;
    idd_dead: the core never draws current.
    """
    tr = ramp_us * 1e-6
    t_enter, t_leave, t_end = tr + 6e-6, tr + 12e-6, tr + 18e-6
    times, rows = [], []
    t = 0.0
    while t <= t_end + 1e-15:
        vdd = VDD * min(t / tr, 1.0)
        test = VDD if t_enter <= t < t_leave else 0.0
        if t < tr + out_late:
            out = 0.0 if high else VDD
        else:
            out = VDD if high else 0.0
        if test and not out_late:
            out = 0.7                     # undecided in test mode: not judged
        vcm = VCM * min(t / tr, 1.0)
        gs = vcm + (0.95 * VDD if test and not gs_dead and t > t_enter + 0.3e-6 else 0.0)
        idd = 0.0 if idd_dead else (PUMP if test else IDLE) * min(t / tr, 1.0)
        if t < tr + 5.5e-6 and idd_slow:
            idd *= 1 - idd_slow
        times.append(t)
        rows.append((vdd, test, out, gs, vcm, idd))
        t += step
    return times, rows


def write_run(path, times, rows, swap=False):
    with open(path, "w") as f:
        for t, r in zip(times, rows):
            cols = []
            for v in r:
                cols += [t, v]
            if swap:
                cols[4], cols[5] = cols[5], cols[4]
            f.write(" ".join("%.10e" % c for c in cols) + "\n")


def write_all(folder, bad=None):
    """The four runs; bad = {(ramp, sign): make_run options}."""
    bad = bad or {}
    for ramp, sign in startup_post.RUNS:
        opts = bad.get((ramp, sign), {})
        times, rows = make_run(int(ramp), sign == "p", **opts)
        write_run(os.path.join(folder, "startup_%s_%s" % (ramp, sign)), times, rows)


def run_main(folder):
    out = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=folder),
                         capture_output=True, text=True)
    vals = [float(l.split("=")[1]) for l in out.stdout.splitlines() if l.startswith("failures")]
    return out, vals


class JudgeTests(unittest.TestCase):

    def judge(self, high=True, **opts):
        times, rows = make_run(1, high, **opts)
        waves = dict(zip(startup_post.NAMES, zip(*rows)))
        return [(name, failed) for name, failed, _ in startup_post.judge(times, waves, high)]

    def test_clean_start(self):
        for high in (True, False):
            self.assertEqual(self.judge(high), [("up", False), ("enter", False), ("leave", False)])

    def test_events_found_at_their_times(self):
        times, rows = make_run(100, True)
        events, vdd = startup_post.find_events(times, dict(zip(startup_post.NAMES, zip(*rows))))
        self.assertAlmostEqual(vdd, VDD)
        self.assertEqual([e[0] for e in events], ["up", "enter", "leave"])
        for (name, t, _), want in zip(events, (100e-6, 106e-6, 112e-6)):
            self.assertAlmostEqual(t, want, delta=0.2e-6)

    def test_out_late_fails_up_only(self):
        # right level only 5.5 us after up: inside the judged window of up
        self.assertEqual(self.judge(out_late=5.5e-6),
                         [("up", True), ("enter", False), ("leave", False)])
        # right level 4 us after up: within the settling time
        self.assertEqual(self.judge(out_late=4e-6),
                         [("up", False), ("enter", False), ("leave", False)])

    def test_wrong_level_both_signs(self):
        # a run judged against the other sign's level fails up and leave
        times, rows = make_run(1, True)
        waves = dict(zip(startup_post.NAMES, zip(*rows)))
        got = [(n, f) for n, f, _ in startup_post.judge(times, waves, False)]
        self.assertEqual(got, [("up", True), ("enter", False), ("leave", True)])
        times, rows = make_run(1, False)
        waves = dict(zip(startup_post.NAMES, zip(*rows)))
        got = [(n, f) for n, f, _ in startup_post.judge(times, waves, True)]
        self.assertEqual(got, [("up", True), ("enter", False), ("leave", True)])

    def test_dead_pump_fails_enter(self):
        self.assertEqual(self.judge(gs_dead=True),
                         [("up", False), ("enter", True), ("leave", False)])

    def test_slow_current(self):
        # 10 % low until 5.5 us after up: fails; 3 % low: within 5 %
        self.assertEqual(self.judge(idd_slow=0.10)[0], ("up", True))
        self.assertEqual(self.judge(idd_slow=0.03)[0], ("up", False))

    def test_dead_core_fails_on_current(self):
        self.assertTrue(all(f for _, f in self.judge(idd_dead=True)))

    def test_mean_over_known(self):
        times = [0.0, 1e-6, 2e-6]
        values = [0.0, 2.0, 2.0]
        self.assertAlmostEqual(startup_post.mean_over(times, values, 0.0, 1e-6), 1.0)
        self.assertAlmostEqual(startup_post.mean_over(times, values, 0.5e-6, 1.5e-6), 1.75)
        with self.assertRaises(ValueError):
            startup_post.mean_over(times, values, 1.5e-6, 2.5e-6)


class MainTests(unittest.TestCase):

    def test_clean_runs_print_zero(self):
        with tempfile.TemporaryDirectory() as d:
            write_all(d)
            out, vals = run_main(d)
            self.assertEqual(out.returncode, 0, out.stderr)
            self.assertEqual(vals, [0])
            self.assertEqual(sum(l.startswith("dbg") for l in out.stdout.splitlines()), 12)

    def test_failures_add_over_runs(self):
        with tempfile.TemporaryDirectory() as d:
            write_all(d, {("100", "m"): {"gs_dead": True}, ("1", "p"): {"out_late": 5.5e-6}})
            out, vals = run_main(d)
            self.assertEqual(out.returncode, 0, out.stderr)
            self.assertEqual(vals, [2])

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_all(d)
            os.remove(os.path.join(d, "startup_100_m"))
            out, vals = run_main(d)
            self.assertNotEqual(out.returncode, 0)
            self.assertEqual(vals, [])

    def test_garbled_run_fails(self):
        with self.assertRaises(ValueError):
            startup_post.read_run(os.path.join(HERE, "cases", "startup_garbled.txt"))

    def test_swapped_time_column_fails(self):
        with tempfile.TemporaryDirectory() as d:
            times, rows = make_run(1, True)
            path = os.path.join(d, "r")
            write_run(path, times, rows, swap=True)
            with self.assertRaises(ValueError):
                startup_post.read_run(path)

    def test_run_without_test_edges_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_all(d)
            times, rows = make_run(1, True)
            rows = [(r[0], 0.0) + r[2:] for r in rows]
            write_run(os.path.join(d, "startup_1_p"), times, rows)
            out, vals = run_main(d)
            self.assertNotEqual(out.returncode, 0)
            self.assertEqual(vals, [])


if __name__ == "__main__":
    unittest.main()
