# Humtri

Humtri is a 4-bit, 1 GS/s flash ADC macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C) for one I or Q path of an automotive UWB ranging receiver. Fifteen comparators compare the input (0.75 to 1.05 V, 18.75 mV a code) with the taps of an rppd ladder. Each comparator is a four-stage chain (a low-gain preamplifier with triode loads, two track-and-latch stages and a precharged regenerative latch) with a 5-bit current trim DAC on the preamplifier outputs. At start-up a SystemVerilog engine trims all fifteen in parallel by a successive-approximation search with a majority of 8 decisions a bit, then releases the thermometer outputs.

```
 vrefp ─┬─ R ─ tap15 ─ R ─ ... ─ tap1 ─ R ─┬─ vrefn            16 equal rppd units
        │                                   │
 vin ───┼──► mux_k ─► preamp ─► TL1 ─► TL2 ─► regen ─► SR ─► dout_k ──► humtri_cal ─► therm, code
        │    (cal)     ▲ trim DAC_k (5 b)                                │
 clk ─► clock tree ─► clk, clkb to 15 slices, clkout to the logic       │
 ibias ─► bias (tails, gm-tracking trim unit) trim_k, cal ◄────────────┘ (clk_cal)
```

## Results

Every figure below comes from the run of `.ci/run` on a fresh clone with an empty HOME on 2026-12-26 (commit 9556911), unless a row says otherwise. The slice configuration ended SIGNOFF PASS with both planted layout faults caught. The macro decks, the selfcal, trim step and chain benches and the model bench simulate the drawn slice as extracted by Magic (`signoff extract`, wiring capacitance, parallel fingers merged by scripts/merge_devices.tcl); the ladder, bias, clock tree, buffers and the logic's loads are schematics, so signoff marks such rows "met on the schematic". The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has the same figures with their sources.

| row | limit | figure | corner | source | status |
| --- | --- | --- | --- | --- | --- |
| ramp_typ | at most 1 LSB | 0.059 LSB | typ | extracted slice | met |
| ramp | at most 1 LSB | 0.116 LSB at slow (typ 0.059, fast 0.049) | every corner | extracted slice | met |
| recovery | 0 wrong of 60 | 0, with each level half a period before its sample | slow | extracted slice | met |
| recovery_lead (project) | at most 500 ps | 477.6 ps | slow | extracted slice | met |
| recovery at ss, 1.08 V, 125 C | no row binds | fails: 51 wrong of 60, codes one and some two away from ideal (`signoff sim` of benches/crossings/crossings.toml, 2026-12-26) | ss_hot | extracted slice | fails, not judged |
| power | at most 14 mW | 13.49 mW (slow 10.47, fast 16.92, not judged) | typ | extracted slice | met |
| residual_offset, 30 draws | at most 4.7 mV | 2.28 mV | slow | extracted slice | met |
| trim_in_range, 30 draws | at least 1 code | 5 codes | slow | extracted slice | met |
| offset_before_trim, 30 draws | reported only | -13.2 to +16.1 mV, sigma 7.09 mV | slow | extracted slice | measured |
| cal_time | at most 1000 ns | 701.6 ns | every corner | model and logic | met |
| threshold_agreement | at most 2 mV | 0.424 mV at fast (slow 0.127, typ 0.314) | every corner | model against extracted slice | met |
| dnl (stretch) | at most 0.3 LSB | 0.109 LSB | slow | model | met |
| enob (stretch) | at least 3.6 bits | 3.824 bits at fast (slow 3.964, typ 3.877) | every corner | model | met |
| trim_step_tap1, _tap8, _tap15 (project) | 1.3 to 1.7 mV | 1.465 mV (tap 1, fast) to 1.699 mV | every corner | extracted slice, threshold by bisection | met |
| model_trim_step (project) | at least 1.3 mV | 1.477 mV | slow | model bench, extracted slice | met |
| model_offset_code16 (project) | at most 1 step | 0.616 steps at fast (slow 0.496, typ 0.568) | every corner | model bench, extracted slice | met |
| offset_spread_steps (project) | sigma at most 3.2 steps | 4.66 steps (7.09 mV, steps of 1.38 to 1.69 mV) | slow | extracted slice | missed (pending) |
| chain_decisions (project) | 0 | 0 at typ, slow and fast | all | extracted slice | met |
| capture_margin (project) | at least 100 ps | 144.3 ps (typ 349.9, fast 381.1, not judged) | slow | extracted slice | met |
| slice_threshold | within 18.75 mV | -0.997 mV worst | typ, slow, fast | extracted slice | met |
| slice DRC and LVS | zero errors, match | zero, match; 26.0 x 83.9 um (2190 um^2), 298 fF of wiring | | drawn slice | met |
| ramp_mismatch (project) | at most 1 LSB | 0.355 LSB (draw 1), 0.066 LSB (draw 2) | typ | extracted slice | met |
| cal_fault_mismatch (project) | 0 | 1 in draw 1 (slices 3 and 6 at code 0), 0 in draw 2 | typ | extracted slice | missed (pending) |

