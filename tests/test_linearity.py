# ============================================================================
# test_linearity.py : tests of the model sweep's linearity summary
# ============================================================================
import contextlib
import io
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import linearity  # noqa: E402

# known answer: step 0.6 mV, level 40 up by 0.25 mV, 63 and 64 down by 0.1 mV
STEP, CENTRE = 0.6, 1.7
BENDS = {40: -0.25, 63: 0.1, 64: 0.1}


def sweep(step=STEP, bends=BENDS):
    """offset = centre - step (i - 63.5) - bend(i), mV"""
    return {i: CENTRE - step * (i - 63.5) - bends.get(i, 0.0) for i in range(128)}


def text(rows):
    """rows: {T: {level: offset}} as tb/linearity.sv prints them."""
    lines = ["VCD info: none", "# sweep of the model"]
    for temp, row in rows.items():
        lines += ["offset %d %d %.9f" % (temp, i, v) for i, v in sorted(row.items())]
    return "\n".join(lines) + "\n"


def read(content):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "tt.txt")
        with open(path, "w") as f:
            f.write(content)
        return linearity.read(path)


def run_main(corners, names=None):
    """corners: {name: file text}; main's return and printed lines."""
    with tempfile.TemporaryDirectory() as folder:
        for name, content in corners.items():
            with open(os.path.join(folder, name + ".txt"), "w") as f:
                f.write(content)
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            code = linearity.main(folder, names or list(corners))
    return code, out.getvalue().splitlines()


class Read(unittest.TestCase):

    def test_known(self):
        table = read(text({-40: sweep(), 125: sweep(0.5)}))
        self.assertEqual(sorted(table), [-40, 125])
        self.assertAlmostEqual(table[-40][40], CENTRE - STEP * (40 - 63.5) + 0.25, places=8)
        self.assertAlmostEqual(table[125][127], CENTRE - 0.5 * 63.5, places=8)

    def test_garbled_fails(self):
        # an extra line, the 128 levels all there
        good = text({27: sweep()})
        for bad in ("offset 27 5", "offset 27 5 0.1 0.2", "offset 27 5 x", "offset 27 5.5 0.1"):
            with self.subTest(bad), self.assertRaises(ValueError):
                read(good + bad + "\n")

    def test_incomplete_fails(self):
        row = sweep()
        del row[77]
        with self.assertRaises(ValueError):
            read(text({27: sweep(), 125: row}))
        with self.assertRaises(ValueError):
            read("VCD info: none\n")

    def test_non_finite_fails(self):
        # a nan inside the range leaves every figure of the row finite
        with self.assertRaises(ValueError):
            read(text({27: sweep(bends={70: float("nan")})}))
        with self.assertRaises(ValueError):
            read(text({27: sweep(bends={0: float("inf")})}))


class Summarise(unittest.TestCase):

    def test_known(self):
        smin, smax, inl, up, down = linearity.summarise(sweep())
        self.assertAlmostEqual(smin, STEP - 0.25, places=9)
        self.assertAlmostEqual(smax, STEP + 0.25, places=9)
        self.assertAlmostEqual(inl, 0.25 / STEP, places=9)
        self.assertAlmostEqual(up, 63.5 * STEP + 0.1, places=9)
        self.assertAlmostEqual(down, 63.5 * STEP - 0.1, places=9)

    def test_reversal_is_a_negative_step(self):
        # level 90 up by 1.2 mV: step 89 is -0.6 mV, step 90 1.8 mV
        smin, smax, _, _, _ = linearity.summarise(sweep(bends={90: -2 * STEP}))
        self.assertAlmostEqual(smin, -STEP, places=9)
        self.assertAlmostEqual(smax, 3 * STEP, places=9)


class Main(unittest.TestCase):

    def test_good_sweep_passes(self):
        code, lines = run_main({"tt": text({-40: sweep(), 27: sweep(), 125: sweep(0.62)})})
        self.assertEqual(code, 0)
        self.assertEqual(len(lines), 5)
        self.assertFalse(any("FAIL" in l for l in lines), lines)
        self.assertEqual(lines[-1], "linearity failures = 0")

    def test_step_outside_band_fails(self):
        # one step of 1.0 mV, then 0.4 and 0.4; or one of 0.2, then 0.8 and 0.8
        for bends, smin, smax in (({40: 0.4, 41: 0.2}, "0.4000", "1.0000"),
                                  ({40: -0.4, 41: -0.2}, "0.2000", "0.8000")):
            for rows, worst in (({27: sweep(), 125: sweep(bends=bends)}, 125),
                                ({27: sweep(bends=bends), 125: sweep()}, 27)):
                code, lines = run_main({"tt": text(rows)})
                self.assertEqual(code, 0)
                bad = [l for l in lines if l.endswith("FAIL")]
                self.assertEqual(len(bad), 1, lines)
                self.assertEqual(bad[0].split()[:4], ["tt", str(worst), smin, smax])
                self.assertEqual(lines[-1], "linearity failures = 1")

    def test_step_inside_band_passes(self):
        for step, bend in ((0.32, 0.0), (0.88, 0.0), (0.6, 0.28), (0.6, -0.28)):
            code, lines = run_main({"tt": text({27: sweep(step, {40: bend})})})
            self.assertEqual(lines[-1], "linearity failures = 0", (step, bend))

    def test_failures_counted_over_corners(self):
        high = text({27: sweep(bends={40: -0.4})})
        code, lines = run_main({"ss": high, "tt": text({27: sweep()}), "ff": high})
        self.assertEqual([l.split()[0] for l in lines if l.endswith("FAIL")], ["ss", "ff"])
        self.assertEqual(lines[-1], "linearity failures = 2")

    def test_short_reach_fails(self):
        # uniform 0.31 mV steps reach 19.7 mV each way
        code, lines = run_main({"tt": text({27: sweep(0.31, {})})})
        self.assertTrue(lines[1].endswith("FAIL"), lines)
        self.assertEqual(lines[-1], "linearity failures = 1")

    def test_missing_corner_fails(self):
        with self.assertRaises(OSError):
            run_main({"tt": text({27: sweep()})}, ["tt", "ss"])


if __name__ == "__main__":
    unittest.main()
