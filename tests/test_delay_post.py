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

DT = 0.02e-9
T_END = 40e-9
HALF = 0.9
TRIP = 1.0
# inp crosses the trip 0.909 ns into its 1 ns edge at 1 ns
T_IN = 1e-9 + 1e-9 * 0.1 / 0.11


def pwl(points, t):
    for (ta, va), (tb, vb) in zip(points, points[1:]):
        if ta <= t <= tb:
            return va if tb == ta else va + (vb - va) * (t - ta) / (tb - ta)
    return points[-1][1]


def inp_points(rising, trip=TRIP):
    a, b = (trip - 0.1, trip + 0.01) if rising else (trip + 0.1, trip - 0.01)
    return [(0, a), (1e-9, a), (2e-9, b), (T_END, b)]


def out_points(edges, start):
    """out from `start`, a 0.2 ns edge to the other rail at each time given."""
    pts = [(0, start)]
    level = start
    for t in edges:
        nxt = 1.8 - level
        pts += [(t, level), (t + 0.2e-9, nxt)]
        level = nxt
    pts.append((T_END, level))
    return pts


def edge(tpd_ns):
    """Start of an out edge whose crossing of vdd/2 comes tpd after the input's."""
    return T_IN + tpd_ns * 1e-9 - 0.1e-9


def write_wave(path, rising, outs, dt=DT):
    ins = inp_points(rising)
    with open(path, "w") as f:
        for k in range(int(round(T_END / dt)) + 1):
            t = k * dt
            f.write(" %.8e  %.8e  %.8e  %.8e \n" % (t, pwl(ins, t), t, pwl(outs, t)))


def write_bench(folder, waves, skip=(), dt=DT):
    """waves: {(level, cm): (rise out points, fall out points) or None for no trip}."""
    with open(os.path.join(folder, "delay_cases.txt"), "w") as f:
        f.write("half %g\n" % HALF)
        for level, cm in delay_post.CASES:
            pair = waves[(level, cm)]
            if pair is None:
                f.write("case %d %s none\n" % (level, cm))
                continue
            names = ["delay_%d_%s_%s.txt" % (level, cm, e) for e in ("rise", "fall")]
            f.write("case %d %s %.6g %s %s\n" % (level, cm, TRIP, names[0], names[1]))
            for name, rising, outs in zip(names, (True, False), pair):
                if (level, cm, rising) not in skip:
                    write_wave(os.path.join(folder, name), rising, outs, dt)


def run(folder):
    out = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=folder),
                         capture_output=True, text=True)
    tpd = [float(l.split("=")[1]) for l in out.stdout.splitlines() if l.startswith("tpd_ns")]
    extra = [float(l.split("=")[1]) for l in out.stdout.splitlines()
             if l.startswith("extra_transitions")]
    return out.returncode, tpd, extra


DELAYS = [(3.0, 4.5), (5.5, 2.0), (7.0, 9.5), (2.5, 6.0), (4.0, 8.0), (6.5, 3.0)]


def clean():
    return {c: (out_points([edge(r)], 0.0), out_points([edge(f)], 1.8))
            for c, (r, f) in zip(delay_post.CASES, DELAYS)}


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
        # out pulses high for 2 ns after its fall, and rises, dips and rises again
        r, f = DELAYS[1]
        waves[(64, "1.1")] = (out_points([edge(r), edge(r) + 3e-9, edge(r) + 5e-9], 0.0),
                              out_points([edge(f), edge(f) + 10e-9, edge(f) + 12e-9], 1.8))
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, waves)
            rc, tpd, extra = run(d)
        self.assertEqual(rc, 0)
        self.assertEqual(extra, [4])
        self.assertAlmostEqual(tpd[2], r, delta=0.01)
        self.assertAlmostEqual(tpd[3], f, delta=0.01)

    def test_swapped_edges_fail(self):
        # out starts high in the rise transient and falls after the input edge
        waves = clean()
        r, f = DELAYS[2]
        waves[(127, "0.9")] = (out_points([edge(r)], 1.8), out_points([edge(f)], 0.0))
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, waves)
            rc, tpd, extra = run(d)
        self.assertNotEqual(rc, 0)
        self.assertEqual(tpd, [])

    def test_wrong_way_first_fails(self):
        # out starts high in the rise transient, falls, then rises
        waves = clean()
        r, f = DELAYS[2]
        waves[(127, "0.9")] = (out_points([edge(1.0), edge(r)], 1.8),
                               waves[(127, "0.9")][1])
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, waves)
            rc, tpd, extra = run(d)
        self.assertNotEqual(rc, 0)

    def test_missing_edge_fails(self):
        waves = clean()
        waves[(127, "1.1")] = (waves[(127, "1.1")][0], out_points([], 1.8))
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, waves)
            rc, tpd, extra = run(d)
        self.assertNotEqual(rc, 0)
        self.assertEqual(tpd, [])

    def test_early_edge_fails(self):
        # out rises before inp crosses the trip: not a delay of this step
        waves = clean()
        waves[(0, "0.9")] = (out_points([0.5e-9], 0.0), waves[(0, "0.9")][1])
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, waves)
            rc, tpd, extra = run(d)
        self.assertNotEqual(rc, 0)

    def test_coarse_samples_fail(self):
        # samples 4 ns apart, as with the old 5 ns step: the edge can't be placed
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, clean(), dt=4e-9)
            rc, tpd, extra = run(d)
        self.assertNotEqual(rc, 0)
        self.assertEqual(tpd, [])

    def test_missing_wave_or_case_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_bench(d, clean(), skip=[(0, "1.1", False)])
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
                with open(os.path.join(d, "delay_64_0.9_rise.txt"), "w") as f:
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
