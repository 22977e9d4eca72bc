humtri_dbuf block bench
.param vdd=1.2
vsup vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 0.2n 40p 40p 0.96n 2n)
xdut a y yb vdd 0 humtri_dbuf
cl y 0 2f
cl2 yb 0 1f
.meas tran tpd_rise trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} rise=1
.meas tran tpd_fall trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} fall=1
.control
set num_threads=1
tran 1p 4n
* batch mode would run the analysis again after this block
quit
.endc
.end
