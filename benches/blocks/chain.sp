humtri latch chain bench: one slice at tap 8, 1 mV and 50 mV input-referred overdrives of alternating sign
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
* The slice's clk rises at k + 0.5 ns and falls, sampling, at k + 1 ns. clkout is the macro's
* buffered copy of a slice clock, on whose falling edge the logic registers dout.
vclk clksrc 0 pulse(0 {vdd} 0.48n 40p 40p 0.46n 1n)
rclk clksrc clk 50
vclkb clkbsrc 0 pulse({vdd} 0 0.48n 40p 40p 0.46n 1n)
rclkb clkbsrc clkb 50
cclk clk 0 20f
cclkb clkb 0 20f
xclkout clk clkout clkout_b vdd 0 humtri_dbuf
cclkout clkout 0 20f

* TRIM CODE 16, CAL LOW
vcal cal 0 0
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* INPUT
* The overdrives are input-referred: they are taken from the slice's threshold, which a bisection of
* a held input finds first (vofs). At code 16 the threshold lies about half a trim step below the tap,
* so an overdrive taken from the tap would be 1.75 mV on one side and 0.25 mV on the other.
* Sample k sees the threshold plus an overdrive that changes sign every cycle, set 0.6 ns before its
* edge: 10 samples at 1 mV, then 4 at 50 mV, after one at -50 mV. vsel holds the overdrive off
* during the search.
vofs ofs 0 0
vsel sel 0 0
bstim stim 0 v = v(tap8) + v(ofs) + v(sel) * v(delta)
rvin stim vin 50
vdelta delta 0 pwl(
+ 0.000n -0.050000 3.400n -0.050000 3.430n 0.001000 4.400n 0.001000
+ 4.430n -0.001000 5.400n -0.001000 5.430n 0.001000 6.400n 0.001000
+ 6.430n -0.001000 7.400n -0.001000 7.430n 0.001000 8.400n 0.001000
+ 8.430n -0.001000 9.400n -0.001000 9.430n 0.001000 10.400n 0.001000
+ 10.430n -0.001000 11.400n -0.001000 11.430n 0.001000 12.400n 0.001000
+ 12.430n -0.001000 13.400n -0.001000 13.430n 0.050000 14.400n 0.050000
+ 14.430n -0.050000 15.400n -0.050000 15.430n 0.050000 16.400n 0.050000
+ 16.430n -0.050000)

xs vin tap8 cal trim4 trim3 trim2 trim1 trim0 clk clkb vbn vbt dout vdd 0 humtri_slice
xld ld dout vbench 0 sg13g2_inv_1
cwd dout 0 10f

.control
set num_threads=1
save v(dout) v(clk) v(clkout) v(vdd) i(vsup)

* THRESHOLD
* Bisection of the held input over +-30 mV around the tap, 10 steps to 0.06 mV, as the selfcal bench
* finds a threshold. The bounds live in shell variables, since each tran opens a new plot.
set low = -0.030
set high = 0.030
repeat 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vofs dc = $middle
  tran 20p 4.6n
  meas tran supply find v(vdd) at=2n
  meas tran decision avg v(dout) from=4.0n to=4.5n
  if decision gt supply / 2
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let threshold = ($low + $high) / 2
set threshold = "$&threshold"
let threshold_from_tap_mv = 1000 * threshold
print threshold_from_tap_mv

* CHAIN
alter vofs dc = $threshold
alter vsel dc = 1
tran 5p 20n
meas tran supply find v(vdd) at=2n
let half = supply / 2

