humtri trim step bench: slices at taps 1, 8 and 15, threshold at trim codes 16 and 15 by bisection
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
* Each slice sees its own tap plus its own held offset, so the three bisections run side by side.
vofs1 ofs1 0 0
bstim1 stim1 0 v = v(tap1) + v(ofs1)
rvin1 stim1 vin1 50
vofs8 ofs8 0 0
bstim8 stim8 0 v = v(tap8) + v(ofs8)
rvin8 stim8 vin8 50
vofs15 ofs15 0 0
bstim15 stim15 0 v = v(tap15) + v(ofs15)
rvin15 stim15 vin15 50

* SLICES
xs1 vin1 tap1 cal trim4 trim3 trim2 trim1 trim0 clk clkb vbn vbt dout1 vdd 0 humtri_slice
xld1 ld1 dout1 vbench 0 sg13g2_inv_1
cwd1 dout1 0 10f
xs8 vin8 tap8 cal trim4 trim3 trim2 trim1 trim0 clk clkb vbn vbt dout8 vdd 0 humtri_slice
xld8 ld8 dout8 vbench 0 sg13g2_inv_1
cwd8 dout8 0 10f
xs15 vin15 tap15 cal trim4 trim3 trim2 trim1 trim0 clk clkb vbn vbt dout15 vdd 0 humtri_slice
xld15 ld15 dout15 vbench 0 sg13g2_inv_1
cwd15 dout15 0 10f

.control
set num_threads=1
save v(dout1) v(dout8) v(dout15) v(vdd)

foreach code 16 15

  * CODE 15
  if $code = 15
    alter vt4 dc = 0
    alter vt3 dc = $vdd_level
    alter vt2 dc = $vdd_level
    alter vt1 dc = $vdd_level
    alter vt0 dc = $vdd_level
  end

  * ENDS OF THE SPAN
  alter vofs1 dc = 0.030
  alter vofs8 dc = 0.030
  alter vofs15 dc = 0.030
  tran 20p 4.6n
  meas tran supply find v(vdd) at=2n
  set vdd_level = "$&supply"
  let half = supply / 2
  set half_vdd = "$&half"
  meas tran top1 avg v(dout1) from=4.0n to=4.5n
  meas tran top8 avg v(dout8) from=4.0n to=4.5n
  meas tran top15 avg v(dout15) from=4.0n to=4.5n
  let misread = (top1 lt half) + (top8 lt half) + (top15 lt half)
  if misread gt 0
    echo Error: at code $code a slice reads 0 at +30 mV from its tap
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
    echo Error: at code $code a slice reads 1 at -30 mV from its tap
    quit
  end
  destroy all

  * BISECTION
  * Ten steps over +-30 mV leave 0.059 mV between the bounds. The bounds are kept in shell
  * variables because every tran opens a new plot.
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
  set threshold1_code$code = "$&threshold1"
  let threshold8 = ($low8 + $high8) / 2
  set threshold8_code$code = "$&threshold8"
  let threshold15 = ($low15 + $high15) / 2
  set threshold15_code$code = "$&threshold15"
end

* FIGURES
* The step is positive when the lower code raises the threshold, as in the trim DAC bench.
let trim_step_mv_tap1 = ($threshold1_code15 - $threshold1_code16) * 1000
let trim_step_mv_tap8 = ($threshold8_code15 - $threshold8_code16) * 1000
let trim_step_mv_tap15 = ($threshold15_code15 - $threshold15_code16) * 1000
let threshold_code16_mv_tap1 = $threshold1_code16 * 1000
let threshold_code16_mv_tap8 = $threshold8_code16 * 1000
let threshold_code16_mv_tap15 = $threshold15_code16 * 1000
print trim_step_mv_tap1 trim_step_mv_tap8 trim_step_mv_tap15
print threshold_code16_mv_tap1 threshold_code16_mv_tap8 threshold_code16_mv_tap15
* batch mode would run the analysis again after this block
quit
.endc
.end
