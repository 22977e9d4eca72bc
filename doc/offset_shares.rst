Offset spread by device group
=============================

Each device group's share of the comparator's offset spread before trim, at trim code 16. This
note is written by `make offset-shares` (the command bench `offsets` of signoff/humtri.toml,
scripts/offset_shares.tcl), and every figure in its table comes from the run below.

The run
-------

- Commit d1103f1, with no uncommitted changes to tracked files, run on 2026-12-25.
- Corner slow (ss, 1.08 V, -40 C, passives wcs),
  with the kit's mismatch sections in place of the corner's nominal ones.
- The slice as signoff gave it ("humtri_slice, extracted by the project", the merged extraction that signoff/humtri.toml names):
  96 MOS devices in the groups below, and 2 dummies whose terminals are all on one net.
- 42 decks of 15 slices, one for each group at each of taps 1, 8 and 15,
  seed 11 in every deck.
- 50.9 CPU minutes of ngspice, 18.8 minutes of wall time, up to 3 runs at once.
- 13 of 4410 reads of dout were undecided (see below).
- This note was rewritten from the run's folder by `scripts/offset_shares.tcl --note` of commit 24b37df (with no uncommitted changes to tracked files) on 2026-12-25.

Sigma is the sample standard deviation of a deck's thresholds, the input less the tap where dout
turns to 1. The share is the group's variance over the variance of "all" at tap 8, which is
8.76 mV (mean -0.03 mV, 15 draws).

===================================== ========== ========== =========== ==================
group                                 tap 1 (mV) tap 8 (mV) tap 15 (mV) share at tap 8 (%)
===================================== ========== ========== =========== ==================
input mux                             0.00       0.00       0.13        0.0
preamplifier pair                     4.12       4.16       4.16        22.6
preamplifier loads                    1.59       1.62       1.63        3.4
preamplifier tail                     0.00       0.00       0.28        0.0
trim DAC (sinks and switches)         0.38       0.39       0.39        0.2
TL1 input pair                        5.14       4.94       4.44        31.8
TL1 cross pair                        5.92       5.59       5.32        40.7
TL1 loads and reset switch            0.93       0.83       0.83        0.9
TL1 tail and clock switches           0.00       0.00       0.33        0.0
TL2 (all)                             0.34       0.36       0.37        0.2
regenerative latch and output latch   0.00       0.00       0.22        0.0
digital buffers                       0.00       0.00       0.00        0.0
bias block (replica pair and mirrors) 0.36       0.39       0.39        0.2
all                                   9.06       8.76       8.41        100.0
===================================== ========== ========== =========== ==================

The groups' shares add up to 100% of the variance of "all". A sigma from 15 draws
is uncertain by about 19% (one standard error), so a share is uncertain by about
twice that, and shares of a few percent do not differ from zero. Thresholds are resolved to a
bracket of 0.75 mV, so a sigma under about 0.4 mV is not resolved: draws within one bracket read
as one threshold.

What was run
------------

For each group, a copy of the netlist keeps the kit's mismatch on that group's devices and turns
it off (`mm_ok=0`) on every other device: the rest of the slice, the bias blocks, the ladder and
the dout loads. The group "all" keeps every device's mismatch on. Each deck holds 15 slices,
each its own draw with its own bias block, so the replica pair's draws are independent too, on
one ladder. Each slice's input is its tap plus a level of its own, through its own 50 ohm; cal is
low, the trim code is 16, the clock is 1 GHz (slice_clocks of scripts/slice_decks.tcl) with each
slice's clocks through their own 50 ohm, and each dout drives an sg13g2_inv_1.

The slices run clocked through one transient, in which each slice bisects its own level,
7 halvings over +-48 mV: the first level (0) is read at the third sample after
the operating point, and each later level is set 0.55 ns before the first of its samples and read
at the second, 1.45 ns after it. The threshold is the middle of the last bracket of 0.75 mV. The
bench fails if a bracket stays wider than 1 mV or touches an end of the span, or if a level read
as 0 lies above one read as 1. A read of dout within a quarter of the supply from its middle is
undecided; a decision that slow comes only with the input at the threshold, so its level, which
must lie inside the bracket, is taken as the threshold.

The three taps of one group hold the same draws (one seed, one device order), so their
differences come from the taps' operating points. A device with `mm_ok=0` takes no random
numbers, so each group's deck holds draws of its own, not those of the deck "all", and the
groups' shares add up to 100% only within their uncertainty.

The selfcal bench's figure of 9.88 mV (30 draws at tap 8) comes from searches that read the
third sample after an operating point. On 20 draws of the group "all" at tap 8 (seed 11, the
design of commit 7c220e4), decks run outside this bench while it was written gave 9.76 mV with
that search, 8.69 mV with the same search read at the thirteenth sample, and 8.81 mV with the
search of this bench, whose thresholds agreed with those of the thirteenth sample within 0.8 mV
(about one bracket) at every draw: between the third and the thirteenth sample most thresholds
moved toward zero. The figures here are those of the clocked slice, after that settling.

Groups
------

The bench finds each group by the nets of its devices in the extracted slice: the input mux (a
drain or source on inp or inn), the preamplifier pair (on xpa_tail, gate on inp or inn), its tail
(the rest on xpa_tail), its loads (the rest on pa_p or pa_n), the trim DAC (on an xdac_ net: the
unit sinks and their switches), TL1's input pair (on xtl1_s1, gate on pa_p or pa_n), its cross
pair (on xtl1_s2, gate on l1_p or l1_n), its tail and clock switches (the rest on xtl1_tail,
xtl1_s1 or xtl1_s2), its loads and reset switch (the rest on l1_p or l1_n), TL2 (on l2_p, l2_n or
an xtl2_ net), the regenerative and output latches (on rg_p, rg_n, dout, doutb or an xrg_ or xsr_
net), the digital buffers (on cal_i, cal_ib or a buffered trim bit), and the bias block (every
device of humtri_bias, its rppd resistor too). Dummies, whose drain, gate and source are one net,
carry no signal; they are off in every group's deck and on in the deck "all".

What was not run
----------------

- The typical and fast corners, and the crossings: slow only.
- Thresholds after trim, and any trim code but 16.
- Noise: ngspice devices make no noise in transient.
- The clock tree and the macro's other slices: each slice has ideal clocks through 50 ohm, and
  its input comes through 50 ohm from its tap.
- The schematic slice: the groups are read from the extracted netlist's nets.
- Pairs of groups together: the table gives no interactions between groups.
