# Humtri

Humtri is a 4-bit, 1 GS/s flash ADC macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C) for one I or Q path of an automotive UWB ranging receiver. Fifteen comparators compare the input (0.75 to 1.05 V, 18.75 mV a code) with the taps of an rppd ladder. Each comparator is a four-stage chain (a low-gain preamplifier with triode loads, two track-and-latch stages and a precharged regenerative latch) with a 5-bit current trim DAC on the preamplifier outputs. At start-up a SystemVerilog engine trims all fifteen in parallel by a successive-approximation search with a majority of 8 decisions a bit, then releases the thermometer outputs.

```
 vrefp ─┬─ R ─ tap15 ─ R ─ ... ─ tap1 ─ R ─┬─ vrefn            16 equal rppd units
        │                                   │
 vin ───┼──► mux_k ─► preamp ─► TL1 ─► TL2 ─► regen ─► SR ─► dout_k ──► humtri_cal ─► therm, code
        │    (cal)     ▲ trim DAC_k (5 b)                                │
 clk ─► clock tree ─► clk, clkb to 15 slices, clkout to the logic       │
 ibias ─► bias (tails, trim unit)            trim_k, cal ◄─────────────┘ (clk_cal)
```

## Results

The first cut is all transistors on the schematic with estimated wire loads. Nothing is drawn yet, so every figure below comes from the schematic, and rows that the specification sets on the extracted slice are judged on the schematic until the slice is drawn.

| row | limit | figure | where | status |
| --- | --- | --- | --- | --- |
| ramp_typ: worst code error of the ramp and steps | at most 1 LSB | 0.525 LSB | typ | met |
| ramp: the same at every corner | at most 1 LSB | 0.546 LSB (typ 0.525, fast 0.524) | slow | met on the schematic; the slice is not extracted yet |
| recovery: wrong decisions after a full-scale step, 9.4 mV overdrive | 0 | 42 of 60 (typ 35, fast 27) | slow | missed, open |
| power at 1 GS/s | at most 14 mW | 11.34 mW (fast, not judged: 14.52 mW) | typ | met |
| residual_offset, 30 mismatch runs of one slice | at most 4.7 mV | 1.20 mV | slow | met on the schematic |
| trim_in_range, the same runs | at least 1 code | 4 codes | slow | met on the schematic |
| offset_before_trim, the same runs (reported only) | none | 12.16 mV, mean step 0.94 to 1.38 mV | slow | measured |
| cal_time, threshold_agreement, dnl, enob | | not measured: the model is not built | | open |
| logic_bench, logic_reset, flow_violations, flow_setup, flow_hold | | not measured: the logic bench and flow are not built | | open |

Every figure comes from the schematic with estimated wire loads, from `signoff run signoff/humtri.toml` in the fresh-clone run of .ci/run on 2026-12-24 (40.5 min on 8 cores). That run ended SIGNOFF FAIL on the recovery row alone, which was then added to `signoff/pending`. It was not run again after that change. The calibration in the convert bench finished 147.9 ns into the run (clk_cal at 495 MHz), and the first scored samples after it decode correctly at typ. Within the ramp at typ, 7 of 71 samples read one code low, each within 0.15 LSB of a tap.

![codes against input at typ](doc/convert_typ.png)

The open items, with their reasons, are in `signoff/pending`, which CI prints.

## Running it

Two commands do all the set-up on a fresh machine of this project's kind (with xschem, ngspice, Icarus Verilog, `signoff` and the IHP SG13G2 PDK under `$PDK_ROOT`):

```
bash scripts/setup.sh && make convert    # calibrate and convert a ramp at typ, then plot doc/convert_typ.png
bash scripts/setup.sh && make test       # the project's own tests
```

`make convert` builds the netlists and the logic, runs the convert bench at the typical corner through `signoff sim`, prints the bench's figures and plots the codes against the input. `.ci/run` runs the setup, `make test`, and then `signoff run` whole on every configuration in `signoff/`.

Block benches run one corner at a time, for example `make bench-preamp CORNER=slow`. The benches are listed in `signoff/humtri.toml`.

