# docslice design review table

The plan was reviewed before any circuit existed (findings DR1 to DR7), and a
second review of the plan added three cases (R2.1 to R2.3). Each row gives
the failing case, its severity, the fix, and the test or run that covers it.
The state is that of the schematic in the `.ci/run` of this revision; the
rows still open are listed with their figures in `signoff/pending`.

| id | failing case | severity | fix | covered by | state |
|---|---|---|---|---|---|
| DR1 | ss -40 C 1.62 V, test = 1, CM 0.9-1.1 V: plain transmission gates stay open, and the search trims the sources' difference | high | NMOS switches with gates pumped to vcm + vdd by a doubler on the tester clock, p-wells on vcm, every oxide within vdd | testsw bench (own row dr1_test_short, short_mv <= 0.2 mV, sources 20 mV apart through 1 MOhm); function bench in test mode with the same sources | met: 0.008-0.0095 mV at tt, ss, ff |
| DR2 | level-shifted diode loops with the follower pole below the loop's unity gain ring after the underdrive, and out toggles twice | high | 10 uA followers and a D-to-P MOS bypass capacitor (8/4), sense diode bypass 4/2 | lshift bench (own row dr2_phase_margin >= 60 deg); delay bench counts transitions (own row dr2_single_transition) | met: 66.4-95.3 deg, no extra transition at tt, ss, ff |
| DR3 | delay at ff 125 C with no margin: o1 of 30-45 fF slewed by k2 gm1 x 10 mV | medium | cascoded M6/M8 with small drains on o1, small inverter | delay bench (locked rows delay, delay_stretch) | met on the schematic: 7.4 ns worst (ff), over the plan's 7 ns schematic budget there; stretch (5 ns) missed; no extraction yet |
| DR4 | CM shift 1.6-3 mV at full scale from the length modulation of the sinks on S, the Gr source and the shunts | high | long-L sinks on S, isolated p-wells on S, long-L Gr source | cm bench (locked row cm_shift) | met: 1.41 mV at ss with a 134/8 tail sink (design notes 1.5) |
| DR5 | trim step tempco twice its budget | high | pair and shunts at one inversion level, or delta from a resistor ratio | lsb bench (own row dr5_lsb_tempco, +-5 %) | open: up to +10.0 % at ss, -8.0 / +10.0 % (design notes 2.1) |
| DR6 | stage-2 systematic offset drifts with a gain of 40-100 | medium | cascoded stage 2, gain >= 400 | stage2 bench (own row dr6_stage2_gain) | met: 1356-2517 V/V at tt, ss, ff |
| DR7 | DAC mux does not settle within a decision at ss -40 C, CM 0.9 V | high | PMOS switches with n-wells on Gr, 20 clocks (2 us) a decision | dacsettle bench (own row dr7_dac_settle, <= 1000 ns at ss) | met: 173-468 ns at ss |
| R2.1 | code +-63, one input stepped: S falls 75 mV and the shunt gates lag through the DAC, so the trim is wrong for many ns and the delay grows | medium | delay bench at codes +0, +63 and -63, stepping inp alone; MOS capacitors from G1, G2 and Gr to S | delay bench | held: the case is in the bench; 7.4 ns worst (ff) |
| R2.2 | test mode with 1 kOhm drivers: the switches (up to 5 kOhm) leave 16.7 mV at the pair, trimmed in as offset | high | top-level output drvoff (test, buffered) that tells the tester to release its drivers; the function bench releases them to 1 MOhm on drvoff | function bench, testsw bench | held: drvoff is a port of the top; the function bench's sources follow it |
| R2.3 | a drift bench that trims to the nearest code leaves half a step where the product's search leaves up to a whole one | medium | drift bench searches by the logic's rule (keep a bit while out is low) and keeps its code | drift bench | held: the bench follows the search's rule; the full step stays in the figure |
