# ============================================================================
# test_model_fit.py : tests of the model's parameter fit
# ============================================================================
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "model")
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import fit  # noqa: E402

# known answer
S27, A1, A2, A3, A4 = 0.4, -2e-4, 3e-6, -4e-8, 2e-10
CENTRES = {-40: 0.42, 0: 0.1, 27: -0.13, 85: -0.5, 125: -0.87}
RISE_T0, RISE_Q, FALL_T0, FALL_Q = 4.0, 2.5, 5.0, 1.2
SETTLE_NS = 400.0


def step(temp):
    x = temp - 27
    return S27 * (1 + A1 * x + A2 * x ** 2 + A3 * x ** 3 + A4 * x ** 4)


def bend(u):
    return 2e-5 * u * u - 3e-9 * u ** 4 + 0.004 * math.cos(u / 9)


def deviation(i):
    """Even about the centre and zero at 63 and 64, so the step and the
    centre see none of it."""
    return bend(i - fit.CENTRE) - bend(0.5)


def offset(i, temp):
    return CENTRES[temp] - step(temp) * (i - fit.CENTRE) - deviation(i)


def transfer():
    out = {27: {i: offset(i, 27) for i in range(fit.LEVELS)}}
    for temp in (-40, 0, 85, 125):
        out[temp] = {i: offset(i, temp) for i in fit.SPARSE_LEVELS}
    return out


def delays(vods=(2, 5, 10, 20, 50)):
    return {v: (RISE_T0 + RISE_Q / v, FALL_T0 + FALL_Q / v) for v in vods}


def known_table():
    return fit.fit_table("tt", transfer(), delays(), SETTLE_NS)


# DAC table: G1 - G2 (mV) against the level, and a cubic to the offset
def dac_values():
    return [110 * math.tanh((i - fit.CENTRE) / 70) + 0.3 * math.sin(i) for i in range(fit.LEVELS)]


def cubic(g):
    return 0.2 - 0.2 * g + 1e-4 * g * g - 2e-6 * g ** 3