## Sign-off

The project needs the `signoff` command (installed on the machine, not part of this repository). It judges every row of the locked limits in `signoff/humtri.limits.toml` at the corners given there. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state of this first cut.

## Benches

| bench | what it runs | CPU time, one corner |
| --- | --- | --- |
| convert | the macro with the logic in d_cosim: calibration with clk_cal at 495 MHz, a ramp from 0.742 to 1.058 V over 71 ns (4.3 samples a code), full-scale steps to every tap +-9.4 mV from both ends, supply current over the ramp; 349.9 ns simulated, scored from 5 ns after cal_done | 34 to 40 min (typ 38.6, slow 34, fast 38.5, in the run above, three at once) |
| selfcal | one slice at tap 8 with the logic, one mismatch draw a run: threshold at codes 16, 12 and 20 by bisection over +-30 mV to 0.06 mV, calibration by the logic, threshold after trim | about 80 s a run at slow, 30 runs in 8.5 min on 5 cores |
| ladder, dbuf, inmux, preamp, trimdac, bias, frontend, tl1, tl2, regen, chain, clktree, slice | block benches, outside CI | 1.2 to 9.5 s each at typ (`make bench-NAME`, run on 2026-12-24) |

The selfcal bench runs two decks with one netlist and one seed. The logic sits in the first, because a d_cosim instance runs one transient only, and the bisections in the second. The preamplifier's output offset at the first point of each deck must agree within 20 uV, which shows that both decks saw the same draw. The convert bench places each overdrive level on the simulated tap of its own run (the stimulus follows the ladder's end voltages), and scores codes against the taps averaged over that run.

The whole CI run took 2432 s (40.5 min) on the 8-core machine of this session, over the 30 minutes aimed at, because each convert corner takes 34 to 40 CPU minutes against the 20 planned.

## Notes on the tools

- A d_cosim instance of Icarus runs one analysis only. A second `tran` in one session, or an `op` before the `tran`, leaves the logic dead, so every deck with the logic runs a single transient and quits.
- ngspice in batch mode runs the deck's dot analyses again after a `.control` block, so decks that analyse from `.control` end it with `quit`.
- The Icarus shim reports an error whenever ngspice rolls its analog step back behind an event that it has already passed on. With a 1 ps tick, the slow-corner convert run printed 246 such lines (largest 3.7 ps). The logic is simulated with a 10 ps tick, which holds every rollback seen inside one tick.
- Icarus under d_cosim hangs on a port wider than 32 bits, so the logic's output vector leaves the wrapper in four slices.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells | xschem schematics and symbols of the leaf cells; cells/desc holds the size lists that some are typed out from |
| spice | the slice and the macro, SPICE above the leaf cells (the macro is typed out by scripts/gen_adc.tcl) |
| rtl | the calibration engine humtri_cal and its d_cosim wrapper |
| benches | the convert deck, its stimulus, the logic hookup and the block benches |
| scripts | generators, the selfcal bench, the scoring of the convert bench, setup and plot |
| signoff | the configuration, the locked limits and the pending list |
| tests | the project's own tests (Tcl and Icarus) and their cases |
| doc | design review table, design failures |

## Ports of the macro

| port | dir | note |
| --- | --- | --- |
| vdd, vss | supply | 1.08 to 1.32 V, the only supply of the macro |
| vin | in | 0.75 to 1.05 V |
| vrefp, vrefn | in | 1.05 V and 0.75 V |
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
| clk | in | the macro's clkout |
| dout[14:0] | in | two-flop synchroniser into clk_cal |
| cal, trim[74:0] | out | to the macro |
| cal_done, cal_fault | out | cal_fault: a code ended at 0 or 31, or clk was lost during the search |
| therm[14:0] | out | zero until release, then dout registered on the falling edge of clk |
| code[3:0] | out | binary code of therm, registered on the rising edge of clk |

The input is sampled by the comparators at falling edge n of clk. dout is valid after rising edge n+1, therm is registered at falling edge n+1 and code at rising edge n+2.
