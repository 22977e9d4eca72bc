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
     - Trim unit from a scaled replica of the preamplifier pair driven by two taps one LSB apart. The first cut still uses a plain mirror, and its step is printed at every corner by the trim DAC bench.
     - ``make bench-trimdac CORNER=...`` prints the step now. trim_in_range at slow runs in CI (selfcal). The gm-tracking unit and threshold_agreement are not built yet (pending).
   * - R2
     - TL1 output common mode at vdd/2 starves TL2's pair and tail at slow and puts TL1's own pair in triode at fast. An NMOS regenerative pair gets too little overdrive from TL2's 0.5 V levels.
     - serious
     - TL1 has a low-drop triode load, output 0.2 to 0.3 V below vdd. The regenerative latch's input polarity follows TL2's levels.
     - The TL1, TL2 and regen block benches print the common modes at slow and fast. ramp at every corner and recovery at slow run in CI.
   * - R3
     - cal falls on the edge where cal_done rises, so the first words after release still carry calibration decisions.
     - serious
     - cal drops one clk_cal cycle before cal_done; cal_done crosses into clk through two flops; benches score from a stated time after cal_done.
     - The logic tests check the gap and that therm is zero until release. The convert bench scores from 5 ns after cal_done, and its first scored samples are checked at typ.
   * - R4
     - Convert at 450 ns with a 100 MHz calibration clock and a macro-level model bench put CI near 390 CPU minutes.
     - serious
     - Fast calibration clock in transistor benches, at most 350 ns simulated, single-slice characterisation, selfcal at slow only.
     - The CPU time of each bench and the CI wall time are recorded in the README.
   * - R5
     - The 10 ohm reference sources move the end taps by about 1.6 mV, which a model with ideal taps adds to its agreement error.
     - serious
     - Every tap used by a figure comes from the ladder simulated at that corner with the bench's source impedances.
     - The convert bench scores against the taps averaged in its own run, and places each overdrive level on the simulated tap. The ladder bench prints the end-tap shifts.
   * - R6
     - Calibration with clk held: the comparators keep their power-up decisions, every code runs to an end, and nothing flags it.
     - serious
     - The search starts only once clk is seen running, restarts if it is lost, and cal_fault rises when a code ends at 0 or 31.
     - The logic tests (clk started late, clk stopped mid-search, a comparator stuck at 1).
   * - R7
     - dout captured on the rising edge of clk, inside the window where the latch changes it at the fast corner.
     - serious
     - dout is registered on the falling edge of clk.
     - The convert bench at every corner. The flow's slack at slow and fast is not built yet (pending).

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
     - The bit order of the macro netlist is held to the ports table by a test that also shows a swap of slices 7 and 8 failing. A convert run with the kit's mismatch and a model with 15 drawn offsets are not built yet.
     - ``tests/test_adc_netlist.tcl`` now. The mismatch convert run and the model's drawn offsets are pending.
   * - S2
     - A toggle of clk sampled in the clk_cal domain aliases at 1 GHz against 100 MHz, and a free-running divider can sit on the sampling point when the clocks are asynchronous, so the search never starts or restarts.
     - serious
     - A request and echo handshake across the two domains, with a timeout of several clk_cal cycles before clk counts as lost.
     - The logic tests at unrelated clock ratios and swept phases.

Minor findings
--------------

- The search leaves up to one step on one side of the tap, so the residual budget is one step plus noise.
- A 490 MHz full-scale tone slews 0.46 mV/ps, so the clock skew budget is 3 ps. The clock tree bench prints the skew.
- The threshold search at code 16 spans +-30 mV, which holds the slow-corner spread with its systematic offset. The selfcal bench searches that span.
- Comparator k drives dout[k-1] and takes trim[5k-1:5k-5], MSB first. ``tests/test_adc_netlist.tcl`` holds the macro to it.
- The preamplifier bandwidth is budgeted at 2.5 GHz, which the recovery row binds. The preamplifier bench prints it.
- At the slow corner the mux NMOS is off over the input span, so the PMOS carries it with W/L of at least 30. The mux bench prints the on resistance at both ends of the span.
- The preamplifier tail has little Vds at tap 1 at slow. The preamplifier bench prints it at 0.77 V.