class Fit(unittest.TestCase):

    def assertClose(self, got, want, rel=1e-7, label=""):
        self.assertLessEqual(abs(got - want), rel * abs(want), "%s: %r, %r expected" % (label, got, want))

    def test_step_and_temperature_coefficients(self):
        table = known_table()
        self.assertClose(table["step_mv"], S27, label="step")
        self.assertClose(table["step_tc1"], A1, rel=1e-6, label="tc1")
        self.assertClose(table["step_tc2"], A2, rel=1e-6, label="tc2")
        self.assertClose(table["step_tc3"], A3, rel=1e-6, label="tc3")
        self.assertClose(table["step_tc4"], A4, rel=1e-6, label="tc4")

    def test_centres(self):
        table = known_table()
        for key, temp in (("nominal_cold_mv", -40), ("nominal_room_mv", 27), ("nominal_hot_mv", 125)):
            self.assertClose(table[key], CENTRES[temp], label=key)

    def test_deviation(self):
        table = known_table()
        self.assertEqual(len(table["deviation"]), fit.LEVELS)
        for i in range(fit.LEVELS):
            self.assertAlmostEqual(table["deviation"][i], deviation(i), delta=1e-9, msg=i)
        # the deviation is a real shape, not zero
        self.assertGreater(max(abs(deviation(i)) for i in range(fit.LEVELS)), 0.01)

    def test_delays_each_edge(self):
        table = known_table()
        self.assertClose(table["rise_t0_ns"], RISE_T0, label="rise t0")
        self.assertClose(table["rise_q_nsmv"], RISE_Q, label="rise q")
        self.assertClose(table["fall_t0_ns"], FALL_T0, label="fall t0")
        self.assertClose(table["fall_q_nsmv"], FALL_Q, label="fall q")
        self.assertEqual(table["dac_settle_ns"], SETTLE_NS)
        self.assertEqual(table["corner"], "tt")

    def test_model_equations_give_back_the_table(self):
        table = known_table()
        for temp in fit.STEP_TEMPS + (-20, 50, 110):
            self.assertAlmostEqual(fit.step_at(table, temp), step(temp), delta=1e-12)
        for i, value in transfer()[27].items():
            self.assertAlmostEqual(fit.nominal_offset_mv(table, i, 27), value, delta=1e-9)

    def test_sample_offset_known(self):
        table = known_table()
        untrimmed = {-40: 2.0, 27: 1.0, 125: 0.5}

        def trim(level, temp):
            return step(temp) * (level - fit.CENTRE) + step(temp) / S27 * deviation(level)
        neg, pos, cold, hot = (0.9, 0.95, 1.05, 1.1), (1.2, 1.25, 1.15, 1.3), (0.98, 1.03), (1.01, 0.97)
        sample = {"scales": (neg, pos), "cold": cold, "hot": hot}
        # by hand: the segments from the centre to the level, each its own scale
        hand = {
            63: lambda T: neg[0] * trim(63, T),
            48: lambda T: neg[0] * trim(48, T),
            40: lambda T: neg[0] * trim(48, T) + neg[1] * (trim(40, T) - trim(48, T)),
            20: lambda T: (neg[0] * trim(48, T) + neg[1] * (trim(32, T) - trim(48, T))
                           + neg[2] * (trim(20, T) - trim(32, T))),
            5: lambda T: (neg[0] * trim(48, T) + neg[1] * (trim(32, T) - trim(48, T))
                          + neg[2] * (trim(16, T) - trim(32, T)) + neg[3] * (trim(5, T) - trim(16, T))),
            0: lambda T: (neg[0] * trim(48, T) + neg[1] * (trim(32, T) - trim(48, T))
                          + neg[2] * (trim(16, T) - trim(32, T)) + neg[3] * (trim(0, T) - trim(16, T))),
            64: lambda T: pos[0] * trim(64, T),
            79: lambda T: pos[0] * trim(79, T),
            90: lambda T: pos[0] * trim(79, T) + pos[1] * (trim(90, T) - trim(79, T)),
            111: lambda T: (pos[0] * trim(79, T) + pos[1] * (trim(95, T) - trim(79, T))
                            + pos[2] * (trim(111, T) - trim(95, T))),
            127: lambda T: (pos[0] * trim(79, T) + pos[1] * (trim(95, T) - trim(79, T))
                            + pos[2] * (trim(111, T) - trim(95, T)) + pos[3] * (trim(127, T) - trim(111, T))),
        }
        for level, by_hand in hand.items():
            side = 0 if level < 64 else 1
            for temp in (-40, 0, 27, 85, 125):
                u = fit.parabola(2.0, 1.0, 0.5, temp)
                ratio = fit.parabola(cold[side], 1.0, hot[side], temp)
                self.assertAlmostEqual(fit.offset_mv(table, level, temp, untrimmed, sample),
                                       u - ratio * by_hand(temp), delta=1e-9, msg=(level, temp))
                # one scale on every segment, no temperature ratio
                uniform = {"scales": ((neg[0],) * 4, (pos[0],) * 4)}
                self.assertAlmostEqual(fit.offset_mv(table, level, temp, untrimmed, uniform),
                                       u - (neg, pos)[side][0] * trim(level, temp), delta=1e-9)
        # the temperature ratios hold at -40 and 125 C, 1 at 27 C
        plain = {"scales": (neg, pos)}
        for level, side in ((20, 0), (100, 1)):
            for temp, want in ((-40, cold[side]), (27, 1.0), (125, hot[side])):
                self.assertAlmostEqual(fit.sample_trim_mv(table, level, temp, sample)
                                       / fit.sample_trim_mv(table, level, temp, plain), want, places=12)
        # the parabola through the three untrimmed offsets
        self.assertAlmostEqual(fit.parabola(2.0, 1.0, 0.5, 27), 1.0, places=12)
        self.assertAlmostEqual(fit.parabola(-0.67, 0.0, 0.98, 85), 0.58, places=12)
        self.assertAlmostEqual(fit.parabola(-0.67, 0.0, 0.98, 0), -0.27, places=12)
        # the nominal circuit is a sample with the table's own offsets and step
        nominal = {-40: table["nominal_cold_mv"], 27: table["nominal_room_mv"],
                   125: table["nominal_hot_mv"]}
        for level in (0, 40, 63, 64, 127):
            self.assertAlmostEqual(fit.offset_mv(table, level, 85, nominal),
                                   fit.nominal_offset_mv(table, level, 85), places=12)

    def test_fewer_than_three_overdrives_fails(self):
        with self.assertRaises(ValueError):
            fit.fit_table("tt", transfer(), delays((2, 50)), SETTLE_NS)

    def test_non_positive_step_fails(self):
        # offsets that rise with the level
        rising = {t: {i: -v for i, v in row.items()} for t, row in transfer().items()}
        with self.assertRaises(ValueError):
            fit.fit_table("tt", rising, delays(), SETTLE_NS)
        # flat
        flat = {t: {i: 0.0 for i in row} for t, row in transfer().items()}
        with self.assertRaises(ValueError):
            fit.fit_table("tt", flat, delays(), SETTLE_NS)