The logic and flow rows of the same run: logic_bench 0 failed checks, logic_reset 0 unknown outputs, flow_violations 0, flow_setup 0.031 ns (slow), flow_hold 0.113 ns (fast), all met. Of the three planted faults of `signoff/humtri.toml` two were caught (899 s for the three). The bias diode fault was not: with the 25 ohm ladder units its threshold steps read 1.35 to 1.46 mV, inside the window of the trim step rows, so it stands in `signoff/pending` as a listed miss. Both faults of `signoff/humtri_slice.toml` were caught. The run took 3021 s on 8 cores and printed 241.0 CPU minutes (238.1 for `signoff/humtri.toml`, 2.0 for the slice), against the budget of 150. It ended SIGNOFF PASS for the slice and SIGNOFF FAIL for the macro, whose only failure outside `signoff/pending` was that fault; the fault was added to `signoff/pending` after the run, and the fresh-clone run of that change (7145e8c, 2834 s, 223.2 CPU minutes) ended SIGNOFF OPEN for the macro on the rows listed there, with the same figures.

The selfcal draws over taps 1, 8 and 15 at slow put the offset before trim at 7.09 mV sigma, and every draw ends at least 5 codes from an end of its range. The spread in steps is still above the 3.2 steps that a 4.5 sigma range needs, for the reasons in doc/failures.rst ("Offset spread dominated by TL1's latch pair").

The CPU budget for the whole of .ci/run is 150 CPU minutes. .ci/run prints its own CPU time and each configuration's. Measured CPU minutes of the single benches (one ngspice thread each, on a shared machine, so the figures run high):

| bench or check | CPU min |
| --- | --- |
| convert, a corner (reltol 2e-3) | about 23 (1394 s at typ measured on a loaded machine) |
| recovery, slow | about 25 |
| convert_mismatch, a draw (40 ns ramp) | about 22 |
| selfcal, 30 draws at slow | about 60 |
| model, a corner | about 12 |
| trimstep, chain, a corner each | about 1 each |
| flow | about 10 |
| logic | under 1 |
| slice configuration (DRC, LVS, PEX, slice bench, two LVS faults) | about 2 |
| faults of humtri.toml (trim step at three corners, model at slow, logic) | about 16 |
| sum, with the build and tests | about 250; the CI run of 9556911 printed 241.0 |

This is over the budget; it stands in `signoff/pending` as ci_time with the attempts made.

![codes against input at typ](doc/convert_typ.png)

![the drawn slice](doc/slice_layout.png)

## Running it

Two commands do all the set-up on a fresh machine of this project's kind (with xschem, ngspice, Icarus Verilog, Magic, `signoff` and the IHP SG13G2 PDK under `$PDK_ROOT`):

```
bash scripts/setup.sh && make convert    # calibrate and convert a ramp at typ, then plot doc/convert_typ.png
bash scripts/setup.sh && make test       # the project's own tests
```

`make convert` builds the netlists, the slice layout and the logic, runs the convert bench at the typical corner through `signoff sim`, prints the bench's figures and plots the codes against the input. `.ci/run` runs the setup, `make test`, and then `signoff run` whole on every configuration in `signoff/`. Its last line gives the wall time and the CPU time of the run and all its children, in the form `ci: SECONDS s wall, MINUTES CPU min`.

To try the IP without the transistor run, `make model-try` runs the real-number model with the logic in Icarus, a calibration at 100 MHz and a 490 MHz tone, in about 15 s, and plots the spectrum to build/model/try_spectrum.png. It reads model/params/typ.par, which the model bench wrote at typ (`make model-bench CORNER=typ` writes it again). The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

