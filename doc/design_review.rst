Design review findings
======================

The plan was reviewed before any circuit was drawn, and again by reading after the first plan was fixed. This table keeps each finding with the run or test that covers it. Where that run is not built yet, the finding stands in ``signoff/pending`` under the part that will cover it.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Trim unit mirrored from the fixed ibias: the input-referred step 2 I_u/gm moves about 1.6 times from slow to fast, so either the slow-corner range falls to about +-13 mV or the fast-corner step breaks the 2 mV model agreement.
     - serious
     - Trim unit from a scaled replica of the preamplifier pair in the bias block, driven by taps 7 and 9 (two LSBs apart, so that the replica's own offset counts half as much).
     - The rows trim_step_tap1, _tap8 and _tap15 (trim DAC bench, 1.3 to 1.7 mV at every corner) and trim_in_range at slow (selfcal) in CI, with a planted bias fault. The model bench takes the step at all 15 taps and every code (model_trim_step at slow, with a second planted bias fault) and compares the model's trimmed thresholds with the transistors' (threshold_agreement, every corner).
   * - R2
     - TL1 output common mode at vdd/2 starves TL2's pair and tail at slow and puts TL1's own pair in triode at fast. An NMOS regenerative pair gets too little overdrive from TL2's 0.5 V levels.
     - serious
     - TL1 has a low-drop triode load, output 0.2 to 0.3 V below vdd. The regenerative latch's input polarity follows TL2's levels.
     - The TL1, TL2 and regen block benches print the common modes at slow and fast. ramp at every corner and recovery at slow run in CI.
   * - R3
     - cal falls on the edge where cal_done rises, so the first words after release still carry calibration decisions.
     - serious
     - cal drops one clk_cal cycle before cal_done; cal_done crosses into clk through two flops; benches score from a stated time after cal_done.
     - The logic tests and the logic bench around the model check the gap, that therm is zero until release and its release on the second falling edge of clkout. The convert bench scores from 5 ns after cal_done.
   * - R4
     - Convert at 450 ns with a 100 MHz calibration clock and a macro-level model bench put CI near 390 CPU minutes.
     - serious
     - Fast calibration clock in transistor benches, at most 350 ns simulated, single-slice characterisation, selfcal at slow only.
     - The CPU time of each bench and the CI wall time are recorded in the README. The model bench characterises one slice at a time at the 15 taps, about 9.5 CPU minutes a corner.
   * - R5
     - The 10 ohm reference sources move the end taps by about 1.6 mV, which a model with ideal taps adds to its agreement error.
     - serious
     - Every tap used by a figure comes from the ladder simulated at that corner with the bench's source impedances.
     - The convert bench scores against the taps averaged in its own run, and places each overdrive level on the simulated tap. The model takes each tap from the ladder simulated at its corner with the 10 ohm sources, and threshold_agreement holds it at every corner.
   * - R6
     - Calibration with clk held: the comparators keep their power-up decisions, every code runs to an end, and nothing flags it.
     - serious
     - The search starts only once clk is seen running, restarts if it is lost, and cal_fault rises when a code ends at 0 or 31.
     - The logic tests and the logic bench around the model (clk started late, clk lost mid-search, comparators stuck at 1 and at 0), logic_bench in CI with a planted majority fault.
   * - R7
     - dout captured on the rising edge of clk, inside the window where the latch changes it at the fast corner.
     - serious
     - dout is registered on the falling edge of clk.
     - The convert bench at every corner, and the flow's slack at slow and fast, with dout's input delays from the chain bench (at most 375.8 ps after clkout's rising edge at slow, at least 96.6 ps at fast). The flow also showed that the encoder and the release could not work at 1 GHz on half a period, so every register of the clk domain now takes the falling edge and the encoder is pipelined over three registers (code at falling edge n+4).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The 15-comparator benches are free of mismatch, so trim buses crossed between two slices calibrate identically and pass every row, while on silicon each comparator's decisions move the other's trim.
     - serious
     - The bit order of the macro netlist is held to the ports table by a test that also shows a swap of slices 7 and 8 failing. The convert_mismatch bench runs the macro with the kit's mismatch at a fixed seed, where neighbouring slices take different trim codes. The model draws 15 offsets, seeded, from the spread that the model bench measures at its corner, for its DNL and ENOB.
     - ``tests/test_adc_netlist.tcl``, the row ramp_mismatch, and the model's dnl (with the DNL at trim code 16 printed beside it). The logic bench shows crossed trim buses failing.
   * - S2
     - A toggle of clk sampled in the clk_cal domain aliases at 1 GHz against 100 MHz, and a free-running divider can sit on the sampling point when the clocks are asynchronous, so the search never starts or restarts.
     - serious
     - A request and echo handshake across the two domains, with a timeout of several clk_cal cycles before clk counts as lost.
     - The logic tests at unrelated clock ratios and swept phases.

Review of the first landing
---------------------------

The first landing was reviewed by reading its netlists, benches, logic and configuration, with short runs on its netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - After a full-scale step the preamplifiers kick their taps through the pair's gate capacitance: tap 8 was 5 to 10 mV off at the next sampling instant, which shrinks the 9.4 mV overdrive to almost nothing.
     - serious
     - Ladder units of 50 ohm (200 ohm at mid-scale) and a preamplifier swing of about 0.25 V, which also cuts the Miller part of the kick. MIM decoupling of 1 pF a tap was tried and left out, because at 100 ohm it held one step's kick into the next sample.
     - The recovery bench prints the worst tap deviation at a sampling instant; ``make bench-kick`` prints tap 8's deviation after each step.
   * - V2
     - One slice at slow fails a step from 1.06 V with 0.5 ns of lead: the preamplifier's outputs swing 0.7 V and TL1's reset leaves the last decision behind.
     - serious
     - Preamplifier loads of 1.6 um and a 1.5 um TL1 reset on the schematic; 1.8 um loads (3.5 GHz at slow) once the drawn outputs were found to carry 11 fF of wiring each.
     - ``make bench-step CORNER=slow`` sweeps the lead from 0.35 to 0.9 ns at taps 1, 8 and 15; the recovery row at slow on the extracted slice.
   * - V3
     - dout is valid 471 ps after the slices' rising edge at slow, and a small overdrive resolves later still, close to clkout's falling edge.
     - serious
     - An output latch whose pull-down is driven straight from the regen, with a weak keeper. Once the slice was drawn, a regen with a 1.2 um cross pair and a 6 um tail, since the extracted regen at slow resolved too late for the latch.
     - The chain bench's rows chain_decisions (every corner) and capture_margin (slow) on the extracted slice, with overdrives taken from the slice's own threshold; it also prints dout's delays against clkout, which the flow's constraints use. The planted latch fault is caught by LVS, since the latch is drawn; the planted bias fault is caught by trim_step_tap8.
   * - V4
     - The trim unit is 0.71 uA from a plain mirror: the step is 1.19 mV at slow and 1.82 mV at fast, and 1 um^2 sink units are not monotonic at the MSB.
     - serious
     - The gm-tracking unit of the plan and larger sink units.
     - The trim DAC bench at taps 1, 8 and 15 and every corner; trim_in_range at slow.
   * - V5
     - clk and clkb to a slice come through different drivers, so TL1's reset can outlive its pair's tracking.
     - serious
     - Matched drivers for both phases, with a cross-coupled pair between them; clkb rises before clk falls at every corner.
     - The clock tree bench prints the skew and each slice's crossing, and fails rather than print a crossing that it could not find.
   * - V6
     - The leaf schematics were grids of labelled devices typed out by a writer.
     - minor
     - Each leaf cell drawn as a wired schematic; the ladder and the clock tree are typed out by short scripts whose output is wired.
     - ``make generated`` checks the typed-out files; the slice's LVS against the schematics.
   * - V7
     - CI took 40 minutes because the convert decks carried the steps.
     - serious
     - The steps moved to a recovery bench at slow, and convert keeps the calibration and the ramp.
     - The CI time recorded in the README.
   * - V8
     - A 484 MHz tone loses 19% of its amplitude at slow through the slow front end, so a model without the front end's bandwidth claims too high an ENOB.
     - serious
     - The V2 fixes. The model carries each comparator's front-end bandwidth from an AC run of the 15 slices on their common 50 ohm input, and its decision delay against overdrive.
     - The model's enob row, and ``make tone-transistors`` (64 samples on the macro at slow and typ beside the model's ENOB).

Review of the third landing
---------------------------

The third landing was read whole, its fresh-clone CI was run with an empty HOME, and a calibrated macro with the kit's mismatch converted three tones at slow and at fast with 1.08 V and 125 C. W7 belongs to the two-channel work and is covered there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The trim range covers only 2.3 to 2.9 sigma of the offset before trim (9.88 mV at slow), so about one ADC in ten has a comparator at an end of its range. convert_mismatch left 3 of 30 slices at an end.
     - serious
     - The shares were measured (``make offset-shares``): TL1's latch pair, referred through TL1's tracking gain of about 0.5, is the largest part. The preamplifier's sampled gain was restored (W2). Longer preamplifier loads and a weaker TL1 reset switch gave 4.78 steps but failed the recovery row, and larger TL1 pairs failed the chain bench, so the target of 3.2 steps is not reached yet.
     - offset_spread_steps (selfcal, 30 draws at slow, sigma in the draw's own steps) and cal_fault_mismatch, both in ``signoff/pending`` while they miss.
   * - W2
     - The trim step rows read the preamplifier's DC balance, while the threshold moves 20 to 70% further a code.
     - serious
     - Cause found: TL1's and TL2's clocked tails kick vbn by about 20 mV at each clock edge, which moved the preamplifier's tail current and its gain at the sampling instant by about 20%, while the trim current on vbt stayed still. The preamplifier's tail gate now sits behind an always-on NMOS and a 0.2 pF MOS capacitor.
     - trim_step_tap1, _tap8 and _tap15 now bisect the clocked slice's threshold at codes 16 and 15 (trimstep bench, every corner); the model takes the same step (model_trim_step).
   * - W3
     - At slow a 1 mV decision after 30 mV of the other sign reached dout up to 744 ps after the slices' rising edge, after clkout's falling edge at taps 1 and 2.
     - serious
     - Three causes, each removed: the vbn kick of W2, the input mux's PMOS, weakest at tap 1 (now 12 um), and a regenerative latch whose output slewed at 2.5 V/ns (tail 9 um, input pair 4.5 um, PMOS cross pair 2.4 um).
     - chain_decisions and capture_margin, with that history at taps 1, 8 and 15.
   * - W4
     - The 30 selfcal draws all sat at tap 8.
     - serious
     - The draws take taps 8, 15 and 1 in turn by seed.
     - selfcal.
   * - W5
     - The fresh-clone .ci/run took 218 CPU minutes, over what a 2-core machine finishes in 120 minutes.
     - serious
     - See N3.
     - The CPU minutes that .ci/run prints, and the README's table.
   * - W6
     - 13.44 mW at typ against 14 mW, with the clock tree at 3.39 mA against 1.8 mA planned.
     - minor
     - Not reworked in this part. The design changes here add no bias current.
     - power at typ; clock_tree_current in ``signoff/pending``.
   * - W7
     - The codes match an ideal quantizer of vin taken 155 to 165 ps before the slices' sampling edge at slow.
     - serious
     - The model will carry the aperture delay measured on the transistors.
     - The two-channel work, which adds it to the model bench and the tone scoring.

Review of the plan for the next stage
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - The offset target of 5 mV reached only 3.8 sigma at a 1.3 mV step, and the levers first listed could not reach it.
     - serious
     - The target is stated in steps: a sigma of at most 3.2 of the draw's own steps.
     - offset_spread_steps.
   * - N2
     - The replica pair's own offset moved the step of a whole die by about 10%.
     - serious
     - The replica pair is now 64/0.52 um, the preamplifier pair's W/L at 16 times its area, so its offset moves the step by about 2.6% (1.0 mV sigma against 37.5 mV). The trim unit diode went from 35 to 45 units to hold the step in its window.
     - trim_step rows at every corner; the selfcal draws include the bias block.
   * - N3
     - The CPU plan summed to about 200 minutes before configurations and faults.
     - serious
     - Measured table in the README against 150 CPU minutes, with the merges named there.
     - The CPU minutes that .ci/run prints.
   * - N4
     - A clock that never comes leaves cal_done and cal_fault both low.
     - serious
     - cal_fault rises once no clock is proven within 64 clk_cal cycles.
     - The two-channel work, which adds it to the logic and its bench.
   * - N5
     - Complementary clocks tie the interleave skew to the duty cycle.
     - serious
     - clk2 divided by two in one flop.
     - The two-channel work, with its skew rows.

Minor findings
--------------

- The search leaves up to one step on one side of the tap, so the residual budget is one step plus noise.
- A 490 MHz full-scale tone slews 0.46 mV/ps, so the clock skew budget is 3 ps. The clock tree bench prints the skew.
- The threshold search at code 16 spans at least +-30 mV, which holds the slow-corner spread with its systematic offset. The selfcal bench searches +-45 mV, since one draw of the drawn slice at slow put its threshold at code 20 beyond -30 mV.
- Comparator k drives dout[k-1] and takes trim[5k-1:5k-5], MSB first. ``tests/test_adc_netlist.tcl`` holds the macro to it.
- The preamplifier bandwidth is budgeted at 2.5 GHz, which the recovery row binds. The preamplifier bench prints it.
- At the slow corner the mux NMOS is off over the input span, so the PMOS carries it with W/L of at least 30. The mux bench prints the on resistance at both ends of the span.
- The preamplifier tail has little Vds at tap 1 at slow. The preamplifier bench prints it at 0.77 V.

Review of the recovery row
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - Levels settling half a period before their sample failed recovery at slow (30 of 60), the taps still kicked.
     - serious
     - Ladder units of 25 ohm instead of 50.
     - recovery and recovery_lead at slow, ``make bench-kick``.
