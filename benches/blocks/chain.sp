humtri latch chain bench: slices at taps 1, 8 and 15, overdrives of 1, 30 and 50 mV of alternating sign from each threshold
.param vdd=1.2 vrefp=1.05 vrefn=0.75
.include spice/humtri_slice.spice
* The thresholds resolve 0.06 mV, so this bench keeps a tighter tolerance than the macro decks.
.options reltol=1e-4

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
* The slices' clk rises at k + 0.5 ns and falls, sampling, at k + 1 ns. clkout is the macro's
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

* INPUTS
* The overdrives are input-referred: each slice's own threshold, which a bisection of its held input
* finds first (vofs), is added to its tap. At code 16 the threshold lies about half a trim step below
* the tap, so an overdrive taken from the tap would be 1.75 mV on one side and 0.25 mV on the other.
* vsel holds the overdrives off during the search.
vsel sel 0 0
vofs1 ofs1 0 0
bstim1 stim1 0 v = v(tap1) + v(ofs1) + v(sel) * v(delta)
rvin1 stim1 vin1 50
vofs8 ofs8 0 0
bstim8 stim8 0 v = v(tap8) + v(ofs8) + v(sel) * v(delta)
rvin8 stim8 vin8 50
vofs15 ofs15 0 0
bstim15 stim15 0 v = v(tap15) + v(ofs15) + v(sel) * v(delta)
rvin15 stim15 vin15 50

* OVERDRIVES
* Each level is set 0.6 ns before its sampling edge, and the sign changes every cycle, so dout
* crosses in every cycle. After -50 mV held for the edges at 1 to 3 ns, the edges at 4 to 18 ns see
* (mV): +30 -1 +30 -1 +1 -30 +1 -30 +1 -1 +50 -50 +50 -1 +1. A 1 mV sample after a 30 mV one of
* the other sign is the slowest decision, because the preamplifier and TL1 still carry the last one.
vdelta delta 0 pwl(
+ 0.000n -0.050 3.400n -0.050 3.430n 0.030 4.400n 0.030
+ 4.430n -0.001 5.400n -0.001 5.430n 0.030 6.400n 0.030
+ 6.430n -0.001 7.400n -0.001 7.430n 0.001 8.400n 0.001
+ 8.430n -0.030 9.400n -0.030 9.430n 0.001 10.400n 0.001
+ 10.430n -0.030 11.400n -0.030 11.430n 0.001 12.400n 0.001
+ 12.430n -0.001 13.400n -0.001 13.430n 0.050 14.400n 0.050
+ 14.430n -0.050 15.400n -0.050 15.430n 0.050 16.400n 0.050
+ 16.430n -0.001 17.400n -0.001 17.430n 0.001)

* SLICES
* Each slice's supply comes through its own ammeter.
vam1 vdd vdd1 0
xs1 vin1 tap1 cal trim4 trim3 trim2 trim1 trim0 clk clkb vbn vbt dout1 vdd1 0 humtri_slice
xld1 ld1 dout1 vbench 0 sg13g2_inv_1
cwd1 dout1 0 10f
vam8 vdd vdd8 0
xs8 vin8 tap8 cal trim4 trim3 trim2 trim1 trim0 clk clkb vbn vbt dout8 vdd8 0 humtri_slice
xld8 ld8 dout8 vbench 0 sg13g2_inv_1
cwd8 dout8 0 10f
vam15 vdd vdd15 0
xs15 vin15 tap15 cal trim4 trim3 trim2 trim1 trim0 clk clkb vbn vbt dout15 vdd15 0 humtri_slice
xld15 ld15 dout15 vbench 0 sg13g2_inv_1
cwd15 dout15 0 10f

.control
set num_threads=1
save v(dout1) v(dout8) v(dout15) v(clk) v(clkout) v(vdd) i(vam1) i(vam8) i(vam15)

* ENDS OF THE SPAN
alter vofs1 dc = 0.030
alter vofs8 dc = 0.030
alter vofs15 dc = 0.030
tran 20p 4.6n
meas tran supply find v(vdd) at=2n
let half = supply / 2
set half_vdd = "$&half"
meas tran top1 avg v(dout1) from=4.0n to=4.5n
meas tran top8 avg v(dout8) from=4.0n to=4.5n
meas tran top15 avg v(dout15) from=4.0n to=4.5n
let misread = (top1 lt half) + (top8 lt half) + (top15 lt half)
if misread gt 0
  echo Error: a slice reads 0 at +30 mV from its tap
  quit
