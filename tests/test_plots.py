# ============================================================================
# test_plots.py : tests of the datasheet plots from values.csv
# ============================================================================
import os
import struct
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "plots")
SCRIPT = os.path.join(HERE, "..", "doc", "plots.py")
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import plots  # noqa: E402

PNGS = ("plot_trim.png", "plot_drift.png", "plot_delay.png", "plot_model.png")


def run(values, folder):
    return subprocess.run([sys.executable, SCRIPT, values, folder], capture_output=True, text=True)


def png_size(path):
    with open(path, "rb") as stream:
        head = stream.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n" or head[12:16] != b"IHDR":
        raise AssertionError("%s is not a PNG" % path)
    return struct.unpack(">II", head[16:24])


def good_lines():
    with open(os.path.join(CASES, "values_good.csv")) as stream:
        return stream.read().splitlines()


class Curves(unittest.TestCase):
    def test_trim_curve_known_answer(self):
        offsets = [10.0 - 0.3 * k - 0.001 * k * k for k in range(128)]
        levels, steps = plots.trim_curve(offsets)
        self.assertEqual(levels, offsets)
        self.assertEqual(len(steps), 127)
        # a higher level lowers the offset: steps are positive
        self.assertAlmostEqual(steps[0], 0.301, places=9)
        self.assertAlmostEqual(steps[126], 0.3 + 0.001 * 253, places=9)

    def test_trim_curve_wrong_count(self):
        with self.assertRaises(plots.Unfit):
            plots.trim_curve([0.4] * 127)

    def test_drift_order(self):
        lines = plots.drift_lines({"tt sample 1": [0.1]}, {"tt sample 1": [-0.7, 0.9]})
        self.assertEqual(lines["tt sample 1"], [-0.7, 0.1, 0.9])

    def test_model_cases_in_order(self):
        values = [float(k) for k in range(15)]
        cases = plots.model_cases(values)
        self.assertEqual(cases[0], [0.0, 1.0, 2.0, 3.0, 4.0])
        self.assertEqual(cases[12], [5.0, 6.0, 7.0, 8.0, 9.0])
        self.assertEqual(cases[-12], [10.0, 11.0, 12.0, 13.0, 14.0])

    def test_model_cases_wrong_count(self):
        with self.assertRaises(plots.Unfit):
            plots.model_cases([0.1] * 9)

    def test_delay_rise_then_fall(self):
        values = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0]
        rise, fall = plots.delay_curves(values)
        self.assertEqual(rise, [1.0, 3.0, 5.0, 7.0, 9.0])
        self.assertEqual(fall, [2.0, 4.0, 6.0, 8.0, 10.0])

    def test_source_name(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = os.path.join(folder, "docslice", "spec")
            os.makedirs(spec)
            values = os.path.join(spec, "values.csv")
            self.assertEqual(plots.source_name(values), values)
            open(os.path.join(folder, "docslice", ".signoff"), "w").close()
            self.assertEqual(plots.source_name(values), "run docslice")


class Script(unittest.TestCase):
    def test_good_file_makes_four_plots(self):
        with tempfile.TemporaryDirectory() as folder:
            done = run(os.path.join(CASES, "values_good.csv"), folder)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(done.stderr, "")
            self.assertEqual(sorted(os.listdir(folder)), sorted(PNGS))
            for name in PNGS:
                self.assertEqual(png_size(os.path.join(folder, name)), (640, 400), name)

    def fails(self, values, words):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "out")
            done = run(values, out)
            self.assertEqual(done.returncode, 1, done.stderr)
            self.assertEqual(len(done.stderr.strip().splitlines()), 1, done.stderr)
            self.assertTrue(done.stderr.startswith("plots.py: "), done.stderr)
            self.assertIn(words, done.stderr)
            self.assertFalse(os.path.exists(out) and os.listdir(out))

    def fails_edited(self, edit, words):
        with tempfile.TemporaryDirectory() as folder:
            values = os.path.join(folder, "values.csv")
            with open(values, "w") as stream:
                stream.write("\n".join(edit(good_lines())) + "\n")
            self.fails(values, words)

    def test_missing_file(self):
        self.fails(os.path.join(CASES, "no_such_values.csv"), "no file")

    def test_missing_row(self):
        self.fails(os.path.join(CASES, "values_missing_row.csv"), "no row model_agreement_all")

    def test_wrong_count(self):
        self.fails(os.path.join(CASES, "values_wrong_count.csv"), "drift at ss sample 4 holds 3 values, expected 2")

    def test_garbled_value(self):
        self.fails(os.path.join(CASES, "values_garbled.csv"), "0.35x61")

    def test_short_row(self):
        # one value fewer, as when values.csv keeps one copy of a repeat
        def drop(lines):
            index = [i for i, line in enumerate(lines) if line.startswith("trim_transfer,tt,")][5]
            return lines[:index] + lines[index + 1:]
        self.fails_edited(drop, "trim_transfer at tt holds 127 values, expected 128")

    def test_missing_sample(self):
        self.fails_edited(lambda lines: [line for line in lines if not line.startswith("offset_room,ff sample 10,")],
                          "offset_room has no values at ff sample 10")

    def test_wrong_unit(self):
        self.fails_edited(lambda lines: [line.replace(",ns,", ",us,") for line in lines], "row delay_overdrive in us, expected ns")

    def test_short_line(self):
        self.fails_edited(lambda lines: lines + ["drift,tt sample 1,0.5"], "3 fields, expected 5")

    def test_nan_value(self):
        def spoil(lines):
            index = [i for i, line in enumerate(lines) if line.startswith("model_agreement_all,ss sample 2,")][1]
            return lines[:index] + ["model_agreement_all,ss sample 2,nan,mV,configured"] + lines[index + 1:]
        self.fails_edited(spoil, "is not finite")

    def test_delay_missing_corner(self):
        self.fails_edited(lambda lines: [line for line in lines if not line.startswith("delay_overdrive,ff,")],
                          "delay_overdrive has no values at ff")

    def test_delay_per_sample_is_unexpected(self):
        # the delay curve comes from the nominal run; a sample's copy is not read
        self.fails_edited(lambda lines: lines + ["delay_overdrive,ff sample 3,9.9999,ns,configured"],
                          "row delay_overdrive has values at unexpected ff sample 3")

if __name__ == "__main__":
    unittest.main()
