humtri_trimdac block bench
.param vdd=1.2 vrefp=1.05 vrefn=0.75
.param code=16

* SUPPLIES, REFERENCES AND BIAS
vsup vdd 0 {vdd}
vrp refp 0 {vrefp}
rrp refp vrefp 10
vrn refn 0 {vrefn}
rrn refn vrefn 10
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 humtri_ladder
ib 0 ibias 20u
rb ibias 0 1meg
cb ibias 0 1p
xbias ibias vbn vbt vdd 0 tap7 tap9 humtri_bias

* CODE
* Offset binary, MSB first, through the bit buffers
vb4 c4 0 {vdd*floor(code/16)}
vb3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 c0 0 {vdd*(code-2*floor(code/2))}
xb4 c4 t4 t4b vdd 0 humtri_dbuf
xb3 c3 t3 t3b vdd 0 humtri_dbuf
xb2 c2 t2 t2b vdd 0 humtri_dbuf
xb1 c1 t1 t1b vdd 0 humtri_dbuf
xb0 c0 t0 t0b vdd 0 humtri_dbuf

* PREAMPLIFIERS AT TAPS 1, 8 AND 15
* Each inn sits on its tap, each inp on the tap plus the one swept difference vd.
vdiff vd 0 dc 0
ein1 inp1 tap1 vd 0 1
ein8 inp8 tap8 vd 0 1
ein15 inp15 tap15 vd 0 1
xpa1 inp1 tap1 pa_p1 pa_n1 vbn vdd 0 humtri_preamp
xpa8 inp8 tap8 pa_p8 pa_n8 vbn vdd 0 humtri_preamp
xpa15 inp15 tap15 pa_p15 pa_n15 vbn vdd 0 humtri_preamp
xdac1 pa_p1 pa_n1 t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b vbt 0 humtri_trimdac
xdac15 pa_p15 pa_n15 t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b vbt 0 humtri_trimdac
* The DAC at tap 8 is fed through ammeters, which give I_u as its total current over 31.
vmp pa_p8 dac_p8 0
vmn pa_n8 dac_n8 0
xdac8 dac_p8 dac_n8 t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b vbt 0 humtri_trimdac

* TL1 input pair gates and wire, estimated
ctl1p1 pa_p1 0 10f
ctl1n1 pa_n1 0 10f
ctl1p8 pa_p8 0 10f
ctl1n8 pa_n8 0 10f
ctl1p15 pa_p15 0 10f
ctl1n15 pa_n15 0 10f

.control
set num_threads=1

* UNIT CURRENT
op
let unit = (i(vmp)+i(vmn))/31
let trim_unit_ua = unit*1e6
print trim_unit_ua

* THRESHOLDS
* The threshold of a code is the vd that zeroes the preamplifier's output difference.
let big = 1000
set worst_low = "$&big"
set worst_high = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  reset
  dc vdiff -0.06 0.06 0.0005
  let vod8 = v(pa_p8)-v(pa_n8)
  meas dc threshold_tap8 find v(vd) when vod8=0
  if $c = 15 or $c = 16
    let vod1 = v(pa_p1)-v(pa_n1)
    let vod15 = v(pa_p15)-v(pa_n15)
    meas dc threshold_tap1 find v(vd) when vod1=0
    meas dc threshold_tap15 find v(vd) when vod15=0
    set tap1_code$c = "$&threshold_tap1"
    set tap15_code$c = "$&threshold_tap15"
  end
  set tap8_code$c = "$&threshold_tap8"
  if $c > 0
    let code_step = ($previous - threshold_tap8)*1e3
    if code_step < $worst_low
      set worst_low = "$&code_step"
    end
    if code_step > $worst_high
      set worst_high = "$&code_step"
    end
  end
  set previous = "$&threshold_tap8"
end

* FIGURES
let trim_step_mv_tap1 = ($tap1_code15 - $tap1_code16)*1e3
let trim_step_mv_tap8 = ($tap8_code15 - $tap8_code16)*1e3
let trim_step_mv_tap15 = ($tap15_code15 - $tap15_code16)*1e3
let trim_range_mv_tap8 = ($tap8_code0 - $tap8_code31)*1e3/2
let trim_code_step_min_mv_tap8 = $worst_low
let trim_code_step_max_mv_tap8 = $worst_high
print trim_step_mv_tap1 trim_step_mv_tap8 trim_step_mv_tap15 trim_range_mv_tap8
print trim_code_step_min_mv_tap8 trim_code_step_max_mv_tap8
quit
.endc
.end
