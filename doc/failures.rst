Design failures
===============

Each failure met while the first cut was built, with its cause and the fix. Figures are from block benches on the schematic unless said otherwise.

Trim DAC steps unequal at the MSB
---------------------------------

With one small steering switch per bit, code 15 to 16 moved the threshold by 0.36 mV against 2.2 mV per code on average. The sink currents rise 15 to 30% from 0.3 to 0.8 V of drain voltage, and the MSB switch, carrying 16 times the current, pulled its sink's drain lower than the others. Each switch is now scaled with its bit weight, so every sink sits at the same drain voltage (within 0.1 mV).

Preamplifier gain and bandwidth across corners
----------------------------------------------

The triode PMOS loads with their gates at vss vary about two times in resistance from slow to fast, so the gain runs from 1.6 (fast) to 3.8 (slow) and the bandwidth from 1.8 GHz (slow) to 4.2 GHz (fast), against 3 to 5 and at least 2.5 GHz. No load width meets both. The loads are now 1.6 um wide for the recovery row (see below), which gives 3.1 to 6.3 GHz and a gain of only 1.1 to 2.2. The gain budget stays open. The candidates are a load gate bias from a replica that holds the drop near 0.15 V, or less capacitance at the outputs (TL1's input and the DAC's switches).

Trim step drift with a plain mirror
-----------------------------------

The step was 1.19 mV at slow and 1.82 mV at fast, and the slow-corner range +-18.6 mV, as the design review predicted for a unit mirrored from ibias alone. The gm-tracking unit now holds it at 1.40 to 1.57 mV at every corner and tap 1, 8 and 15 (see "Trim range lost to the replica's own offset").

TL1 did not regenerate at the fast corner
-----------------------------------------

The cross-coupled pair was 1 um and the triode load 0.13 um long with only 0.15 V of drop, so the loop gain was below one and a latched difference decayed. The load is now 1.6/0.5 um (0.22 to 0.29 V of drop at every corner) and the cross pair 5 um.

TL1 kept its last decision
--------------------------

Tracking took about 230 ps per time constant, which left about 80 mV of the previous result at the sampling edge and flipped every other decision at typ. A PMOS reset switch (0.5/0.13 um, gated by clkb) now shorts the outputs while TL1 tracks.

Kickback from TL2 into TL1
--------------------------

TL2's input pair coupled its previous state into TL1 through the gate-drain capacitance just as TL1 began to latch, which locked the chain to one sign. TL2 now has a 1.5 um pair with same-side neutralising devices.

Regenerative latch slowed by body effect
----------------------------------------

With the PMOS input and cross pairs in wells tied to vdd, their threshold rose enough at the slow corner to cost about 100 ps. Each PMOS well is now tied to its own source.

Clock phases of one polarity
----------------------------

Both paths out of the clock receiver had the same number of inversions, so the cross-coupled keepers fought and the tree drew 3.6 mA. One more inversion in the true path fixed it.

Logic clocked ahead of the slices
---------------------------------

The clock tree delays the slices' clock by 270 ps (fast) to 551 ps (slow) after the clk pin. A logic clocked from the pin therefore registers dout on its falling edge only 15 ps after dout changes at the fast corner, and one cycle later at typ and slow, so the latency moves between corners. The macro now has an output clkout, a buffered copy of slice 8's leaf, and the logic is clocked from it. This adds a port to the macro.

Late decisions at the slow corner
---------------------------------

dout is valid 471 ps after the slices' rising edge at the slow corner, against the 350 ps of the conventions. The regenerative latch's PMOS pair gets only about 0.15 V of overdrive from TL2's low level, and the NAND latch adds about 300 ps behind that slow edge. Decisions are still right, and the logic's capture at the falling edge of clkout, about 570 ps after the leaf's rising edge, still sees them. The output latch was replaced (see "Decisions late at the capture edge").

Trim DAC not monotonic at the MSB under mismatch
------------------------------------------------