class TransferFromDac(unittest.TestCase):

    def test_cubic_reproduced_at_every_level(self):
        dac = dac_values()
        sparse = {i: cubic(dac[i]) for i in fit.SPARSE_LEVELS}
        curve, miss = fit.transfer_from_dac(dac, sparse)
        self.assertEqual(len(curve), fit.LEVELS)
        for i in range(fit.LEVELS):
            self.assertAlmostEqual(curve[i], cubic(dac[i]), delta=1e-9, msg=i)
        self.assertLess(miss, 1e-9)

    def test_not_a_cubic_gives_a_large_miss(self):
        dac = dac_values()
        sparse = {i: cubic(dac[i]) + 0.05 * math.sin(dac[i] / 10) for i in fit.SPARSE_LEVELS}
        _, miss = fit.transfer_from_dac(dac, sparse)
        self.assertGreater(miss, fit.TOLERANCE["conversion_mv"])
        self.assertLess(miss, 0.1)

    def test_short_dac_table_fails(self):
        dac = dac_values()
        sparse = {i: cubic(dac[i]) for i in fit.SPARSE_LEVELS}
        with self.assertRaises(ValueError):
            fit.transfer_from_dac(dac[:-1], sparse)

    def test_missing_sparse_level_fails(self):
        dac = dac_values()
        sparse = {i: cubic(dac[i]) for i in fit.SPARSE_LEVELS if i != 91}
        with self.assertRaises(ValueError):
            fit.transfer_from_dac(dac, sparse)


class Tables(unittest.TestCase):

    def sparse(self):
        return {t: {i: offset(i, t) for i in fit.SPARSE_LEVELS} for t in fit.STEP_TEMPS}

    def test_known(self):
        row27 = [offset(i, 27) for i in range(fit.LEVELS)]
        out = fit.tables(row27, self.sparse())
        self.assertEqual(out[27], dict(enumerate(row27)))
        self.assertEqual(out[-40], self.sparse()[-40])
        self.assertEqual(out[125], self.sparse()[125])

    def test_missing_sparse_level_fails(self):
        row27 = [offset(i, 27) for i in range(fit.LEVELS)]
        for temp in (-40, 0, 85, 125):
            sparse = self.sparse()
            del sparse[temp][9]
            with self.subTest(temp=temp), self.assertRaises(ValueError):
                fit.tables(row27, sparse)
            del sparse[temp]
            with self.subTest(temp=temp), self.assertRaises(ValueError):
                fit.tables(row27, sparse)

    def test_short_transfer_fails(self):
        with self.assertRaises(ValueError):
            fit.tables([0.0] * 127, self.sparse())


class TableFile(unittest.TestCase):

    def test_round_trip(self):
        table = known_table()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "tt.txt")
            fit.write_table(path, table)
            back = fit.read_table(path)
        self.assertEqual(back["corner"], "tt")
        for key in fit.KEYS:
            self.assertLessEqual(abs(back[key] - table[key]), 1e-6 * abs(table[key]), key)
        for i in range(fit.LEVELS):
            self.assertAlmostEqual(back["deviation"][i], table["deviation"][i], delta=1e-7, msg=i)
        self.assertEqual(fit.compare(table, back), [])

    def test_good_case_reads(self):
        table = fit.read_table(os.path.join(CASES, "params_good.txt"))
        self.assertEqual(table["corner"], "tt")
        self.assertEqual(table["step_mv"], 0.4)
        self.assertEqual(table["fall_t0_ns"], 5.0)
        self.assertEqual(table["deviation"][77], -0.003)

    def test_bad_cases_fail(self):
        # each differs from params_good.txt in one line
        for name, reason in (("params_garbled.txt", ":14: unparsed line"),
                             ("params_unknown_key.txt", ":5: unknown key step_tc5"),
                             ("params_missing_key.txt", r"values missing \(nominal_hot_mv\)"),
                             ("params_missing_deviation.txt", r"values missing \(deviation\)"),
                             ("params_nan.txt", ":3: value not finite"),
                             ("params_inf.txt", ":21: value not finite")):
            with self.subTest(name), self.assertRaisesRegex(ValueError, reason):
                fit.read_table(os.path.join(CASES, name))

    def test_repeated_key_fails(self):
        # a second step_mv (0.8) after the first (0.4)
        with self.assertRaises(ValueError):
            fit.read_table(os.path.join(CASES, "params_repeated_key.txt"))

    def test_negative_deviation_index_fails(self):
        # deviation_-1 in place of deviation_127
        with self.assertRaises(ValueError):
            fit.read_table(os.path.join(CASES, "params_deviation_negative.txt"))


