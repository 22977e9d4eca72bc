humtri_ladder block bench
.param vdd=1.2 vrefp=1.05 vrefn=0.75
vrp srcp 0 {vrefp}
rrp srcp vrefp 10
vrn srcn 0 {vrefn}
rrn srcn vrefn 10
xdut vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 humtri_ladder
* the ladder has no supply of its own; vdd only sets the corner
vsup vddnode 0 {vdd}
rsup vddnode 0 1meg
.control
set num_threads=1
op
let lsb = (v(vrefp) - v(vrefn)) / 16
let ideal_lsb = (v(srcp) - v(srcn)) / 16
let ladder_ua = -i(vrp) * 1e6
let tap1_err_mv = (v(tap1) - (v(srcn) + ideal_lsb)) * 1000
let tap8_err_mv = (v(tap8) - (v(srcn) + 8 * ideal_lsb)) * 1000
let tap15_err_mv = (v(tap15) - (v(srcn) + 15 * ideal_lsb)) * 1000
let unit_ohm = lsb / (ladder_ua * 1e-6)
print ladder_ua unit_ohm tap1_err_mv tap8_err_mv tap15_err_mv
print v(tap1) v(tap8) v(tap15)
* batch mode would run the analysis again after this block
quit
.endc
.end
