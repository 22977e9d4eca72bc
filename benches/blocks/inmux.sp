humtri_inmux block bench
.param vdd=1.2
.param tap=0.77

vsup vdd 0 {vdd}

* Normal mode: cal low through its buffer
vcal calin 0 0
xcal calin cal cal_b vdd 0 humtri_dbuf

* Ladder tap, 400 ohm Thevenin at mid-scale
vtap tapsrc 0 {tap}
rtap tapsrc tap 400

* ON RESISTANCE
* vforce holds 1 mV across the vin path, so its current gives the resistance
vvin vin 0 0.77
vforce vin inp 1m
xdut vin tap cal cal_b inp inn vdd 0 humtri_inmux

* INPUT CAPACITANCE
* A second copy with inp open, driven in ac at the same level
vvin2 vin2 0 dc 0.77 ac 1
xcap vin2 tap cal cal_b inp2 inn2 vdd 0 humtri_inmux

.control
set num_threads=1
dc vvin 0.75 1.05 0.005
let resistance = 1m/abs(i(vforce))
meas dc mux_r_ohm_low find resistance at=0.77
meas dc mux_r_ohm_high find resistance at=1.03
meas dc mux_r_ohm_max max resistance
ac lin 1 100e6 100e6
let mux_cin_ff = imag(-i(vvin2))/(2*pi*100e6)*1e15
print mux_cin_ff
.endc
.end