end
destroy all
alter vofs1 dc = -0.030
alter vofs8 dc = -0.030
alter vofs15 dc = -0.030
tran 20p 4.6n
meas tran bottom1 avg v(dout1) from=4.0n to=4.5n
meas tran bottom8 avg v(dout8) from=4.0n to=4.5n
meas tran bottom15 avg v(dout15) from=4.0n to=4.5n
let misread = (bottom1 gt $half_vdd) + (bottom8 gt $half_vdd) + (bottom15 gt $half_vdd)
if misread gt 0
  echo Error: a slice reads 1 at -30 mV from its tap
  quit
end
destroy all

* THRESHOLDS
* Ten steps over +-30 mV leave 0.059 mV between the bounds, as the selfcal bench finds a threshold.
* The bounds are kept in shell variables because every tran opens a new plot.
set low1 = -0.030
set high1 = 0.030
set low8 = -0.030
set high8 = 0.030
set low15 = -0.030
set high15 = 0.030
repeat 10
  let middle1 = ($low1 + $high1) / 2
  set middle1 = "$&middle1"
  let middle8 = ($low8 + $high8) / 2
  set middle8 = "$&middle8"
  let middle15 = ($low15 + $high15) / 2
  set middle15 = "$&middle15"
  alter vofs1 dc = $middle1
  alter vofs8 dc = $middle8
  alter vofs15 dc = $middle15
  tran 20p 4.6n
  meas tran decision1 avg v(dout1) from=4.0n to=4.5n
  meas tran decision8 avg v(dout8) from=4.0n to=4.5n
  meas tran decision15 avg v(dout15) from=4.0n to=4.5n
  if decision1 gt $half_vdd
    set high1 = "$middle1"
  else
    set low1 = "$middle1"
  end
  if decision8 gt $half_vdd
    set high8 = "$middle8"
  else
    set low8 = "$middle8"
  end
  if decision15 gt $half_vdd
    set high15 = "$middle15"
  else
    set low15 = "$middle15"
  end
  destroy all
end
let threshold1 = ($low1 + $high1) / 2
set threshold1 = "$&threshold1"
let threshold8 = ($low8 + $high8) / 2
set threshold8 = "$&threshold8"
let threshold15 = ($low15 + $high15) / 2
set threshold15 = "$&threshold15"
let threshold_from_tap_mv_tap1 = 1000 * $threshold1
let threshold_from_tap_mv_tap8 = 1000 * $threshold8
let threshold_from_tap_mv_tap15 = 1000 * $threshold15
print threshold_from_tap_mv_tap1 threshold_from_tap_mv_tap8 threshold_from_tap_mv_tap15

* CHAIN
alter vofs1 dc = $threshold1
alter vofs8 dc = $threshold8
alter vofs15 dc = $threshold15
alter vsel dc = 1
tran 5p 20n
meas tran supply find v(vdd) at=2n
let half = supply / 2

* SAMPLES
* One entry for each sampling edge from 4 ns: the level dout must reach, and whether the overdrive
* is 1 mV (small) or 50 mV (large).
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose small values 0 1 0 1 1 0 1 0 1 1 0 0 0 1 1
compose large values 0 0 0 0 0 0 0 0 0 0 1 1 1 0 0
let chain_errors = 0
let dout_valid_1mv_ps = 0
let dout_valid_large_ps = 0
let capture_margin_1mv_ps = 1e6
let earliest_ps = 1e6
foreach tap 1 8 15
  let chain_errors_tap$tap = 0
  let dout_valid_1mv_ps_tap$tap = 0
  let capture_margin_1mv_ps_tap$tap = 1e6
end