In one of 30 mismatch runs at the slow corner, code 16 put the threshold 0.70 mV above code 15 instead of one step below it. The sink units are 0.5/2 um (1 um^2) and run at under 1 uA, so their current mismatch between the MSB's 16 units and the 15 units of the lower bits reaches a unit step. The selfcal bench first took the step from codes 15 and 16 and stopped on that run. It now takes the mean step over codes 12 to 20, and the MSB's nonlinearity is left to the gm-tracking trim unit, which will need larger units.

Decisions held over after a full-scale step down
------------------------------------------------

In the convert bench at typ and slow, a 9.4 mV overdrive sample that follows a sample at 1.06 V is wrong in about one case in two, and always in the same direction: the comparator whose tap lies 9.4 mV above the input still reads 1, as it did for the full-scale sample before. Samples that follow a step up from 0.74 V are right. The preamplifier (1.8 GHz at slow, against 2.5 GHz) and TL1's reset are the first suspects, since a full-scale step drives both far into one side. The cause is given in "Preamplifier saturated by a full-scale step".

Input levels timed to the clock pin
-----------------------------------

The first convert stimulus changed its level half a period after the clock pin's rising edge. The clock tree delays the slices' clock by 0.27 to 0.55 ns, so at the slow corner the slices sampled the input in the middle of its transition. The levels now change 0.9 ns after the pin's rising edge, which is about half a period ahead of the slices' falling edge at every corner.

Preamplifier saturated by a full-scale step
-------------------------------------------

The recovery bench at slow counted 42 wrong decisions of 60, and one slice on its own ladder failed steps with up to 0.55 ns of lead (``make bench-step CORNER=slow``). Probing the slice showed why. With 1.1/0.13 um loads the whole 150 uA tail in one branch drops 0.7 V, because the load leaves triode, so the outputs start 0.7 V apart and take about 500 ps to cross zero for a 9.4 mV overdrive. TL1 then latched its own leftover of -70 mV. The loads are now 1.6 um, which keeps the full-scale swing near 0.25 V, and TL1's reset switch is 1.5 um instead of 0.5 um. Every lead from 0.35 to 0.9 ns now resolves at slow, and the recovery bench at slow on the schematic gives 0 wrong decisions. Neither change alone was enough: the wider loads left 4 of 12 steps wrong, the wider reset alone (with the ladder below) passed the macro's kick bench but not the short leads.

Taps kicked by the preamplifiers
--------------------------------

The kick bench (the macro at trim code 16 without the logic) showed tap 8 off by 11.0 mV at the sampling instant after a step from 0.74 V at slow, and 9.3 mV after one from 1.06 V. Part of the kick is the pair's gate-source charge as the tail follows the input, and part is the Miller charge of the outputs' 0.7 V swing. With 50 ohm ladder units (200 ohm at mid-scale) and the preamplifier's smaller swing, tap 8 stays within 1.03 mV at every sampling instant, and the recovery bench's worst tap is 1.66 mV off at slow. MIM decoupling of 1 pF a tap was tried first. At 100 ohm it cut the first kick to 3.7 mV but held it into the next sample, so the sign of the error stopped following the step, and 25 ohm units with 0.5 pF did worse than 25 ohm units alone. The ladder has no tap decoupling, and the references now carry 366 uA.

Decisions late at the capture edge
----------------------------------

The NAND output latch took three gates for a falling dout (input inverter, then both NANDs), so at slow a 1 mV decision was valid 599 ps after the slices' rising edge and only 90 ps before clkout's falling edge. Each side of the latch now drives dout down straight from the other regen output, with a weak long-channel keeper, which gives 515 ps and 174 ps of margin. The 50 mV decision is valid at 388 ps, still over the 350 ps of the conventions, because the regen's PMOS pair gets little overdrive from TL2's low level.

clkb rising after clk fell
--------------------------

In the first clock tree clkb reached a slice 8 to 20 ps after clk had fallen, so TL1's reset was still on after its pair stopped tracking. Both phases now come from matched chains with a cross-coupled pair between them, and the quarter drivers' PMOS is 2.2 times their NMOS, so clkb rises 3.7 to 7.3 ps before clk falls at every corner. The tree still draws 3.39 mA at typ against 1.8 mA, because the slices' gates and the wire estimates alone take 1.10 mA.

Trim range lost to the replica's own offset
-------------------------------------------

