humtri front end bench
.param vdd=1.2 vrefp=1.05 vrefn=0.75
.param tap=0.77

vsup vdd 0 {vdd}

* BIAS
ib 0 ibias 20u
rb ibias 0 1meg
cb ibias 0 1p
* The trim unit's replica pair on the nominal voltages of taps 7 and 9
vtapa tapa 0 {vrefn+7*(vrefp-vrefn)/16}
vtapb tapb 0 {vrefn+9*(vrefp-vrefn)/16}
xbias ibias vbn vbt vdd 0 tapa tapb humtri_bias

* INPUTS
* vin from 50 ohm, swept around the tap; the tap from its 400 ohm Thevenin source
vtap tapsrc 0 {tap}
rtap tapsrc tap 400
vcm vincm 0 {tap}
vdiff vinsrc vincm dc 0
rvin vinsrc vin 50

* Normal mode at code 16, every control through its buffer
vcal calin 0 0
vone one 0 {vdd}
xcal calin cal cal_b vdd 0 humtri_dbuf
xb4 one t4 t4b vdd 0 humtri_dbuf
xb3 calin t3 t3b vdd 0 humtri_dbuf
xb2 calin t2 t2b vdd 0 humtri_dbuf
xb1 calin t1 t1b vdd 0 humtri_dbuf
xb0 calin t0 t0b vdd 0 humtri_dbuf

xmux vin tap cal cal_b inp inn vdd 0 humtri_inmux
xpa inp inn pa_p pa_n vbn vdd 0 humtri_preamp
xdac pa_p pa_n t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b vbt 0 humtri_trimdac

* TL1 input pair gates and wire, estimated
ctl1p pa_p 0 10f
ctl1n pa_n 0 10f

.control
set num_threads=1

* TAP 1
alterparam tap=0.77
reset
op
let frontend_input_cm_low = (v(inp)+v(inn))/2
let frontend_vocm_low = (v(pa_p)+v(pa_n))/2
let frontend_tail_vds_low = v(xpa.tail)
print frontend_input_cm_low frontend_vocm_low frontend_tail_vds_low
dc vdiff -0.03 0.03 0.0002
let vod = v(pa_p)-v(pa_n)
let vid = v(vinsrc)-v(vincm)
meas dc threshold_low find vid when vod=0
let frontend_offset16_mv_low = threshold_low*1e3
print frontend_offset16_mv_low

* TAP 15
alterparam tap=1.03
reset
op
let frontend_input_cm_high = (v(inp)+v(inn))/2
let frontend_vocm_high = (v(pa_p)+v(pa_n))/2
let frontend_tail_vds_high = v(xpa.tail)
print frontend_input_cm_high frontend_vocm_high frontend_tail_vds_high
dc vdiff -0.03 0.03 0.0002
let vod = v(pa_p)-v(pa_n)
let vid = v(vinsrc)-v(vincm)
meas dc threshold_high find vid when vod=0
let frontend_offset16_mv_high = threshold_high*1e3
print frontend_offset16_mv_high
.endc
.end