* DECISIONS
* Sample k is decided after the rising edge at k + 1.5 ns and registered on clkout's falling edge
* after it. dout must have settled at its new level by then, or the decision counts as late.
meas tran rise1 when v(clk)=half rise=1 td=4.30n
meas tran capture1 when v(clkout)=half fall=1 td=4.50n
meas tran valid1 when v(dout)=half rise=1 td=4.30n
meas tran level1 find v(dout) at=capture1
let late1 = abs((level1 gt half) - 1)
let valid_ps1 = (valid1 - rise1) * 1e12
let margin_ps1 = (capture1 - valid1) * 1e12
meas tran rise2 when v(clk)=half rise=1 td=5.30n
meas tran capture2 when v(clkout)=half fall=1 td=5.50n
meas tran valid2 when v(dout)=half fall=1 td=5.30n
meas tran level2 find v(dout) at=capture2
let late2 = abs((level2 gt half) - 0)
let valid_ps2 = (valid2 - rise2) * 1e12
let margin_ps2 = (capture2 - valid2) * 1e12
meas tran rise3 when v(clk)=half rise=1 td=6.30n
meas tran capture3 when v(clkout)=half fall=1 td=6.50n
meas tran valid3 when v(dout)=half rise=1 td=6.30n
meas tran level3 find v(dout) at=capture3
let late3 = abs((level3 gt half) - 1)
let valid_ps3 = (valid3 - rise3) * 1e12
let margin_ps3 = (capture3 - valid3) * 1e12
meas tran rise4 when v(clk)=half rise=1 td=7.30n
meas tran capture4 when v(clkout)=half fall=1 td=7.50n
meas tran valid4 when v(dout)=half fall=1 td=7.30n
meas tran level4 find v(dout) at=capture4
let late4 = abs((level4 gt half) - 0)
let valid_ps4 = (valid4 - rise4) * 1e12
let margin_ps4 = (capture4 - valid4) * 1e12
meas tran rise5 when v(clk)=half rise=1 td=8.30n
meas tran capture5 when v(clkout)=half fall=1 td=8.50n
meas tran valid5 when v(dout)=half rise=1 td=8.30n
meas tran level5 find v(dout) at=capture5
let late5 = abs((level5 gt half) - 1)
let valid_ps5 = (valid5 - rise5) * 1e12
let margin_ps5 = (capture5 - valid5) * 1e12
meas tran rise6 when v(clk)=half rise=1 td=9.30n
meas tran capture6 when v(clkout)=half fall=1 td=9.50n
meas tran valid6 when v(dout)=half fall=1 td=9.30n
meas tran level6 find v(dout) at=capture6
let late6 = abs((level6 gt half) - 0)
let valid_ps6 = (valid6 - rise6) * 1e12
let margin_ps6 = (capture6 - valid6) * 1e12
meas tran rise7 when v(clk)=half rise=1 td=10.30n
meas tran capture7 when v(clkout)=half fall=1 td=10.50n
meas tran valid7 when v(dout)=half rise=1 td=10.30n
meas tran level7 find v(dout) at=capture7
let late7 = abs((level7 gt half) - 1)
let valid_ps7 = (valid7 - rise7) * 1e12
let margin_ps7 = (capture7 - valid7) * 1e12
meas tran rise8 when v(clk)=half rise=1 td=11.30n
meas tran capture8 when v(clkout)=half fall=1 td=11.50n
meas tran valid8 when v(dout)=half fall=1 td=11.30n
meas tran level8 find v(dout) at=capture8
let late8 = abs((level8 gt half) - 0)
let valid_ps8 = (valid8 - rise8) * 1e12
let margin_ps8 = (capture8 - valid8) * 1e12
meas tran rise9 when v(clk)=half rise=1 td=12.30n
meas tran capture9 when v(clkout)=half fall=1 td=12.50n
meas tran valid9 when v(dout)=half rise=1 td=12.30n
meas tran level9 find v(dout) at=capture9
let late9 = abs((level9 gt half) - 1)
let valid_ps9 = (valid9 - rise9) * 1e12
let margin_ps9 = (capture9 - valid9) * 1e12
meas tran rise10 when v(clk)=half rise=1 td=13.30n
meas tran capture10 when v(clkout)=half fall=1 td=13.50n
meas tran valid10 when v(dout)=half fall=1 td=13.30n
meas tran level10 find v(dout) at=capture10
let late10 = abs((level10 gt half) - 0)
let valid_ps10 = (valid10 - rise10) * 1e12
let margin_ps10 = (capture10 - valid10) * 1e12
meas tran rise11 when v(clk)=half rise=1 td=14.30n
meas tran capture11 when v(clkout)=half fall=1 td=14.50n
meas tran valid11 when v(dout)=half rise=1 td=14.30n
meas tran level11 find v(dout) at=capture11
let late11 = abs((level11 gt half) - 1)
let valid_ps11 = (valid11 - rise11) * 1e12
let margin_ps11 = (capture11 - valid11) * 1e12
meas tran rise12 when v(clk)=half rise=1 td=15.30n
meas tran capture12 when v(clkout)=half fall=1 td=15.50n
meas tran valid12 when v(dout)=half fall=1 td=15.30n
meas tran level12 find v(dout) at=capture12
let late12 = abs((level12 gt half) - 0)
let valid_ps12 = (valid12 - rise12) * 1e12
let margin_ps12 = (capture12 - valid12) * 1e12
meas tran rise13 when v(clk)=half rise=1 td=16.30n
meas tran capture13 when v(clkout)=half fall=1 td=16.50n
meas tran valid13 when v(dout)=half rise=1 td=16.30n
meas tran level13 find v(dout) at=capture13
let late13 = abs((level13 gt half) - 1)
let valid_ps13 = (valid13 - rise13) * 1e12
let margin_ps13 = (capture13 - valid13) * 1e12
meas tran rise14 when v(clk)=half rise=1 td=17.30n
meas tran capture14 when v(clkout)=half fall=1 td=17.50n
meas tran valid14 when v(dout)=half fall=1 td=17.30n
meas tran level14 find v(dout) at=capture14
let late14 = abs((level14 gt half) - 0)
let valid_ps14 = (valid14 - rise14) * 1e12
let margin_ps14 = (capture14 - valid14) * 1e12

