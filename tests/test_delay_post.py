# ============================================================================
# test_delay_post.py : tests of the delay bench's delay and crossing count
# ============================================================================
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "delay_post.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import delay_post  # noqa: E402

DT = 0.5e-9
HALF = 0.9
TRIP = 1.0
# inp crosses the trip 0.909 ns into its 1 ns edges at 1 us and 3 us
T_IN_RISE = 1e-6 + 1e-9 * 0.1 / 0.11
T_IN_FALL = 3e-6 + 1e-9 * 0.1 / 0.11


def pwl(points, t):
    for (ta, va), (tb, vb) in zip(points, points[1:]):
        if ta <= t <= tb:
            return va if tb == ta else va + (vb - va) * (t - ta) / (tb - ta)
    return points[-1][1]


def inp_points(trip=TRIP):
    return [(0, trip - 0.1), (1e-6, trip - 0.1), (1.001e-6, trip + 0.01), (2e-6, trip + 0.01),
            (2.001e-6, trip + 0.1), (3e-6, trip + 0.1), (3.001e-6, trip - 0.01),
            (4e-6, trip - 0.01)]


def out_points(edges, start=0.0):
    """out from `start`, a 1 ns edge to the other rail at each time given."""
    pts = [(0, start)]
    level = start
    for t in edges:
        nxt = 1.8 - level
        pts += [(t, level), (t + 1e-9, nxt)]
        level = nxt
    pts.append((4e-6, level))
    return pts


def rise_fall(tr_ns, tf_ns):
    """Edges of out whose crossings of vdd/2 come tr, tf after the input's."""
    return [T_IN_RISE + tr_ns * 1e-9 - 0.5e-9, T_IN_FALL + tf_ns * 1e-9 - 0.5e-9]


def write_wave(path, outs, trip=TRIP):
    ins = inp_points(trip)
    with open(path, "w") as f:
        for k in range(int(round(4e-6 / DT)) + 1):
            t = k * DT
            f.write(" %.8e  %.8e  %.8e  %.8e \n" % (t, pwl(ins, t), t, pwl(outs, t)))


def write_bench(folder, waves, skip=()):
    """waves: {(level, cm): out points or None for no trip}."""
    with open(os.path.join(folder, "delay_cases.txt"), "w") as f:
        f.write("half %g\n" % HALF)
        for level, cm in delay_post.CASES:
            outs = waves[(level, cm)]
            if outs is None:
                f.write("case %d %s none\n" % (level, cm))
                continue
            name = "delay_%d_%s.txt" % (level, cm)
            f.write("case %d %s %.6g %s\n" % (level, cm, TRIP, name))
            if (level, cm) not in skip:
                write_wave(os.path.join(folder, name), outs)


def run(folder):
    out = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=folder),
                         capture_output=True, text=True)
    tpd = [float(l.split("=")[1]) for l in out.stdout.splitlines() if l.startswith("tpd_ns")]
    extra = [float(l.split("=")[1]) for l in out.stdout.splitlines()
             if l.startswith("extra_transitions")]
    return out.returncode, tpd, extra


DELAYS = [(3.0, 4.5), (5.5, 2.0), (7.0, 9.5), (2.5, 6.0), (4.0, 8.0), (6.5, 3.0)]


def clean():
    return {c: out_points(rise_fall(*d)) for c, d in zip(delay_post.CASES, DELAYS)}


class DelayTests(unittest.TestCase):

    def test_known_delays_in_order(self):
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, clean())
            rc, tpd, extra = run(d)
        self.assertEqual(rc, 0)
        want = [x for pair in DELAYS for x in pair]
        self.assertEqual(len(tpd), 12)
        for v, w in zip(tpd, want):
            self.assertAlmostEqual(v, w, delta=0.01)
        self.assertEqual(extra, [0])

    def test_no_trip_case_gives_1000(self):
        waves = clean()
        waves[(127, "1.1")] = None
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, waves)
            rc, tpd, extra = run(d)
        self.assertEqual(rc, 0)
        self.assertEqual(tpd[6:8], [1000, 1000])
        self.assertAlmostEqual(tpd[8], DELAYS[4][0], delta=0.01)

    def test_glitches_counted(self):
        waves = clean()
        tr, tf = rise_fall(*DELAYS[1])
        # out dips below vdd/2 for 2 ns while high, and pulses high before the rise
        waves[(64, "1.1")] = out_points([0.5e-6, 0.505e-6, tr, 2.5e-6, 2.502e-6, tf])
        tr, tf = rise_fall(*DELAYS[5])
        waves[(0, "1.1")] = out_points([tr, 2.5e-6, 2.502e-6, tf])
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, waves)
            rc, tpd, extra = run(d)
        self.assertEqual(rc, 0)
        self.assertEqual(extra, [6])
        self.assertAlmostEqual(tpd[2], DELAYS[1][0], delta=0.01)

    def test_swapped_edges_fail(self):
        # out starts high, falls after the rising input edge, rises after the falling one
        waves = clean()
        tr, tf = rise_fall(*DELAYS[2])
        waves[(127, "0.9")] = out_points([tr, tf], start=1.8)
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, waves)
            rc, tpd, extra = run(d)
        self.assertNotEqual(rc, 0)
        self.assertEqual(tpd, [])

    def test_missing_edge_fails(self):
        waves = clean()
        tr, tf = rise_fall(*DELAYS[3])
        waves[(127, "1.1")] = out_points([tr])
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, waves)
            rc, tpd, extra = run(d)
        self.assertNotEqual(rc, 0)
        self.assertEqual(tpd, [])

    def test_late_rise_fails(self):
        # the rise comes after the falling input edge: not a delay of this step
        waves = clean()
        waves[(0, "0.9")] = out_points([3.2e-6, 3.4e-6])
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, waves)
            rc, tpd, extra = run(d)
        self.assertNotEqual(rc, 0)

    def test_missing_wave_or_case_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, clean(), skip=[(0, "1.1")])
            rc, tpd, extra = run(d)
        self.assertNotEqual(rc, 0)
        self.assertEqual(tpd, [])
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, clean())
            path = os.path.join(d, "delay_cases.txt")
            with open(path) as f:
                lines = f.readlines()
            with open(path, "w") as f:
                f.writelines(lines[:-1])
            rc, tpd, extra = run(d)
        self.assertNotEqual(rc, 0)
        self.assertEqual(tpd, [])
        with tempfile.TemporaryDirectory() as d:
            rc, tpd, extra = run(d)
        self.assertNotEqual(rc, 0)

    def test_garbled_files_fail(self):
        for name in ("wave_garbled.txt", "wave_nan.txt"):
            with tempfile.TemporaryDirectory() as d:
                write_bench(d, clean())
                with open(os.path.join(HERE, "cases", name)) as src:
                    text = src.read()
                with open(os.path.join(d, "delay_64_0.9.txt"), "w") as f:
                    f.write(text)
                rc, tpd, extra = run(d)
            self.assertNotEqual(rc, 0, name)
            self.assertEqual(tpd, [])
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, clean())
            with open(os.path.join(HERE, "cases", "delay_cases_garbled.txt")) as src:
                text = src.read()
            with open(os.path.join(d, "delay_cases.txt"), "w") as f:
                f.write(text)
            rc, tpd, extra = run(d)
        self.assertNotEqual(rc, 0)
        self.assertEqual(tpd, [])


if __name__ == "__main__":
    unittest.main()
