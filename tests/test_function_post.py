# ============================================================================
# test_function_post.py : tests of the function bench's optimum picker
# ============================================================================
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "function_post.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import function_post  # noqa: E402


def record(c, offs, wrong=0, clipped=0, levels=None):
    levels = levels or [min(max(c - 1 + k, 0), 127) for k in range(3)]
    lines = ["sar_level %d" % c, "wrong_decisions %d" % wrong, "clipped_windows %d" % clipped]
    lines += ["window %d %d %s" % (k, levels[k], offs[k]) for k in range(3)]
    return "\n".join(lines) + "\n"


def run(text):
    with tempfile.TemporaryDirectory() as d:
        if text is not None:
            with open(os.path.join(d, function_post.NAME), "w") as f:
                f.write(text)
        out = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=d),
                             capture_output=True, text=True)
    figs = {}
    for line in out.stdout.splitlines():
        if " = " in line and not line.startswith("dbg"):
            name, value = line.split(" = ")
            figs.setdefault(name, []).append(float(value))
    return out.returncode, figs, out


class OptimumTests(unittest.TestCase):

    def test_known_answer_at_sar_level(self):
        # offset falls 0.4 mV a level; 0.1 mV left at c: c is the optimum
        rc, figs, _ = run(record(40, ["0.5", "0.1", "-0.3"], wrong=1))
        self.assertEqual(rc, 0)
        self.assertEqual(figs, {"code_error_lsb": [0], "offset_trimmed_mv": [0.1],
                                "wrong_decisions": [1]})

    def test_neighbour_both_orders(self):
        # least magnitude above c, then the mirror case below c
        self.assertEqual(function_post.optimum(40, 0.6, 0.2, -0.1), (41, None))
        self.assertEqual(function_post.optimum(40, 0.1, -0.2, -0.6), (39, None))
        rc, figs, _ = run(record(40, ["0.6", "0.2", "-0.1"]))
        self.assertEqual(figs["code_error_lsb"], [1])
        self.assertEqual(figs["offset_trimmed_mv"], [0.2])

    def test_extrapolated_beyond_the_windows(self):
        # all positive, 0.4 mV a level: 1.25 mV left at c + 1 is 3 more levels
        self.assertEqual(function_post.optimum(40, 2.05, 1.65, 1.25), (44, None))
        # all negative below: -1.25 mV at c - 1 is 3 levels further down
        self.assertEqual(function_post.optimum(40, -1.25, -1.65, -2.05), (36, None))
        rc, figs, _ = run(record(40, ["2.05", "1.65", "1.25"]))
        self.assertEqual(figs["code_error_lsb"], [4])

    def test_reversed_step_is_not_extrapolated(self):
        # offset rises from c to c + 1: pick the measured level, say so
        best, note = function_post.optimum(40, 0.9, 0.5, 0.6)
        self.assertEqual(best, 40)
        best, note = function_post.optimum(40, 0.7, -0.9, -0.5)
        self.assertEqual(best, 41)
        self.assertIn("reversed above", note)
        best, note = function_post.optimum(40, 0.3, 0.5, 0.9)
        self.assertEqual(best, 39)
        self.assertIn("reversed below", note)
        rc, figs, out = run(record(40, ["0.7", "-0.9", "-0.5"]))
        self.assertEqual(figs["code_error_lsb"], [1])
        self.assertIn("dbg trim step reversed above", out.stdout)

    def test_clamped_at_the_ends(self):
        self.assertEqual(function_post.optimum(127, 2.0, 1.6, 1.6)[0], 127)
        self.assertEqual(function_post.optimum(0, -1.6, -1.6, -2.0)[0], 0)
        rc, figs, _ = run(record(0, ["-1.6", "-1.6", "-2.0"]))
        self.assertEqual(rc, 0)
        self.assertEqual(figs["code_error_lsb"], [0])

    def test_clipped_window_gives_127(self):
        rc, figs, _ = run(record(40, ["0.5", "0.1", "-0.3"], wrong=2, clipped=1))
        self.assertEqual(figs["code_error_lsb"], [127])
        self.assertEqual(figs["wrong_decisions"], [2])

    def test_missing_window_fails(self):
        text = "".join(l + "\n" for l in record(40, ["0.5", "0.1", "-0.3"]).splitlines()
                       if not l.startswith("window 2"))
        rc, figs, _ = run(text)
        self.assertNotEqual(rc, 0)
        self.assertEqual(figs, {})

    def test_missing_file_fails(self):
        rc, figs, _ = run(None)
        self.assertNotEqual(rc, 0)
        self.assertEqual(figs, {})

    def test_garbled_file_fails(self):
        with open(os.path.join(HERE, "cases", "function_garbled.txt")) as f:
            text = f.read()
        rc, figs, _ = run(text)
        self.assertNotEqual(rc, 0)
        self.assertEqual(figs, {})

    def test_nan_or_wrong_level_fails(self):
        for text in (record(40, ["0.5", "nan", "-0.3"]),
                     record(40, ["0.5", "0.1", "-0.3"], levels=[39, 40, 42]),
                     record(40, ["0.5", "0.1", "-0.3"]) + "window 1 40 0.2\n"):
            rc, figs, _ = run(text)
            self.assertNotEqual(rc, 0)
            self.assertEqual(figs, {})


if __name__ == "__main__":
    unittest.main()