* DECISIONS
* The sample at edge t is decided after the rising edge near t + 0.5 ns and registered on clkout's
* falling edge after it. A decision is wrong or late if dout is not at its level there. Every
* window ends 1 ns after the rising edge, before the next decision can move dout. A dout that
* never crosses in its window while wrong at the capture is timed at the window's end, which bounds
* its valid time from below.
let index = 0
let count = length(expected)
while index lt count
  let edge_time = 4e-9 + index * 1e-9
  let search_start = edge_time + 0.2e-9
  set search_start = "$&search_start"
  let search_stop = edge_time + 0.9e-9
  set search_stop = "$&search_stop"
  let clock_rise = -1
  meas tran clock_rise when v(clk)=half rise=1 td=$search_start to=$search_stop
  if clock_rise lt 0
    echo Error: no rising clk edge after the sampling edge at $&edge_time s
    quit
  end
  set clock_rise = "$&clock_rise"
  let window_end = clock_rise + 1e-9
  set window_end = "$&window_end"
  let capture_time = -1
  meas tran capture_time when v(clkout)=half fall=1 td=$clock_rise to=$window_end
  if capture_time lt 0
    echo Error: no falling clkout edge after the rising clk edge at $clock_rise s
    quit
  end
  set capture_time = "$&capture_time"
  let level_expected = expected[index]
  let is_small = small[index]
  let is_large = large[index]
  if level_expected gt 0
    set direction = rise
  else
    set direction = fall
  end

  foreach tap 1 8 15
    meas tran level_at_capture find v(dout$tap) at=$capture_time
    let wrong = abs((level_at_capture gt half) - level_expected)
    let valid_time = -1
    meas tran valid_time when v(dout$tap)=half $direction=1 td=$clock_rise to=$window_end
    let missing = valid_time lt 0
    let timed = (1 - missing) + missing * wrong
    if missing gt 0
      let valid_time = window_end
      echo sample $&index tap $tap: dout does not cross in its cycle
    end
    let valid_ps = (valid_time - clock_rise) * 1e12
    let margin_ps = (capture_time - valid_time) * 1e12
    let chain_errors = chain_errors + wrong
    let chain_errors_tap$tap = chain_errors_tap$tap + wrong
    echo sample $&index tap $tap expected $&level_expected level $&level_at_capture valid_ps $&valid_ps margin_ps $&margin_ps

    if timed gt 0
      if is_small gt 0
        if valid_ps gt dout_valid_1mv_ps
          let dout_valid_1mv_ps = valid_ps
        end
        if valid_ps gt dout_valid_1mv_ps_tap$tap
          let dout_valid_1mv_ps_tap$tap = valid_ps
        end
        if margin_ps lt capture_margin_1mv_ps
          let capture_margin_1mv_ps = margin_ps
        end
        if margin_ps lt capture_margin_1mv_ps_tap$tap
          let capture_margin_1mv_ps_tap$tap = margin_ps
        end
      end
      if is_large gt 0
        if valid_ps gt dout_valid_large_ps
          let dout_valid_large_ps = valid_ps
        end
      end
    end
    if missing lt 1
      if valid_ps lt earliest_ps
        let earliest_ps = valid_ps
      end
    end
  end
  let index = index + 1
end

* DOUT AGAINST CLKOUT
* The logic's input delays for dout are taken against clkout's rising edge, which lags the slices'
* clk by one buffer: the latest valid time of a 1 mV decision, and the earliest change of dout in
* any sample.
meas tran first_clock_rise when v(clk)=half rise=1 td=4.2n to=4.9n
meas tran clkout_rise when v(clkout)=half rise=1 td=4.2n to=4.9n
let clkout_lag_ps = (clkout_rise - first_clock_rise) * 1e12
let dout_delay_max_ps = dout_valid_1mv_ps - clkout_lag_ps
let dout_delay_min_ps = earliest_ps - clkout_lag_ps

* SUPPLY
meas tran islice1 avg i(vam1) from=3n to=19n
meas tran islice8 avg i(vam8) from=3n to=19n
meas tran islice15 avg i(vam15) from=3n to=19n
let slice_current_ua = (islice1 + islice8 + islice15) / 3 * 1e6

print chain_errors dout_valid_1mv_ps dout_valid_large_ps capture_margin_1mv_ps slice_current_ua
print clkout_lag_ps dout_delay_max_ps dout_delay_min_ps
print chain_errors_tap1 chain_errors_tap8 chain_errors_tap15
print dout_valid_1mv_ps_tap1 dout_valid_1mv_ps_tap8 dout_valid_1mv_ps_tap15
print capture_margin_1mv_ps_tap1 capture_margin_1mv_ps_tap8 capture_margin_1mv_ps_tap15
* batch mode would run the analysis again after this block
quit
.endc
.end
