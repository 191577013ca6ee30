# ============================================================================
# test_dacsettle_post.py : tests of the DAC band time script
# ============================================================================
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "dacsettle_post.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import dacsettle_post  # noqa: E402

DELTA = 1e-3                       # DAC step: band of 0.25 mV
FINALS = (0.144, -0.144, 0.001)    # d after the steps at 3, 6, 9 us
TAUS = (100e-9, 50e-9, 20e-9)


def wave(extra=lambda t: 0.0, dt=1e-9, finals=FINALS, taus=TAUS):
    """Exponential settling to each final value after each step."""
    rows = []
    for k in range(int(round(12e-6 / dt)) + 1):
        t = k * dt
        d, start = 0.0, 0.0
        for t0, fin, tau in zip(dacsettle_post.STEPS, finals, taus):
            if t >= t0:
                d = fin + (start - fin) * math.exp(-(t - t0) / tau)
            start = fin
        rows.append((t, d + extra(t), DELTA))
    return rows


def band_times(finals=FINALS, taus=TAUS):
    """Closed form: tau ln(|jump| / tol)."""
    prev = [0.0] + list(finals[:-1])
    return [tau * math.log(abs(f - p) / (DELTA / 4)) for f, p, tau in zip(finals, prev, taus)]


def run(rows=None, text=None):
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, dacsettle_post.NAME)
        if rows is not None:
            with open(path, "w") as f:
                for t, x, y in rows:
                    f.write(" %.8e  %.8e  %.8e  %.8e \n" % (t, x, t, y))
        elif text is not None:
            with open(path, "w") as f:
                f.write(text)
        out = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=d),
                             capture_output=True, text=True)
    vals = [float(l.split("=")[1]) for l in out.stdout.splitlines() if l.startswith("settle_ns")]
    return out.returncode, vals


class SettleTests(unittest.TestCase):

    def test_exponential_known_band_time(self):
        rc, vals = run(wave())
        self.assertEqual(rc, 0)
        want = [x * 1e9 for x in band_times()]       # 635.6, 352.4, 127.3 ns
        self.assertEqual(len(vals), 3)
        for v, w in zip(vals, want):
            self.assertAlmostEqual(v, w, delta=0.5)

    def test_late_excursion_moves_the_answer(self):
        # 20 ns at three bands' height, 1.5 us after the first edge
        def bump(t):
            return 0.75e-3 if 4.5e-6 <= t < 4.52e-6 else 0.0
        rc, vals = run(wave(bump))
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(vals[0], 1520, delta=1.5)
        self.assertAlmostEqual(vals[1], band_times()[1] * 1e9, delta=0.5)

    def test_excursion_inside_the_band_does_not(self):
        def bump(t):
            return 0.2e-3 if 4.5e-6 <= t < 4.52e-6 else 0.0
        rc, vals = run(wave(bump))
        self.assertAlmostEqual(vals[0], band_times()[0] * 1e9, delta=0.5)

    def test_uneven_steps(self):
        # the solver's steps are uneven: every third sample dropped
        rows = [r for k, r in enumerate(wave()) if k % 3 != 1]
        rc, vals = run(rows)
        for v, w in zip(vals, band_times()):
            self.assertAlmostEqual(v, w * 1e9, delta=1.0)

    def test_no_step_fails(self):
        rc, vals = run(wave(finals=(0.144, 0.144, 0.001)))
        self.assertNotEqual(rc, 0)

    def test_no_settling_fails(self):
        def ring(t):
            return 1e-3 * math.sin(2 * math.pi * 5e6 * t) if t >= 9e-6 else 0.0
        rc, vals = run(wave(ring))
        self.assertNotEqual(rc, 0)

    def test_short_record_fails(self):
        rc, vals = run([r for r in wave() if r[0] < 11e-6])
        self.assertNotEqual(rc, 0)
        self.assertEqual(vals, [])

    def test_missing_file_fails(self):
        rc, vals = run()
        self.assertNotEqual(rc, 0)
        self.assertEqual(vals, [])

    def test_garbled_file_fails(self):
        for name in ("wave_garbled.txt", "wave_nan.txt"):
            with open(os.path.join(HERE, "cases", name)) as f:
                rc, vals = run(text=f.read())
            self.assertNotEqual(rc, 0, name)
            self.assertEqual(vals, [])


if __name__ == "__main__":
    unittest.main()