* FIGURES
let chain_errors = late1 + late2 + late3 + late4 + late5 + late6 + late7 + late8 + late9 + late10 + late11 + late12 + late13 + late14
let small_valid = vector(10)
let small_valid[0] = valid_ps1
let small_valid[1] = valid_ps2
let small_valid[2] = valid_ps3
let small_valid[3] = valid_ps4
let small_valid[4] = valid_ps5
let small_valid[5] = valid_ps6
let small_valid[6] = valid_ps7
let small_valid[7] = valid_ps8
let small_valid[8] = valid_ps9
let small_valid[9] = valid_ps10
let large_valid = vector(4)
let large_valid[0] = valid_ps11
let large_valid[1] = valid_ps12
let large_valid[2] = valid_ps13
let large_valid[3] = valid_ps14
let small_margin = vector(10)
let small_margin[0] = margin_ps1
let small_margin[1] = margin_ps2
let small_margin[2] = margin_ps3
let small_margin[3] = margin_ps4
let small_margin[4] = margin_ps5
let small_margin[5] = margin_ps6
let small_margin[6] = margin_ps7
let small_margin[7] = margin_ps8
let small_margin[8] = margin_ps9
let small_margin[9] = margin_ps10
let dout_valid_1mv_ps = maximum(small_valid)
let dout_valid_large_ps = maximum(large_valid)
let capture_margin_1mv_ps = minimum(small_margin)

* DOUT AGAINST CLKOUT
* The logic's input delays for dout are taken against clkout's rising edge, which lags the slice's
* clk by one buffer: the latest valid time of a 1 mV decision and the earliest change of a 50 mV one.
meas tran clkout_rise when v(clkout)=half rise=1 td=4.30n
let clkout_lag_ps = (clkout_rise - rise1) * 1e12
let dout_delay_max_ps = dout_valid_1mv_ps - clkout_lag_ps
let dout_delay_min_ps = minimum(large_valid) - clkout_lag_ps
meas tran isup avg i(vsup) from=3n to=19n
let slice_current_ua = -isup * 1e6
print chain_errors dout_valid_1mv_ps dout_valid_large_ps capture_margin_1mv_ps slice_current_ua
print clkout_lag_ps dout_delay_max_ps dout_delay_min_ps
* batch mode would run the analysis again after this block
quit
.endc
.end
