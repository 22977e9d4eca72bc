humtri_trimdac block bench
.param vdd=1.2
.param tap=0.77
.param code=16

vsup vdd 0 {vdd}

* BIAS
ib 0 ibias 20u
rb ibias 0 1meg
cb ibias 0 1p
xbias ibias vbn vbt vdd 0 humtri_bias

* INPUTS
* inp is swept around the tap, inn stays at the tap
vcm cm 0 {tap}
vdiff sp cm dc 0
rsp sp inp 50
rsn cm inn 50

xpa inp inn pa_p pa_n vbn vdd 0 humtri_preamp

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

xdut pa_p pa_n t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b vbt 0 humtri_trimdac

* TL1 input pair gates and wire, estimated
ctl1p pa_p 0 10f
ctl1n pa_n 0 10f

.control
set num_threads=1
* Threshold at each code: the inp - inn that zeroes the preamplifier output
foreach c 0 15 16 31
  alterparam code=$c
  reset
  dc vdiff -0.06 0.06 0.0005
  let vod = v(pa_p)-v(pa_n)
  let vid = v(sp)-v(cm)
  meas dc threshold_code$c find vid when vod=0
  let found = threshold_code$c
  set threshold$c = $&found
end
let trim_step_mv = ($threshold15 - $threshold16)*1e3
let trim_range_mv = ($threshold0 - $threshold31)*1e3/2
let trim_offset16_mv = $threshold16*1e3
print trim_step_mv trim_range_mv trim_offset16_mv
.endc
.end