class Compare(unittest.TestCase):

    def moved(self, edit):
        committed = known_table()
        refit = known_table()
        refit["deviation"] = list(refit["deviation"])
        edit(refit)
        return fit.compare(committed, refit)

    def test_same_table_passes(self):
        self.assertEqual(fit.compare(known_table(), known_table()), [])

    def test_step(self):
        for sign in (1, -1):
            def edit(t):
                t["step_mv"] *= 1 + sign * 0.02
            moved = self.moved(edit)
            self.assertEqual(len(moved), 5, moved)
            self.assertTrue(all(m.startswith("step at") for m in moved), moved)

            def small(t):
                t["step_mv"] *= 1 + sign * 0.005
            self.assertEqual(self.moved(small), [])

            # tc2 alone moves the far temperatures: 4e-6 (T - 27)^2 is 1.3 %
            # at 85 C and 0.3 % at 0 C
            def ends(t):
                t["step_tc2"] += sign * 4e-6
            moved = self.moved(ends)
            self.assertEqual(sorted(m.split(" ")[2] for m in moved), ["-40", "125", "85"], moved)

            # tc4 alone: 2e-9 (T - 27)^4 is 18 % at 125 C, 3.6 % at 85 C, 0.1 % at 0 C
            def quartic(t):
                t["step_tc4"] += sign * 2e-9
            moved = self.moved(quartic)
            self.assertEqual(sorted(m.split(" ")[2] for m in moved), ["-40", "125", "85"], moved)

    def test_offset(self):
        for key in ("nominal_cold_mv", "nominal_room_mv", "nominal_hot_mv"):
            for sign in (1, -1):
                def edit(t):
                    t[key] += sign * 0.1
                moved = self.moved(edit)
                self.assertEqual(len(moved), 1, moved)
                self.assertTrue(moved[0].startswith(key), moved)

                def small(t):
                    t[key] += sign * 0.03
                self.assertEqual(self.moved(small), [])

    def test_deviation_names_the_worst_level(self):
        for sign in (1, -1):
            for big, other in ((100, 10), (10, 100)):
                def edit(t):
                    t["deviation"][big] += sign * 0.2
                    t["deviation"][other] -= sign * 0.08
                moved = self.moved(edit)
                self.assertEqual(len(moved), 1, moved)
                self.assertTrue(moved[0].startswith("deviation at level %d " % big), moved)

            def small(t):
                t["deviation"][40] += sign * 0.03
            self.assertEqual(self.moved(small), [])

    def test_delay_each_edge(self):
        for edge in ("rise", "fall"):
            for sign in (1, -1):
                # q: the delay at 2 mV moves 14 %, at 50 mV under 2 %
                def slope(t):
                    t[edge + "_q_nsmv"] += sign * 0.28 * fit.delay_ns(t, 2.0, edge)
                moved = self.moved(slope)
                self.assertEqual(len(moved), 1, moved)
                self.assertTrue(moved[0].startswith(edge + " delay at 2 mV"), moved)

                # t0: the delay at 50 mV moves 11 %, at 2 mV under 10 %
                def base(t):
                    t[edge + "_t0_ns"] += sign * 0.11 * fit.delay_ns(t, 50.0, edge)
                moved = self.moved(base)
                self.assertEqual(len(moved), 1, moved)
                self.assertTrue(moved[0].startswith(edge + " delay at 50 mV"), moved)

                def small(t):
                    t[edge + "_t0_ns"] += sign * 0.05 * fit.delay_ns(t, 50.0, edge)
                self.assertEqual(self.moved(small), [])

    def test_dac_settling(self):
        for sign in (1, -1):
            def edit(t):
                t["dac_settle_ns"] *= 1 + sign * 0.2
            moved = self.moved(edit)
            self.assertEqual(len(moved), 1, moved)
            self.assertTrue(moved[0].startswith("DAC settling"), moved)

            def small(t):
                t["dac_settle_ns"] *= 1 + sign * 0.05
            self.assertEqual(self.moved(small), [])


if __name__ == "__main__":
    unittest.main()
