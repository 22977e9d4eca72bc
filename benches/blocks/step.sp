humtri step bench: slices at taps 1, 8 and 15 on one ladder, full-scale steps to their tap +-9.4 mV at a swept lead
.param vdd=1.2 vrefp=1.05 vrefn=0.75
.include spice/humtri_slice.spice

* SUPPLIES, REFERENCES AND BIAS
vsup vdd 0 {vdd}
vbench vbench 0 {vdd}
vrp refp 0 {vrefp}
rrp refp vrefp 10
vrn refn 0 {vrefn}
rrn refn vrefn 10
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 humtri_ladder
iib vbench ibias 20u
rib vbench ibias 1meg
cib vbench ibias 1p
xbias ibias vbn vbt vdd 0 tap7 tap9 humtri_bias

* CLOCKS
* The slice's clk falls at k + 1 ns, the sampling instant of cycle k.
vclk clksrc 0 pulse(0 {vdd} 0.48n 40p 40p 0.46n 1n)
rclk clksrc clk 50
vclkb clkbsrc 0 pulse({vdd} 0 0.48n 40p 40p 0.46n 1n)
rclkb clkbsrc clkb 50
cclk clk 0 20f
cclkb clkb 0 20f

* TRIM CODE 16, CAL LOW
vcal cal 0 0
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* INPUT
* Each test holds one end of the range for two cycles, then moves to the slice's tap -+9.4 mV a lead
* before the sampling edge; leads 0.35, 0.45, 0.55, 0.65, 0.75, 0.9 ns, from the top and from the
* bottom. The slice at tap 1 sees the largest step from the top (about 290 mV) and the one at tap 15
* the largest from the bottom, as in the recovery bench; tap 8 sees about 160 mV from either end.
bstim8 stim8 0 v = v(vrefn) + (v(vrefp) - v(vrefn)) * v(frac8) + v(delta)
rvin8 stim8 vin8 50
bstim1 stim1 0 v = v(vrefn) + (v(vrefp) - v(vrefn)) * v(frac1) + v(delta)
rvin1 stim1 vin1 50
bstim15 stim15 0 v = v(vrefn) + (v(vrefp) - v(vrefn)) * v(frac15) + v(delta)
rvin15 stim15 vin15 50
* vfrac holds the ends of the range and 0.5 (tap 8) between them; each slice's fraction maps 0.5 on
* to its own tap and keeps the ends, so all three see the same steps at the same instants.
vfrac frac 0 pwl(
+ 0.000n -0.026667 4.500n -0.026667 4.530n 1.033333 6.650n 1.033333
+ 6.680n 0.500000 7.500n 0.500000 7.530n -0.033333 9.650n -0.033333
+ 9.680n 0.500000 10.500n 0.500000 10.530n 1.033333 12.550n 1.033333
+ 12.580n 0.500000 13.500n 0.500000 13.530n -0.033333 15.550n -0.033333
+ 15.580n 0.500000 16.500n 0.500000 16.530n 1.033333 18.450n 1.033333
+ 18.480n 0.500000 19.500n 0.500000 19.530n -0.033333 21.450n -0.033333
+ 21.480n 0.500000 22.500n 0.500000 22.530n 1.033333 24.350n 1.033333
+ 24.380n 0.500000 25.500n 0.500000 25.530n -0.033333 27.350n -0.033333
+ 27.380n 0.500000 28.500n 0.500000 28.530n 1.033333 30.250n 1.033333
+ 30.280n 0.500000 31.500n 0.500000 31.530n -0.033333 33.250n -0.033333
+ 33.280n 0.500000 34.500n 0.500000 34.530n 1.033333 36.100n 1.033333
+ 36.130n 0.500000 37.500n 0.500000 37.530n -0.033333 39.100n -0.033333
+ 39.130n 0.500000)
bfrac8 frac8 0 v = v(frac)
bfrac1 frac1 0 v = pwl(v(frac), -0.033333, -0.033333, 0.5, 0.0625, 1.033333, 1.033333)
bfrac15 frac15 0 v = pwl(v(frac), -0.033333, -0.033333, 0.5, 0.9375, 1.033333, 1.033333)
vdelta delta 0 pwl(
+ 0.000n 0.000000 6.650n 0.000000 6.680n -0.009400 9.650n -0.009400
+ 9.680n 0.009400 12.550n 0.009400 12.580n -0.009400 15.550n -0.009400
+ 15.580n 0.009400 18.450n 0.009400 18.480n -0.009400 21.450n -0.009400
+ 21.480n 0.009400 24.350n 0.009400 24.380n -0.009400 27.350n -0.009400
+ 27.380n 0.009400 30.250n 0.009400 30.280n -0.009400 33.250n -0.009400
+ 33.280n 0.009400 36.100n 0.009400 36.130n -0.009400 39.100n -0.009400
+ 39.130n 0.009400)

