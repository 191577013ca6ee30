# ============================================================================
# test_tailfb_post.py : tests of the Tian probe loop-gain script
# ============================================================================
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import tailfb_post  # noqa: E402
import tian  # noqa: E402


def write_runs(folder, level, freqs, gm, yi, yo, reverse=False):
    """Runs of an ideal loop: gm from v(S) into fb, admittances yi on S, yo on fb.

    Closed loop, T = gm / (yi + yo); the two injections give
    v(fb)/v(S) = -(yi + gm)/yo and i(vz) = (yo + gm)/(yi + yo + gm).
    """
    rows_v, rows_i = [], []
    for f in freqs:
        g, a, b = gm(f), yi(f), yo(f)
        vs = 1 / (1 + (a + g) / b)              # v(S) - v(fb) = 1
        vf = vs - 1
        iv = -vs * a
        rows_v.append((f, vs, vf, iv))
        v = 1 / (a + b + g)                     # iz = 1, v(S) = v(fb) = v
        rows_i.append((f, v, v, v * (b + g)))
    if reverse:
        rows_v.reverse()
        rows_i.reverse()
    for name, rows in (("tian_v%d" % level, rows_v), ("tian_i%d" % level, rows_i)):
        with open(os.path.join(folder, name), "w") as out:
            for f, x, y, z in rows:
                out.write(" ".join("%.12e" % c for c in (f, x.real, x.imag, f, y.real, y.imag,
                                                          f, z.real, z.imag)) + "\n")


FREQS = [10 ** (3 + k / 10) for k in range(61)]


class TianTests(unittest.TestCase):

    def test_flat_loop_half(self):
        # gm 1 mS against 1 kOhm || 1 kOhm: T = 0.5, -6.02 dB
        with tempfile.TemporaryDirectory() as d:
            write_runs(d, 64, FREQS, lambda f: 1e-3 + 0j, lambda f: 1e-3 + 0j, lambda f: 1e-3 + 0j)
            f, t = tian.loop_gain(*[tian.read_run(os.path.join(d, n))
                                          for n in ("tian_v64", "tian_i64")])
            self.assertAlmostEqual(tian.peak_db(t), 20 * math.log10(0.5), places=6)
            self.assertAlmostEqual(t[0].real, 0.5, places=9)

    def test_peak_at_high_frequency(self):
        # gm rising from 0.1 mS to 1 mS between 100 kHz and 1 MHz: peak T = 0.5
        def gm(f):
            return 1e-4 * (1 + 1j * f / 1e5) / (1 + 1j * f / 1e6)
        for reverse in (False, True):
            with tempfile.TemporaryDirectory() as d:
                write_runs(d, 0, FREQS, gm, lambda f: 1e-3 + 0j, lambda f: 1e-3 + 0j, reverse)
                f, t = tian.loop_gain(*[tian.read_run(os.path.join(d, n))
                                              for n in ("tian_v0", "tian_i0")])
                self.assertAlmostEqual(tian.peak_db(t), 20 * math.log10(0.5), delta=0.01)
                self.assertLess(20 * math.log10(abs(t[0])), -24)      # 1 kHz: T = 0.05

    def test_main_prints_three_levels(self):
        with tempfile.TemporaryDirectory() as d:
            for level, g in ((64, 1e-3), (127, 2e-3), (0, 0.5e-3)):
                write_runs(d, level, FREQS, lambda f, g=g: g + 0j, lambda f: 1e-3 + 0j,
                           lambda f: 1e-3 + 0j)
            out = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "tailfb_post.py")],
                                 env=dict(os.environ, SIGNOFF_DIR=d), capture_output=True, text=True)
            self.assertEqual(out.returncode, 0)
            vals = [float(l.split("=")[1]) for l in out.stdout.splitlines()
                    if l.startswith("loop_gain_db")]
            want = [20 * math.log10(g / 2e-3) for g in (1e-3, 2e-3, 0.5e-3)]
            self.assertEqual(len(vals), 3)
            for v, w in zip(vals, want):
                self.assertAlmostEqual(v, w, places=3)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            out = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "tailfb_post.py")],
                                 env=dict(os.environ, SIGNOFF_DIR=d), capture_output=True, text=True)
            self.assertNotEqual(out.returncode, 0)
            self.assertNotIn("loop_gain_db", out.stdout)

    def test_garbled_file_fails(self):
        path = os.path.join(HERE, "cases", "tian_garbled.txt")
        with self.assertRaises(ValueError):
            tian.read_run(path)

    def test_nan_or_inf_fails(self):
        for name in ("tian_nan.txt", "tian_inf.txt"):
            with self.assertRaises(ValueError):
                tian.read_run(os.path.join(HERE, "cases", name))

    def test_nan_run_fails_the_script(self):
        with tempfile.TemporaryDirectory() as d:
            for level in (64, 127, 0):
                write_runs(d, level, FREQS, lambda f: 1e-3 + 0j, lambda f: 1e-3 + 0j,
                           lambda f: 1e-3 + 0j)
            with open(os.path.join(HERE, "cases", "tian_nan.txt")) as src:
                nan_rows = src.read()
            with open(os.path.join(d, "tian_i127"), "w") as out:
                out.write(nan_rows)
            out = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "tailfb_post.py")],
                                 env=dict(os.environ, SIGNOFF_DIR=d), capture_output=True, text=True)
            self.assertNotEqual(out.returncode, 0)
            self.assertIn("not finite", out.stderr)

    def test_undefined_gain_fails(self):
        # v(S) = 0 in the voltage run: Tv has no value
        vrun = ([1e3, 1e4], [0j, 0.5 + 0j], [-0.5 + 0j, -0.5 + 0j], [0j, 0j])
        irun = ([1e3, 1e4], [0j, 0j], [0j, 0j], [0.5 + 0j, 0.5 + 0j])
        with self.assertRaises(ValueError):
            tian.loop_gain(vrun, irun)
        with self.assertRaises(ValueError):
            tian.peak_db([])


if __name__ == "__main__":
    unittest.main()
