=========================
docslice design review
=========================

The plan was reviewed before any circuit existed (DR1 to DR7), a second
review of the plan added R2.1 to R2.3, and a review of the first whole
circuit on the schematic added R3.1 to R3.9; R4.1 was found while probing
the delay of the damped versions of R3.4, and a review of the drawn core
and the completed specification added R5.1 to R5.6; R5.7 was found later,
in the datasheet's figures after run G. R5.4 (noise, voted decisions and
hysteresis) is not mended yet and is not in this table. Each row gives the
failing case, its severity, the fix, the run that covers it and its state. The
state is that of the ``.ci/run`` of this revision (``signoff run
signoff/docslice.toml``, schematic figures unless the row says extracted);
rows still open are listed with their figures in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run
     - State
   * - DR1
     - ss -40 C 1.62 V, test = 1, CM 0.9 to 1.1 V: plain transmission gates
       stay open, and the search trims the sources' difference
     - high
     - NMOS switches with gates pumped to vcm + vdd by a doubler on the
       tester clock, p-wells on vcm, every oxide within vdd
     - testsw bench (own row dr1_test_short); function bench in test mode
       with the sources 20 mV apart through 1 MOhm
     - met
   * - DR2
     - level-shifted diode loops whose follower pole lies below the loop's
       unity gain ring after the underdrive, and out toggles twice
     - high
     - damping capacitors from D to vss (4/4) and a light P (R5.1); the
       sense loop's capacitor from F to vss
     - core bench (closed-loop overshoot, see R3.4); delay bench counts
       transitions (own row dr2_single_transition)
     - met
   * - DR3
     - delay at ff 125 C with no margin: o1 of 30 to 45 fF slewed by
       k2 gm1 x 10 mV
     - medium
     - cascoded M6/M8 with small drains on o1, small inverter
     - delay bench (locked rows delay, delay_stretch)
     - met; stretch (5 ns) missed
   * - DR4
     - CM shift of 1.6 to 3 mV at full scale from the length modulation of
       the sinks on S, the Gr source and the shunts
     - high
     - long-L sinks on S, isolated p-wells on S, shunt units at L = 4
     - cm bench (locked row cm_shift)
     - met
   * - DR5
     - trim step tempco twice its budget
     - high
     - replica of the shunts at the bottom of the string, at a lower
       overdrive than the code centre, so the shunts' gm falls with
       temperature as the pair's does (design notes, 2.1, attempt 4)
     - lsb bench (own row dr5_lsb_tempco, +-5 %)
     - met
   * - DR6
     - stage-2 systematic offset drifts with a gain of 40 to 100
     - medium
     - cascoded stage 2, gain >= 400
     - stage2 bench (own row dr6_stage2_gain)
     - met
   * - DR7
     - DAC mux does not settle within a decision at ss -40 C, CM 0.9 V
     - high
     - PMOS switches with n-wells on the top tap, 20 clocks (2 us) a
       decision; the string's top tied to S by a 12/12 capacitor (against
       the delay at full-scale codes) lengthens the settling to 755 ns, and
       leaves 6 ns at a 20 MHz tester clock (design notes, 2.7)
     - dacsettle bench (own row dr7_dac_settle, <= 1000 ns at ss); logic
       bench (decisions taken before the model has settled)
     - met
   * - R2.1
     - code +-63, one input stepped: S falls 75 mV and the shunt gates lag
       through the DAC, so the trim is wrong for many ns
     - medium
     - delay bench at codes +0, +63 and -63, stepping inp alone; MOS
       capacitors from G1, G2, Gr and Gt to S
     - delay bench
     - held
   * - R2.2
     - test mode with 1 kOhm drivers: the switches leave up to 16.7 mV at
       the pair, trimmed in as offset
     - high
     - top-level output drvoff tells the tester to release its drivers; the
       function bench releases them to 1 MOhm on drvoff
     - function bench, testsw bench
     - held
   * - R2.3
     - a drift bench that trims to the nearest code leaves half a step
       where the product's search leaves up to a whole one
     - medium
     - the drift bench searches by the logic's rule and keeps its code
     - drift bench
     - held
   * - R3.1
     - ff 125 C 1.98 V, code +0: the loads M3/M5 and the sense PMOS sit in
       triode (Vsd 0.18 V against 0.22 V of Vdsat), so the followers'
       mismatch reaches the input at the hot end; drift -2.62 mV at ff
     - high
     - each follower (nfet_01v8) in its own isolated p-well tied to its
       source; own row sat_margin (Vds - Vdsat >= 0.1 V for every biased
       device, codes +0 and +-63, CM 0.9 and 1.1 V, -40, 27 and 125 C)
     - drift bench (locked row drift); sat bench (own row sat_margin);
       crossings (design notes, 3)
     - met
   * - R3.2
     - the tail feedback returns 7.8 % (tt 27 C) to 26 % (ff 125 C) more
       than the shunts and sense copies carry: mirror PMOS at unlike Vsd
       with L = 0.5
     - medium
     - mirror PMOS 4/2; own row fb_return on the returned current against
       the shunt cell's current into S at -40, 27 and 125 C
     - fbratio bench (own row fb_return, +-3 %)
     - met
   * - R3.3
     - the supply bench never reaches the trip, where the inverter and the
       buf_2 input draw crowbar current (207.6 uA at tt)
     - medium
     - the output inverter is current-starved by a long device on each rail;
       the supply bench ramps the input 1 mV over 10 us across the trip and
       reports the largest current averaged over one clock period
     - supply bench (locked row supply_current, target 165 uA for a 25 %
       margin)
     - met
   * - R3.4
     - the sense loop's margin read on a Bode plot of a loop that is
       regenerative when opened is no stability result
     - high
     - closed-loop current steps into D1, D2 and F, overshoot at most 10 %
       (locked row core_loop_overshoot of the drawn core; own row on the
       schematic); the Bode bench is removed. The sense loop's capacitor
       went from F-to-PF to F-to-vss and F now settles without overshoot.
       The loads' loop is damped as R5.1 describes
     - core bench (own row core_overshoot; locked row core_loop_overshoot
       of ``signoff/docslice_core.toml``, extracted)
     - met
   * - R3.5
     - servo checks that cannot fire (a clamped index, a 100 mV window);
       the drift bench had none
     - medium
     - after each servo point the servo is opened and out must change
       sides between -0.1 and +0.1 mV, or the run is void
     - trim, drift, tailfb and stage2 benches
     - held
   * - R3.6
     - untested measurements: the function bench's optimum picker, the
       delay bench's crossing count, the DAC band time; tian.py took NaN
     - medium
     - each moved to a post script with tests; tian.py refuses values that
       are not finite
     - ``make test``
     - held
   * - R3.7
     - after R3.1 the trim step's tempco sets the drift (+11 to +12 % at
       125 C)
     - high
     - as DR5
     - lsb bench; drift bench
     - met
   * - R3.8
     - no wire-load estimates on the DAC's taps and tree nodes, or on inp
       and inn
     - low
     - 1 fF a tap, 0.5 fF a tree node, 5 fF on inp and inn
     - every bench (the estimates are in the cells)
     - held
   * - R3.9
     - the pending list had no rows for the corner crossings or the
       datasheet
     - low
     - the datasheet stands in the pending list as a part not built; the
       crossings are run by ``make crossings`` and recorded in the design
       notes, section 3
     - ``signoff/pending``
     - held
   * - R4.1
     - the delay bench placed out's edge on a straight line between points
       up to 4.5 ns apart (5 ns largest step over a 4 us transient), up to
       2 ns early; the model bench's delay table had the same fault
     - high
     - each edge a 101 ns transient from its own operating point with the
       step held at 0.05 ns; the post scripts refuse an edge whose points
       lie more than 0.1 ns apart; the model's tables refitted
     - delay bench, model bench, ``make test``
     - held
   * - R5.1
     - the loads' loop rings: core bench at ss, level 64, extracted core,
       +46.7 % at 2.5 ns, -5.7 % at 7.5 ns, a pole pair with a damping ratio
       near 0.5 under a feedforward zero, and the delay leans on it (the
       preamp's gain is about one, stage 2 slews o1 from its rail with a few
       uA)
     - high
     - D-to-P bypass replaced by 4/4 MOS capacitors from D to vss; P made
       light (loads and stage-2 copies 5.6/0.35, follower sinks 16/1,
       followers 8/0.5); two clamps on o1 (xmcl, xmch) keep stage 2's
       cascodes out of triode; output inverter's limiters at half length
       (design notes, 2.4 to 2.6)
     - core bench (own row core_overshoot, locked core_loop_overshoot of the
       drawn core); delay bench (locked delay rows)
     - met
   * - R5.2
     - the model's agreement row compared samples with codes +1 to +4 at
       the three temperatures through which the model's parabolas pass, so
       it saw only the step's error times a small code; on the schematic at
       tt a sample at code +18 gave model 0.608 mV against 0.271 mV
     - high
     - the model bench's sample deck trims each sample with 12 mV of each
       sign in series (codes to -63) and compares at 0 and 85 C as well;
       the model scales the nominal transfer by the sample's own step in
       four segments a sign and by its step ratio at -40 and 125 C, and
       fits the nominal step through five temperatures (design notes 1.30)
     - model bench (locked model_agreement, own rows model_agreement_all
       on four samples and drift_large_code)
     - model_agreement met (0.096 mV); drift_large_code open, one case
       beyond the trim's reach (design notes 2.10)
   * - R5.3
     - the delay's worst corner, slow and hot at low supply, was never run:
       ss 125 C 1.62 V, res and cap high, extracted core, 8.65 ns against the
       7.71 ns called the worst
     - medium
     - the locked delay rows run every corner at -40 and 125 C; the corner
       crossings add ss 125 C 1.62 V with resistors high and low; the
       DAC's string tied to S by capacitors at its ends, so that a fast move
       of S does not leave the trim gates behind at full-scale codes, and
       the string current raised 4 % for the step with the resistors low
       (design notes, 2.7)
     - delay bench (locked rows delay, delay_stretch); ``make crossings``
       (design notes, section 3)
     - met at every corner and crossing (9.60 ns at ff_res_high, 125 C);
       stretch (5 ns) missed
   * - R5.5
     - the trim follows the supply: tt, 27 C, code +63, the trimmed offset
       moved 0.7 mV from 1.8 to 1.62 V; the string diode's sink and the
       string source see the supply, and so do the preamp's drains
     - high
     - the string diode's sink cascoded, its cascode gate on its own
       branch (design notes 2.9); the string source (0.22 V of Vsd at 1.62
       V, CM 1.1 V) and the preamp's own output conductance are left, with
       three recorded attempts
     - trimsupply bench (own row trim_supply)
     - open: 0.760 mV at ss against 0.2 mV (was 1.178 mV)
   * - R5.6
     - the supply bench's guard read a stale measurement for the second
       sign; the shunt cell's met3 coupled D1 to S with 9.6 fF and D2 with
       1.6 fF; the loads M3/M5 sat side by side; the datasheet's opening
       claim rested on ten samples with small codes
     - low
     - supply_post.py reads out of each sign's ramp; the shunt's tracks
       reordered (5.26 fF each); the loads drawn A B B A in halves; the
       datasheet's opening claim names the runs and samples behind it
     - supply bench and ``make test``; ``signoff run
       signoff/docslice_core.toml`` (extraction); datasheet
     - held
   * - R5.7
     - the datasheet's 0.92 mV drift after trim named no conditions; its
       full-scale temperature term scaled DR5's averaged step
     - low
     - conditions named (1.8 V, CM 1.0 V); that term and the 3.2 mV sum
       called lower bounds at full-scale code
     - datasheet
     - held