xs8 vin8 tap8 cal trim4 trim3 trim2 trim1 trim0 clk clkb vbn vbt dout8 vdd 0 humtri_slice
xld8 ld8 dout8 vbench 0 sg13g2_inv_1
cwd8 dout8 0 10f
xs1 vin1 tap1 cal trim4 trim3 trim2 trim1 trim0 clk clkb vbn vbt dout1 vdd 0 humtri_slice
xld1 ld1 dout1 vbench 0 sg13g2_inv_1
cwd1 dout1 0 10f
xs15 vin15 tap15 cal trim4 trim3 trim2 trim1 trim0 clk clkb vbn vbt dout15 vdd 0 humtri_slice
xld15 ld15 dout15 vbench 0 sg13g2_inv_1
cwd15 dout15 0 10f

.control
set num_threads=1
save v(dout1) v(dout8) v(dout15) v(vin1) v(vin8) v(vin15) v(clk) v(vdd)
tran 10p 43n
* dout holds a sample's decision from about 0.5 ns after the next rising edge until the one after
meas tran supply find v(vdd) at=2n
let half = supply / 2
meas tran d1_top_350ps find v(dout1) at=8.300n
let w1_top_350ps = abs((d1_top_350ps gt half) - 0)
meas tran d1_bottom_350ps find v(dout1) at=11.300n
let w1_bottom_350ps = abs((d1_bottom_350ps gt half) - 1)
meas tran d1_top_450ps find v(dout1) at=14.300n
let w1_top_450ps = abs((d1_top_450ps gt half) - 0)
meas tran d1_bottom_450ps find v(dout1) at=17.300n
let w1_bottom_450ps = abs((d1_bottom_450ps gt half) - 1)
meas tran d1_top_550ps find v(dout1) at=20.300n
let w1_top_550ps = abs((d1_top_550ps gt half) - 0)
meas tran d1_bottom_550ps find v(dout1) at=23.300n
let w1_bottom_550ps = abs((d1_bottom_550ps gt half) - 1)
meas tran d1_top_650ps find v(dout1) at=26.300n
let w1_top_650ps = abs((d1_top_650ps gt half) - 0)
meas tran d1_bottom_650ps find v(dout1) at=29.300n
let w1_bottom_650ps = abs((d1_bottom_650ps gt half) - 1)
meas tran d1_top_750ps find v(dout1) at=32.300n
let w1_top_750ps = abs((d1_top_750ps gt half) - 0)
meas tran d1_bottom_750ps find v(dout1) at=35.300n
let w1_bottom_750ps = abs((d1_bottom_750ps gt half) - 1)
meas tran d1_top_900ps find v(dout1) at=38.300n
let w1_top_900ps = abs((d1_top_900ps gt half) - 0)
meas tran d1_bottom_900ps find v(dout1) at=41.300n
let w1_bottom_900ps = abs((d1_bottom_900ps gt half) - 1)
let wrong_tap1 = w1_top_350ps + w1_bottom_350ps + w1_top_450ps + w1_bottom_450ps + w1_top_550ps + w1_bottom_550ps + w1_top_650ps + w1_bottom_650ps + w1_top_750ps + w1_bottom_750ps + w1_top_900ps + w1_bottom_900ps
meas tran d8_top_350ps find v(dout8) at=8.300n
let w8_top_350ps = abs((d8_top_350ps gt half) - 0)
meas tran d8_bottom_350ps find v(dout8) at=11.300n
let w8_bottom_350ps = abs((d8_bottom_350ps gt half) - 1)
meas tran d8_top_450ps find v(dout8) at=14.300n
let w8_top_450ps = abs((d8_top_450ps gt half) - 0)
meas tran d8_bottom_450ps find v(dout8) at=17.300n
let w8_bottom_450ps = abs((d8_bottom_450ps gt half) - 1)
meas tran d8_top_550ps find v(dout8) at=20.300n
let w8_top_550ps = abs((d8_top_550ps gt half) - 0)
meas tran d8_bottom_550ps find v(dout8) at=23.300n
let w8_bottom_550ps = abs((d8_bottom_550ps gt half) - 1)
meas tran d8_top_650ps find v(dout8) at=26.300n
let w8_top_650ps = abs((d8_top_650ps gt half) - 0)
meas tran d8_bottom_650ps find v(dout8) at=29.300n
let w8_bottom_650ps = abs((d8_bottom_650ps gt half) - 1)
meas tran d8_top_750ps find v(dout8) at=32.300n
let w8_top_750ps = abs((d8_top_750ps gt half) - 0)
meas tran d8_bottom_750ps find v(dout8) at=35.300n
let w8_bottom_750ps = abs((d8_bottom_750ps gt half) - 1)
meas tran d8_top_900ps find v(dout8) at=38.300n
let w8_top_900ps = abs((d8_top_900ps gt half) - 0)
meas tran d8_bottom_900ps find v(dout8) at=41.300n
let w8_bottom_900ps = abs((d8_bottom_900ps gt half) - 1)
let wrong_tap8 = w8_top_350ps + w8_bottom_350ps + w8_top_450ps + w8_bottom_450ps + w8_top_550ps + w8_bottom_550ps + w8_top_650ps + w8_bottom_650ps + w8_top_750ps + w8_bottom_750ps + w8_top_900ps + w8_bottom_900ps
meas tran d15_top_350ps find v(dout15) at=8.300n
let w15_top_350ps = abs((d15_top_350ps gt half) - 0)
meas tran d15_bottom_350ps find v(dout15) at=11.300n
let w15_bottom_350ps = abs((d15_bottom_350ps gt half) - 1)
meas tran d15_top_450ps find v(dout15) at=14.300n
let w15_top_450ps = abs((d15_top_450ps gt half) - 0)
meas tran d15_bottom_450ps find v(dout15) at=17.300n
let w15_bottom_450ps = abs((d15_bottom_450ps gt half) - 1)
meas tran d15_top_550ps find v(dout15) at=20.300n
let w15_top_550ps = abs((d15_top_550ps gt half) - 0)
meas tran d15_bottom_550ps find v(dout15) at=23.300n
let w15_bottom_550ps = abs((d15_bottom_550ps gt half) - 1)
meas tran d15_top_650ps find v(dout15) at=26.300n
let w15_top_650ps = abs((d15_top_650ps gt half) - 0)
meas tran d15_bottom_650ps find v(dout15) at=29.300n
let w15_bottom_650ps = abs((d15_bottom_650ps gt half) - 1)
meas tran d15_top_750ps find v(dout15) at=32.300n
let w15_top_750ps = abs((d15_top_750ps gt half) - 0)
meas tran d15_bottom_750ps find v(dout15) at=35.300n
let w15_bottom_750ps = abs((d15_bottom_750ps gt half) - 1)
meas tran d15_top_900ps find v(dout15) at=38.300n
let w15_top_900ps = abs((d15_top_900ps gt half) - 0)
meas tran d15_bottom_900ps find v(dout15) at=41.300n
let w15_bottom_900ps = abs((d15_bottom_900ps gt half) - 1)
let wrong_tap15 = w15_top_350ps + w15_bottom_350ps + w15_top_450ps + w15_bottom_450ps + w15_top_550ps + w15_bottom_550ps + w15_top_650ps + w15_bottom_650ps + w15_top_750ps + w15_bottom_750ps + w15_top_900ps + w15_bottom_900ps
let wrong = wrong_tap1 + wrong_tap8 + wrong_tap15
print wrong wrong_tap1 wrong_tap8 wrong_tap15
* batch mode would run the analysis again after this block
quit
.endc
.end
