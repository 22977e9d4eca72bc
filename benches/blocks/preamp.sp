humtri_preamp block bench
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
* 50 ohm sources at the tap common mode, 1 V differential in ac
vcm cm 0 {tap}
vip sp cm dc 0 ac 0.5
vin sn cm dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

xdut inp inn pa_p pa_n vbn vdd 0 humtri_preamp

* LOADS
* Trim DAC at code 16 through the bit buffers
vcode code 0 0
vone one 0 {vdd}
xb4 one t4 t4b vdd 0 humtri_dbuf
xb3 code t3 t3b vdd 0 humtri_dbuf
xb2 code t2 t2b vdd 0 humtri_dbuf
xb1 code t1 t1b vdd 0 humtri_dbuf
xb0 code t0 t0b vdd 0 humtri_dbuf
xdac pa_p pa_n t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b vbt 0 humtri_trimdac
* TL1 input pair gates, estimated, and about 10 um of wire each
ctl1p pa_p 0 8f
ctl1n pa_n 0 8f
cwp pa_p 0 2f
cwn pa_n 0 2f

.control
set num_threads=1
op
let preamp_vocm = (v(pa_p)+v(pa_n))/2
let preamp_tail_vds = v(xdut.tail)
print preamp_vocm preamp_tail_vds
ac dec 50 1e7 1e11
let gain = mag(v(pa_p)-v(pa_n))
meas ac preamp_gain find gain at=1e7
let corner = preamp_gain/sqrt(2)
meas ac bandwidth_hz when gain=corner
let preamp_bw_ghz = bandwidth_hz/1e9
print preamp_bw_ghz
.endc
.end