The first gm-tracking unit drove its replica pair from taps 7 and 8, one LSB apart. Its nominal step was 1.40 to 1.56 mV, but the replica's own offset (about 3.8 mV against 18.75 mV) spread I_u by 18% from draw to draw. In selfcal at slow the step ran from 0.83 to 1.96 mV, and one of 30 draws, with 17.9 mV of offset, ended at code 0, so trim_in_range was missed. The lower preamplifier gain had also widened the offset before trim to 17.9 to 19.7 mV, from 12.2 mV in the first cut. The replica now sees taps 7 and 9, so its offset counts half as much, and the vbt diode has 35 units instead of 18 (45 since the replica was scaled, see "Preamplifier gain moved by the clocked tails" and the design review's N2). The same 30 draws give steps of 1.13 to 1.73 mV, 3 codes of margin at worst and 1.67 mV of residual offset.

Extracted slice late at slow
----------------------------

The first drawing of the slice decided every sample high in the chain bench. clk and clkb coupled about three times more to l1_p than to l1_n, l1, l2 and rg carried 4 to 7 fF between their two sides, and the two-finger rows hung one output on both outer diffusions. The layout is now mirrored about its middle line, and typ and fast passed extracted (254 and 301 ps of capture margin against 311 and 325 on the schematic). At slow, 5 of 14 decisions were still late. Two causes were found, one in the bench and one in the regenerative latch. Both are given next.

Chain bench overdrive taken from the tap
----------------------------------------

The chain bench set its 1 mV overdrives about tap 8. At trim code 16 the slice's threshold lies about half a trim step below the tap (-0.79 mV at slow), so the samples were 1.79 mV and 0.21 mV beyond the threshold instead of the 1 mV input-referred overdrive that the capture margin names. The late samples were all the 0.21 mV ones. The bench now finds the slice's threshold first, by bisection of a held input over +-30 mV to 0.06 mV, as the selfcal bench finds its thresholds, and sets every overdrive from it (``make bench-chain CORNER=slow``). On the schematic at slow the margin is 207 ps with the new bench and was 131 ps with the old. With this bench the extracted slice at slow still left 1 of 14 late: the +1 mV sample that follows a -50 mV one.

Regenerative latch too slow once drawn
--------------------------------------

