# ============================================================================
# test_sat.py : tests of the saturation-margin bench's reading
# ============================================================================
import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import sat  # noqa: E402


def log(rows):
    return "\n".join(["Circuit: sat", "Doing analysis at TEMP = 27"]
                     + ["sat %s %s %s %s %s" % r for r in rows]) + "\n"


class SatTests(unittest.TestCase):

    def test_values_in_order(self):
        rows = [(-40, 0.9, 64, "xpre.xm3", "0.25"), (125, 1.1, 0, "xs2.xm4a", "-0.03")]
        got = sat.parse(log(rows), 2)
        self.assertEqual(got[0], (("-40", "0.9", "64", "xpre.xm3"), 0.25))
        self.assertEqual(got[1], (("125", "1.1", "0", "xs2.xm4a"), -0.03))

    def test_worst_in_both_orders(self):
        a = (-40, 0.9, 64, "xpre.xm3", "0.31")
        b = (125, 1.1, 0, "xs2.xm4a", "0.12")
        for rows in ([a, b], [b, a]):
            got = sat.parse(log(rows), 2)
            worst = min(got, key=lambda m: m[1])
            self.assertEqual(worst[0][3], "xs2.xm4a")
            self.assertAlmostEqual(worst[1], 0.12)

    def test_missing_value_fails(self):
        with self.assertRaises(ValueError):
            sat.parse(log([(-40, 0.9, 64, "xpre.xm3", "0.25")]), 2)

    def test_garbled_line_fails(self):
        text = log([(-40, 0.9, 64, "xpre.xm3", "0.25")]) + "sat 27 0.9 64 xpre.xm5\n"
        with self.assertRaises(ValueError):
            sat.parse(text, 2)

    def test_nan_fails(self):
        with self.assertRaises(ValueError):
            sat.parse(log([(-40, 0.9, 64, "xpre.xm3", "nan")]), 1)

    def test_every_device_is_in_the_deck(self):
        text = sat.deck("header.spice", "netlist.spice")
        self.assertIn(".include netlist.spice", text)
        n = len(sat.TEMPS) * len(sat.CMS) * len(sat.LEVELS) * len(sat.devices())
        self.assertEqual(text.count("\necho sat "), n)
        self.assertIn("@m.xdut.xpre.xm3.msky130_fd_pr__pfet_01v8[vdsat]", text)

    def test_every_biased_device_of_the_core_and_stage2_is_listed(self):
        # every transistor of these cells but the MOS capacitors (gate on a
        # signal, the channel on a rail) and o1's clamps (off at the trip) is
        # meant to be saturated at the trip
        for inst, cell in (("xpre", "preamp"), ("xs2", "stage2")):
            listed = {n for n, _ in sat.DEVICES[inst]} | set(sat.OFF_AT_TRIP.get(inst, ()))
            with open(os.path.join(HERE, "..", "cells", cell + ".spice")) as f:
                for line in f:
                    w = line.split()
                    if not w or not w[0].startswith("x") or "fet_01v8" not in line:
                        continue
                    if w[0].startswith("xc"):
                        continue
                    self.assertIn(w[0], listed, "%s.%s" % (inst, w[0]))

    def test_clamps_are_not_also_listed(self):
        for inst, names in sat.OFF_AT_TRIP.items():
            listed = {n for n, _ in sat.DEVICES[inst]}
            self.assertFalse(listed & set(names))

    def test_no_environment_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        out = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "sat.py")],
                             env=env, capture_output=True, text=True)
        self.assertNotEqual(out.returncode, 0)
        self.assertNotIn("margin_v", out.stdout)


if __name__ == "__main__":
    unittest.main()