Block benches run one corner at a time, for example `make bench-step CORNER=slow`. The benches are listed in `signoff/humtri.toml`. `make crossings` runs the block benches at the crossings of the supply, temperature and passives ranges that the three sign-off corners leave out, and the recovery bench at typ and fast (outside CI). `make layout` draws the slice and writes its LVS schematic, `make extracted` extracts it with `signoff extract` and merges its parallel fingers (scripts/merge_devices.tcl) into the netlist that the macro decks simulate, and `make layout-plot` redraws its picture.

## Sign-off

The project needs the `signoff` command (installed on the machine, not part of this repository). It judges every row of the locked limits at the corners given there, in two configurations: `signoff/humtri.toml` (kind models: the macro, the calibration, the model, the logic bench and flow, and the project's own rows) and `signoff/humtri_slice.toml` (kind analog: DRC, LVS and the threshold of the extracted slice alone). Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

The project's own rows in `signoff/humtri.toml`:

| row | bench | limit |
| --- | --- | --- |
| ramp_mismatch | convert with the kit's mismatch, two fixed seeds at typ | code error at most 1 LSB |
| trim_step_tap1, _tap8, _tap15 | trimstep, slices at taps 1, 8 and 15 with the gm-tracking unit on the macro's ladder, the threshold's step from code 16 to 15 by bisection | 1.3 to 1.7 mV, every corner |
| chain_decisions | slices at taps 1, 8 and 15, overdrives of 1, 30 and 50 mV of alternating sign from each threshold, with 1 mV after 30 mV of the other sign | no wrong or late decision, every corner |
| capture_margin | the same | dout valid at least 100 ps before clkout's falling edge for every 1 mV decision, at slow |
| model_trim_step | the model bench, the step from code 16 to 15 at all 15 taps as the model carries it (the threshold's, by bisection) | at least 1.3 mV, at slow |
| model_offset_code16 | the model bench, each tap's offset at code 16 without mismatch, in that tap's own step | at most 1 step, every corner |
| offset_spread_steps | selfcal, 30 draws over taps 1, 8 and 15: the offset at code 16 in the draw's own mean step | sigma at most 3.2 steps, at slow |
| cal_fault_mismatch | convert_mismatch, the same two draws as ramp_mismatch | cal_fault low at the end of calibration |

Planted faults, each a patch that signoff applies to a copy of the project:

| fault | configuration | slip | caught by |
| --- | --- | --- | --- |
| `tests/faults/bias_diode_units.patch` | `signoff/humtri.toml` | the bias block's trim-unit diode given 54 units instead of 45 | not caught since the ladder's 25 ohm units: the trimstep bench under the fault reads 1.35 to 1.46 mV at every corner and tap, inside 1.3 to 1.7 (CI run of 9556911); a listed miss in `signoff/pending` |
| `tests/faults/srlatch_pulldown_gate.patch` | `signoff/humtri_slice.toml` | the output latch's q pull-down gated from the wrong regen output, in the schematic | LVS, since the latch is drawn; on the schematic slice it also misses capture_margin (56.75 ps at slow, `signoff sim` of the chain bench with `--schematic` on a patched copy, 2026-12-25) |
| `tests/faults/tl1_input_length.patch` | `signoff/humtri_slice.toml` | TL1's input pair drawn with the cross pair's 0.13 um length | LVS |
| `tests/faults/bias_replica_tail.patch` | `signoff/humtri.toml` | the tail of the trim unit's replica pair given 5 units instead of 15 | model_trim_step: the model bench's step, which the model carries, falls to about 0.7 mV |
| `tests/faults/majority_tie.patch` | `signoff/humtri.toml` | the majority clears a trim bit on a tie of 4 in 8 | logic_bench (a comparator that ties at every bit ends at code 0, not 31) |

## Benches

| bench | what it runs | CPU time, one corner |
| --- | --- | --- |
| convert | the macro with the logic in d_cosim: calibration with clk_cal at 495 MHz, a ramp from 0.742 to 1.058 V over 71 ns (4.3 samples a code), supply current over the ramp, the fifteen trim codes; 231.9 ns simulated, scored from 5 ns after cal_done, each code read 4.5 ns after its sampling edge | 19 to 21 min a corner (CI run of b406b09, extracted slice) |
| convert_mismatch | its own deck on the convert harness, with the kit's mismatch, two fixed seeds at typ: the same calibration, then a ramp from 0.742 to 1.058 V over 40 ns (2.4 samples a code, at least 2 required), the fifteen trim codes and cal_fault; 200.9 ns simulated | about 0.87 of convert's (45 CPU min for both samples in `signoff sim` on a shared machine, where convert took 31) |
| recovery | the same macro and logic: calibration, then full-scale steps to every tap +-9.4 mV from both ends (60 overdrive samples), each level passed on at the slices' rising edge; 280.6 ns simulated; the lead is timed on the source before its 50 ohm | 23 min at slow (CI run of b406b09, extracted slice) |
| selfcal | one slice with the logic, one mismatch draw a run, at taps 8, 15 and 1 in turn by seed: threshold at code 16 by bisection over +-45 mV to 0.044 mV, at codes 12 and 20 over +-5 mV around four steps from it, calibration by the logic, threshold after trim over +-8 mV; the offset before trim also in the draw's own mean step | about 2 CPU min a run at slow |
| chain | slices at taps 1, 8 and 15 on one ladder: their thresholds by bisection of held inputs, then 15 samples of 1, 30 and 50 mV from those thresholds with the sign changing every cycle, including 1 mV after 30 mV of the other sign: late or wrong decisions, dout valid, capture margin to clkout, each also by tap | about 1 min |
| trimstep | slices at taps 1, 8 and 15 on one ladder: the threshold at trim codes 16 and 15, each by bisection of a held input over +-30 mV to 0.059 mV | about 1 min |
| step | slices at taps 1, 8 and 15 on one ladder, steps from both ends of the range to their tap +-9.4 mV with leads of 0.35 to 0.9 ns | under 1 min |
| kick | the macro at trim code 16 without the logic, steps to tap 8 timed as in the recovery bench: tap 8's deviation at each sampling instant | 1.5 min |
| model | command: one slice at each of the 15 taps (the preamplifier's balance at all 32 codes, the thresholds at codes 16 and 15 by bisection, the decision delay at 30 mV and 1 mV, the logic's search on the transistors, the threshold after trim), the 15 slices' front end (AC and .noise from the 50 ohm input), the clock tree's delays, the offset spread of 30 mismatch chains at DC; then the model with the logic in Icarus (scripts/model_run.tcl). The model's code-by-code shift is the DC balance scaled to the threshold's step at each tap | about 12 min a corner |
| logic | command, no corners: the self-checking bench of humtri_cal around the model (46 checks) and the reset test in Icarus | under 30 s |
| flow | command, no corners: humtri_cal through the kit's stock OpenROAD flow (flow/run_flow.tcl), then OpenSTA at slow and at fast alone with a 5% derate, router and KLayout DRC counts | 4 to 6 min on 2 cores |
| tone | the convert macro deck with 64 coherent samples of a 484 MHz tone, outside CI (`make tone-transistors`) | about 25 min a corner |
| offsets | command, outside CI (`make offset-shares`, slow only): each device group's share of the offset spread before trim, with the kit's mismatch on one group at a time (`mm_ok=0` on the rest), 15 slices a deck at taps 1, 8 and 15, each slice's threshold by a bisection inside one clocked transient; writes [doc/offset_shares.rst](doc/offset_shares.rst) | 51 CPU min at slow (19 min on 3 cores, run of d1103f1) |
| ladder, dbuf, inmux, preamp, trimdac, bias, frontend, tl1, tl2, regen, clktree, slice | block benches, outside CI | seconds each |

The recovery bench calibrates the macro and then steps to every tap +-9.4 mV from both ends of the range. It prints the wrong decisions, the step's lead before the slices' sampling edge and the worst deviation of any tap from its rest value at a sampling instant, with the rest values taken while the input waits before the steps. Each level is taken from the stimulus table on the rising edge of slice 8's clock and reaches the 50 ohm source with 100 ps edges (10 to 90%), so it leads the slices' sampling edge by half a period less the 30 ps to its edge's middle, at every corner. The input of an ADC is not synchronous to its clock, so this is ordinary use, and the project row recovery_lead holds the printed lead to at most 500 ps. The convert benches still step their ramps at n + 0.9 ns of the pin's clock (the pin rises at n + 0.5 ns), 0.1 ns plus the clock tree's delay before the sample, which matters little for a ramp of less than a code a sample.

The selfcal bench runs two decks with one netlist and one seed. The logic sits in the first, because a d_cosim instance runs one transient only, and the bisections in the second. The preamplifier's output offset at the first point of each deck must agree within 20 uV, which shows that both decks saw the same draw.

## Coverage

`make coverage` runs the selfcal bench's 30 draws (taps 8, 15 and 1 in turn) at typ and at fast with 1.08 V and 125 C, corners that the sign-off does not judge them at. It ran once on 2026-12-25 on commit 7f7c71c (the circuits that CI signs off; later commits change benches and documents), beside the same draws at slow from `signoff sim` of that commit for comparison. Figures are signoff's: the sigma is the sample deviation of the 30 draws.

| figure | slow (sign-off) | typ | fast, 1.08 V, 125 C |
| --- | --- | --- | --- |
| offset at code 16, sigma of the draws (mV) | 7.3 | 10.7 | 10.2 |
| the same in each draw's own step (sigma, limit 3.2 at slow) | 4.78 | 6.84 | 8.57 |
| threshold step, mean over codes 12 to 20 (mV) | 1.45 to 1.80 | 1.44 to 1.76 | 1.14 to 1.32 |
| worst residual offset after trim (mV, limit 4.7) | 1.91 | 2.72 | 2.03 |
| fewest codes from an end of the range (limit 1) | 7 | 3 | 0 |
| draws with cal_fault | 0 | 0 | 1 |

At fast with 1.08 V and 125 C one draw (sample 14, tap 8) ended at an end code and raised cal_fault. That crossing has the lowest preamplifier gain and the smallest step (1.14 to 1.32 mV, below the 1.3 to 1.7 mV window), so the spread is largest in steps there. The spread stands in `signoff/pending` as offset_spread_steps.

## Crossings

`make crossings` ran every block bench at the slow corner and at three crossings on 2026-12-25, with the drawn slice extracted (the regen of 1.2 um cross pair and 6 um tail, and 1.8 um preamplifier loads): ff_low (ff, 1.08 V, 125 C, bcs passives), ss_bcs (ss, 1.08 V, -40 C, bcs passives) and ff_wcs (ff, 1.32 V, 125 C, wcs passives). All 56 runs finished; the four kick runs were run again after their deck lost a probe of a net that only the schematic has. No block stopped working. The benches of the leaf blocks (ladder, inmux, preamp, trimdac, bias, frontend, tl1, tl2, regen, clktree) simulate the schematic leaf cells; step, chain, kick and slice simulate the extracted slice. The figures that bear on rows and budgets:

| figure | slow | ff_low | ss_bcs | ff_wcs |
| --- | --- | --- | --- | --- |
| step: wrong of 36 (taps 1, 8, 15), leads 0.35 to 0.9 ns (extracted) | 0 | 0 | 0 | 0 |
| kick: wrong of 4 / worst tap 8 deviation (mV, extracted) | 0 / 2.73 | 0 / 2.46 | 0 / 1.90 | 0 / 4.50 |
| chain: late decisions / capture margin (ps, extracted) | 0 / 135 | 0 / 346 | 0 / 138 | 0 / 341 |
| chain: threshold at code 16 from tap 8 (mV, extracted, bisection) | -0.79 | -0.56 | -0.79 | -1.08 |
| trim step at taps 1, 8, 15 (mV) | 1.57, 1.49, 1.41 | 1.39, 1.36, 1.32 | 1.56, 1.48, 1.41 | 1.50, 1.46, 1.44 |
| trim range at tap 8 (mV) | 23.3 | 21.1 | 23.2 | 22.8 |
| preamplifier gain / bandwidth (GHz) | 1.92 / 3.51 | 1.23 / 5.39 | 1.92 / 3.51 | 1.00 / 7.22 |
| clock tree skew (ps) / worst edge (ps) / current (mA) | 0.29 / 38.0 / 2.93 | 0.24 / 30.3 / 3.19 | 0.29 / 38.0 / 2.93 | 0.19 / 23.4 / 4.04 |
| slice threshold at code 16 (mV, on a ramp of 1 mV a cycle, extracted) | 0.00 | 0.00 | 0.00 | -0.99 |

These crossings ran on the 50 ohm ladder with the kick bench's earlier timing, and were not run again after either changed. `make crossings` now also takes ss_hot (ss, 1.08 V, 125 C, wcs passives).

The recovery bench with each level half a period before its sample, on the 25 ohm ladder and the extracted slice (`signoff sim`, 2026-12-26, at slow from signoff/humtri.toml and at the others from benches/crossings/crossings.toml):

| corner | wrong of 60 | lead (ps) | worst tap from rest at a sampling instant (mV) |
| --- | --- | --- | --- |
| slow (the row's corner) | 0 | 469.0 to 477.6 | 2.93 |
| typ | 0 | 465.4 to 470.3 | 1.07 |
| fast | 0 | 474.1 to 478.0 | 1.03 |
| ss_hot | 51 | 471.3 to 479.8 | 2.78 |

At ss_hot some codes are two away from ideal and even full-scale levels after a step read one code off, so the front end itself does not recover in half a period there. No row binds at that crossing.

## Notes on the tools

- A d_cosim instance of Icarus runs one analysis only. A second `tran` in one session, or an `op` before the `tran`, leaves the logic dead, so every deck with the logic runs a single transient and quits.
- ngspice in batch mode runs the deck's dot analyses again after a `.control` block, so decks that analyse from `.control` end it with `quit`.
- In a `.control` block, `>` in a `let` is taken as an output redirection; the decks compare with `gt`.
- The Icarus shim reports an error whenever ngspice rolls its analog step back behind an event that it has already passed on. The logic is simulated with a 10 ps tick, which holds every rollback seen inside one tick.
- Icarus under d_cosim hangs on a port wider than 32 bits, so the logic's output vector leaves the wrapper in four slices.
- Magic exits 0 after an error in a script, so the layout script catches errors and exits 1 itself.
- signoff's `at_mean_arrival` needs a register that sees its clock upright. Every register of the logic's clk domain takes the falling edge, so the flow's constraints take code's and therm's output delays from `mean_clock_arrival` instead.
- KLayout's DRC of the flow's GDS crashed (signal 11) after the extra rules had finished when it ran on two threads under signoff; it runs on one.
- Icarus 13 accepts `input real` ports, but mishandles `case` on strings, arrays of strings and output arguments into array elements; the model's parser avoids them.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells | xschem schematics and symbols of the leaf cells; the ladder and the clock tree are typed out by scripts/gen_ladder.tcl and scripts/gen_clktree.tcl |
| spice | the slice and the macro, SPICE above the leaf cells (the macro is typed out by scripts/gen_adc.tcl) |
| layout | the Magic script of the slice and the writer of its LVS schematic |
| rtl | the calibration engine humtri_cal and its d_cosim wrapper |
| model | the real-number model humtri_adc, its Icarus testbench with the logic, and the parameter files that the model bench wrote at slow and typ |
| flow | the OpenROAD flow of humtri_cal: its configuration, constraints and the Tcl scripts that run and time it |
| benches | the macro decks, their stimulus (typed out by scripts/gen_stimulus.tcl), the logic hookup, the logic bench around the model, the block benches and the crossings configuration |
| scripts | generators, the selfcal bench, the scoring of the macro decks, the kit-rule script, setup and plots |
| signoff | the configurations, the locked limits and the pending list |
| tests | the project's own tests (Tcl and Icarus), their cases and the planted faults |
| doc | design review table, design failures, plots |

## Ports of the macro

| port | dir | note |
| --- | --- | --- |
| vdd, vss | supply | 1.08 to 1.32 V, the only supply of the macro |
| vin | in | 0.75 to 1.05 V |
| vrefp, vrefn | in | 1.05 V and 0.75 V, about 0.7 mA through the 400 ohm ladder |
| ibias | in | 20 uA into the macro |
| clk | in | 1 GHz, 0 to vdd |
| cal | in | from the logic, ties both comparator inputs to their tap |
| trim[74:0] | in | from the logic, comparator k takes trim[5k-1:5k-5], MSB first |
| dout[14:0] | out | held decisions, comparator k drives dout[k-1] |
| clkout | out | buffered copy of a slice's clock, which clocks the logic |

## Ports of the logic

| port | dir | note |
| --- | --- | --- |
| clk_cal | in | calibration clock, 100 MHz, asynchronous to clk |
| rst_n | in | asserted asynchronously, released synchronously in each domain |
| clk | in | the macro's clkout; every register of this domain takes its falling edge |
| dout[14:0] | in | captured on the falling edge of clk, and through two flops into clk_cal |
| cal, trim[74:0] | out | to the macro |
| cal_done, cal_fault | out | cal_fault: a code ended at 0 or 31, or clk was lost during the search |
| therm[14:0] | out | zero until release, then dout registered on the falling edge of clk |
| code[3:0] | out | binary code of therm, registered on the falling edge of clk |

The input is sampled by the comparators at falling edge n of clk. dout is valid after rising edge n+1, therm is registered at falling edge n+1 and code at falling edge n+4, after a three-register encoder.