Probing the extracted slice at slow (rg_p, rg_n, l2_p, l2_n and the output latch's inner nodes) showed that TL2 had resolved by the time clk rose, about 0.27 V apart, but the regen's winning output rose at only about 2.5 V/ns. It reached 0.77 V just as clk fell and reset it, too late for the output latch to set. Its pull-up is a stack of three PMOS devices, and the narrowest of them was the 0.6 um cross device. The cross pair is now 1.2 um and the clocked tail 6 um. A wider input pair (2 um fingers) was tried on the extracted netlist and made it worse, since it loads TL2's outputs. The extracted slice at slow now makes no late decision, with 141 ps of capture margin (typ 317 ps, fast 357 ps), and the slice passes DRC, LVS and slice_threshold at 26.00 x 82.17 um.

Extracted netlist twice the schematic's size
--------------------------------------------

Magic writes each finger and each trim DAC unit as its own instance, 249 for the slice against 98 in the schematic with m. The 15 slices of a macro deck would then take about twice as long to simulate, with no change to the circuit. scripts/merge_devices.tcl merges instances of one model, gate, bulk, width and length whose drain and source join the same two nets into one device with m, and keeps the total junction area and perimeter on every net. signoff/humtri.toml names the merged netlist as the slice's extraction. On the chain bench at slow both netlists give the same figures to five digits (capture margin 140.869 ps, slice current 558.35 uA), in 12 s instead of 28 s.

Recovery lost at slow once the slice was drawn
----------------------------------------------

With the extracted slice, the recovery bench at slow gave 30 wrong decisions of 60 (typ and fast 0), against 0 on the schematic. Every wrong one was the sample after a step from the far end of the range (tap 1 to 5 after 1.06 V, tap 6 to 14 after 0.74 V), and each held the previous extreme. One extracted slice on its own ladder showed it too, once it sat at tap 1 and stepped from the top (about 290 mV): leads of 0.35 and 0.45 ns failed, where the schematic failed only 0.35 ns; the macro's lead at slow is 0.55 ns and its ladder is kicked by up to 5 mV besides. Probing pa_p, pa_n, l1_p, l1_n and the preamplifier's tail showed the preamplifier's outputs 21 mV the wrong way 0.1 ns before the sampling edge, where the schematic's had already crossed. The drawn pa_p and pa_n carry about 11 fF of wiring each, against the 1 fF that the schematic estimated, so the triode loads take longer to pull the losing output back up. The loads are now 1.8 um instead of 1.6 um. 2.0 um recovered faster still but left a capture margin of only 102 ps at slow for 1 mV, because the preamplifier's gain fell to 1.69 at slow and 0.90 at fast; 1.8 um gives 135 ps, and 1.7 um still failed one lead. The step bench now holds slices at taps 1, 8 and 15, so that the largest steps from both ends are in it (``make bench-step CORNER=slow``).

Selfcal search span too narrow for the drawn slice
--------------------------------------------------

With the drawn slice and its 1.8 um preamplifier loads, one of 30 selfcal draws at slow put its threshold at code 16 at -26.9 mV, and the search at code 20, which the bench makes for the mean trim step, ran off the end of its +-30 mV span, so the run gave no figure and the rows that it feeds could not be judged. The logic had still trimmed that draw to -0.67 mV. The bench's searches now span +-45 mV in 11 steps (0.044 mV), which still meets the architecture's "at least +-30 mV, to 0.1 mV".

Trim range exhausted in the macro with mismatch (open)
-------------------------------------------------------

In the CI run of 5f32f13 the convert_mismatch deck at typ left 3 of its 30 slices at trim code 31 or 0 (slice 10 and slice 15 in the first draw, slice 15 in the second), and the selfcal draws at slow reach 26.9 mV of offset before trim, against about +-23 mV of range at tap 8; the worst of them ends one code from the end. The ramp still converts within 0.53 LSB, and residual_offset and trim_in_range are met, but a code at the end of the range raises cal_fault in the logic. The cause is the spread of the drawn slice's offset, which the wider preamplifier loads (1.8 um, gain 1.35 at typ) make worse by referring more of TL1's offset to the input. The trim step cannot simply grow, since its rows hold it to 1.3 to 1.7 mV and it already spans 1.42 to 1.57 mV over taps and corners. Not fixed in this part; it stands in ``signoff/pending`` as trim_range_macro.

Logic too slow for 1 GHz at the slow corner
-------------------------------------------

The first run of the flow (``tclsh flow/run_flow.tcl``) routed the logic cleanly but missed setup by 2.25 ns at the slow corner. The encoder counted the fifteen therm bits in the half period between therm's falling-edge register and code's rising-edge register, and a count of that width is about ten gates deep, some 2.5 ns in the kit's slow Liberty. Two more paths had half a period: done_pipe, on the rising edge, into therm's falling-edge register (-0.37 ns), and dout through the release gate into therm (-0.08 ns). None of this shows in ngspice, whose logic has no delays. Every register of the clk domain now takes the falling edge, on which dout is captured, so each path there has a whole period. therm is held at zero through its reset until cal_done has crossed, and drives its port straight from the register, so dout meets no gate on its way in. The encoder is a one-hot at the thermometer's top followed by ORs. In two registers it still missed by 47 ps (a clock-to-output of 0.32 ns, a NOR4 of 0.36 ns, a NAND2 and 0.21 ns of setup), so it now has three, and code follows the sample at falling edge n+4 instead of rising edge n+2. The convert, recovery and tone benches read code 4.5 ns after the sampling edge, and their stimulus runs 5 ns past its last level. The flow now meets setup by 31 ps and hold by 113 ps.

Late decisions after a large one at slow
----------------------------------------

The model bench times each slice's decisions with an overdrive of 30 mV of alternating sign, then 1 mV. At slow the first 1 mV decision after a 30 mV one of the other sign reaches dout 550 to 744 ps after the slices' rising edge over the 15 taps, where the 30 mV ones take 468 ps. clkout's falling edge comes about 697 ps after that rising edge, so at taps 1 and 2 (744 and 702 ps) such a sample is registered a cycle late. The chain bench did not show it, because its 1 mV samples follow a 50 mV one held for several cycles (554 ps). The model carries the effect in its delay law (468 ps plus 81 ps for each factor of e below 30 mV) and its ENOB at slow includes it. The causes are given in "Late decisions after a large one: three causes".

Offset spread read at DC (open)
-------------------------------

The model draws its offsets from a spread that the model bench measures at its own corner: thirty chains of mux, preamplifier, trim DAC and TL1 with the kit's mismatch, held at DC with TL1 tracking. At slow that gives 7.75 mV, against the 9.88 mV standard deviation of the selfcal bench's thirty transient draws. TL1's latch pair and the stages after it do not act at DC. Adding TL2, tracking too, gave 13.3 mV, because TL1's gain while it tracks is far below its gain once latched, so TL2's offset was referred to the input through too little gain. The DC figure stays, with the difference stated; it stands in ``signoff/pending`` as model_spread.

Threshold step of the transistors against the DC balance
--------------------------------------------------------

The trim DAC bench and the model take the trim step from the preamplifier's DC balance, 1.41 to 1.57 mV from code 16 to 15 over the taps and corners. The transistors' threshold, found by bisection in the model bench, moves further: 1.70 to 1.99 mV at slow, 1.58 to 2.05 mV at typ and 1.76 to 2.64 mV at fast (CI run of a0e8b73), and the selfcal bench's mean step over codes 12 to 20 is 1.84 to 1.91 mV at slow. So the step that bounds the residual offset is above the trim DAC's budget of 1.3 to 1.7 mV, although the trim_step rows, which measure the balance, pass. The model kept its offset at code 16 from the bisection and its code-by-code shift from the balance, so its trimmed thresholds differed from the transistors' by up to 1.15 mV at fast. The cause is given in "Preamplifier gain moved by the clocked tails".

Model agreement decided by the model's noise
--------------------------------------------

In the CI run of a0e8b73, threshold_agreement passed at fast with 1.996 mV against 2 mV. The model's calibration votes on decisions that carry its noise estimate (1.02 mV rms at fast, against a step near 2 mV), so at three comparators it ended one code away from the transistors' search, which is silent because ngspice devices make no noise in transient. A one-code difference then costs a whole step, and the figure depended on the noise seed. The model run now compares the transistors with a calibration of the model with its noise off (threshold_error_mv: 0.561, 0.619 and 1.153 mV at slow, typ and fast on that run's parameter files), and prints the comparison with the noise on beside it (threshold_error_noisy_mv: 0.561, 0.832 and 1.996 mV).

Preamplifier gain moved by the clocked tails
--------------------------------------------

One extracted slice at tap 1 at slow, with vbn, the preamplifier's tail and its outputs probed through a clock cycle (the chain deck with a 30 mV input), showed vbn at 464 mV while clk was high and 485 mV while it was low. The clocked tail switches of TL1 and TL2 kick their mirrors' gates at each edge, and vbn's own time constant (the bias diode into some 0.4 pF of tail gates a slice) is several nanoseconds. The preamplifier's tail sat on the same line, so its current, and with it the gain, was about 20% lower while TL1 tracked than while it latched: the preamplifier's output difference read 51 mV at the sampling edge and 64 mV after it. The trim current comes from vbt, which stayed within 0.4 mV, so the threshold moved by the trim current over the sampled gain, not the DC gain. This was the difference between the DC balance and the threshold step. The preamplifier's tail gate now takes vbn through an always-on NMOS (0.3/2 um, gate on vdd) into a 4/4 um MOS capacitor. The output difference then holds within 1% through the cycle, the threshold step on the schematic is 1.46 to 1.58 mV at every corner against 1.41 to 1.57 mV of DC balance, and the trim step rows now bisect the clocked slice's threshold (trimstep bench). The drawn slice reads 1.35 to 1.70 mV, except tap 1 at typ (see "Trim step at tap 1").

Late decisions after a large one: three causes
----------------------------------------------

With the chain bench's new history (1 mV after 30 mV of the other sign, at taps 1, 8 and 15), the first extracted slice gave wrong or late decisions at slow at every tap, 744 ps being the latest valid time that the model bench had found. Probing showed three parts:

- The preamplifier's output at the sampling edge was only half way from the previous 30 mV to the new 1 mV, because its gain moved with vbn (above) and the input mux was slow at tap 1. At 0.77 V the mux NMOS is off at slow and the 6 um PMOS has little overdrive. Doubling the mux PMOS to 12 um brought tap 1's 1 mV decision from 599 to 532 ps on the drawn slice.
- TL1 regenerated from half a millivolt at about 65 ps per e-fold, so TL2 was still crossing over when the regenerative latch began.
- The regenerative latch slewed its outputs at about 2.5 V/ns into the output latch, 450 ps for a fully driven input. A 9 um tail, a 4.5 um input pair and a 2.4 um PMOS cross pair took 77 ps off the worst case.

With all three, the chain bench on the drawn slice gave no wrong or late decision at any corner, and a capture margin of 160 ps at slow (358 ps typ, 393 ps fast); with the loads and TL1's reset switch back at 1.8/0.13 and 1.5 um for the recovery row (see "Offset spread dominated by TL1's latch pair"), 136 ps at slow.

A faster regenerative latch that was slower
-------------------------------------------

Widening the regenerative latch further did not help on the drawn slice. A 12 um tail cut the capture margin at slow from 93 to 1 ps, and a 6 um input pair to 59 ps, because the wider input pair loads TL2's outputs and the wider tail, drawn, adds capacitance at its drain. Both were undone. The mux (above) was the cause at tap 1.

Offset spread dominated by TL1's latch pair (open)
--------------------------------------------------

``make offset-shares`` (see doc/offset_shares.rst) gave each device group's share at slow on the slice as it was: TL1's cross-coupled pair 41% of the variance at tap 8, TL1's input pair 32% and the preamplifier's pair 23%. One slice's threshold shift for 5 mV in series with one gate showed why. A device of TL1's cross pair moves the threshold by 1.26 times its own offset, because TL1's reset switch, on through the whole tracking half period, holds TL1's tracking gain to about 0.5, and the preamplifier's sampled gain was 1.5. The selfcal bench's 30 draws over taps 1, 8 and 15 at slow give the offset before trim in each draw's own steps. The aim is a sigma of at most 3.2 steps. Attempts:

- Sampled gain restored (the gate filter above), preamplifier loads 1.8/0.16 um (0.2 um left a wrong decision at tap 1), TL1's reset switch 1.2 um (1.0 um was late): 4.75 steps on the schematic slice and 4.78 on the drawn one (30 draws each). The recovery bench at slow then gave 23 wrong decisions of 60, after steps down from the top of the range, and 1 with the loads back at 0.13 um; only with the reset switch back at 1.5 um as well did it give none (each with the 12 um mux, which alone was not the cause). Kept: the filter, the mux and the regen; the loads and the reset switch went back.
- TL1's input pair 8/0.2 um, its cross pair 10/0.26 um and the preamplifier's pair 24 um. The shifts predicted 4.8 mV, or 3.2 steps, but the chain bench gave 6 wrong decisions at tap 1, and 15 once the mux was widened. The larger TL1 devices slow TL1's reset and couple its latched state back into the preamplifier.
- TL1's input pair at 4/0.13 um for more tracking gain in the same area, with and without neutralising devices from each preamplifier output to TL1's opposite output. Late or wrong decisions at tap 1 in every form.
- TL1's loads switched off while it latches, so that they no longer fight the cross pair. TL1's common mode then collapsed and TL2 lost its input.

What is left is TL1's tracking gain, which is bounded by how fast the reset must clear a full decision (about 50 ps per e-fold) and by TL1's gm over its output capacitance. More TL1 current would raise both, but the power is within 4% of its limit until the clock tree's excess current (3.39 mA against 1.8 mA) is recovered. It stands in ``signoff/pending`` as offset_spread_steps.

Residual offset of 3 mV in a silent simulation
----------------------------------------------

The selfcal bench's worst residual was 3.01 mV at slow, 1.6 of the 1.87 mV threshold steps of that design, although ngspice devices make no noise in transient. Three parts added up. The threshold step was 1.84 to 1.91 mV, larger than the DC step, because of the vbn kick above. The search's last bit leaves up to one step on one side. The MSB's carry is the largest step error of the DAC, since code 16 against code 15 weighs 16 units against 15 others and the 0.5/8 um units differ by about 5% each, which makes that one step about 27% uncertain; the worst draws had their final code next to 15 or 16. The majority plays no part without noise, and the replica's offset only scales every step of the die alike. With the sampled gain restored and the smaller step, the worst residual of the 30 draws was 1.9 mV at slow on the drawn slice with the longer loads; the README gives the CI run's figure for the signed-off design.

Trim step at tap 1
------------------

On the drawn slice with 0.16 um preamplifier loads the threshold step was 1.93 mV at tap 1 at typ, against 1.52 to 1.70 mV at taps 8 and 15 and 1.35 to 1.70 mV at slow and fast. With the loads back at 0.13 um, tap 1 reads 1.23 mV at fast and 1.70 mV at typ. The thresholds at codes 16 and 15 lie symmetric about the tap (-0.97 and +0.97 mV), so the trim current there moves the decision by more than its DC balance. The schematic slice gives 1.58 mV at the same point. The drawn wiring at tap 1, where the preamplifier's tail has least headroom at typ, is the first suspect. No scaling of the trim unit fitted every corner and tap into 1.3 to 1.7 mV. The tap's own impedance turned out to be the lever: with the 25 ohm ladder units below, tap 1 reads 1.70 mV at slow, 1.64 at typ and 1.46 at fast, and taps 8 and 15 1.52 to 1.70 mV (trimstep bench, extracted slice). 16.7 ohm units moved tap 15 at fast to 1.17 mV, so the step still depends on the ladder by more than its 2.4% share of the LSB.

Taps kicked at half a period of lead
------------------------------------

The recovery bench changed each level 0.1 ns before the clock pin's falling edge, so at slow a level led its sample by about 0.59 ns. With each level passed on at the slices' rising edge instead, half a period before the sample, the recovery bench at slow gave 30 wrong decisions of 60, and a tap was 7.87 mV from rest at a sampling instant. The kick bench with the same timing (``make bench-kick CORNER=slow``) showed tap 8 5.6 mV above rest at the sampling instant after a step from 0.74 V, with 2 of its 4 decisions wrong. Its probes showed the kick of all fifteen preamplifiers peaking at 17 mV about 0.2 ns after the step and decaying with a time constant near 0.35 ns, while the preamplifiers' outputs were still moving. Two trials on a copy of the kick deck at slow:

- Cross-coupled neutralising capacitors of 5 and 10 fF from each preamplifier output to the opposite input, on every slice, cut tap 8's deviation to 4.5 and 3.1 mV, because the gate-source charge of the tap-side device is left.
- Ladder units of 25 ohm (16 um wide, 100 ohm at mid-scale) halve both the kick and its time constant. Tap 8 is 1.42 mV from rest at slow, 1.04 at typ and 0.90 at fast, and the recovery bench at slow gives 0 wrong decisions, with the worst tap 2.93 mV from rest (tap 9, after the step from 1.06 V to tap 1). Of that, about 0.7 mV is the clock edge's own kick, which every cycle has.

The ladder now has 25 ohm units, so the references carry about 0.7 mA (0.3 V over 400 ohm and the bench's two 10 ohm sources). 16.7 ohm units took tap 8 to 0.79 mV, but left the threshold step at tap 15 at fast at 1.17 mV (see "Trim step at tap 1"), so they were not kept. The worst tap stays over the ladder's 2 mV budget and stands in ``signoff/pending`` as ladder_kick. With this ladder the planted bias diode fault (54 units for 45) reads 1.35 to 1.46 mV in the trimstep bench, inside the 1.3 to 1.7 mV of its rows, so it is no longer caught and stands in ``signoff/pending`` as a listed miss.

At ss with 1.08 V and 125 C the recovery bench with the same ladder gives 51 wrong decisions of 60, with the taps within 2.78 mV of rest. Some codes are two away from ideal, and even full-scale levels after a step read one code off. There the front end itself does not recover within half a period. No row of the specification binds at that crossing.

