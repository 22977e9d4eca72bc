humtri tap kick bench: the macro at trim code 16 without the logic, full-scale steps to tap 8
.param vdd=1.2 vrefp=1.05 vrefn=0.75
.include spice/humtri_slice.spice
.include spice/humtri_adc.spice

* SUPPLIES
vsup vdd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCES AND BIAS
vrp refp 0 {vrefp}
rrp refp vrefp 10
vrn refn 0 {vrefn}
rrn refn vrefn 10
iib vbench ibias 20u
rib vbench ibias 1meg
cib vbench ibias 1p

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 0.98n 40p 40p 0.46n 1n)
rclk clksrc clk 50

* TRIM AT CODE 16, CAL LOW
vcal cal 0 0
vhi hi 0 {vdd}
vlo lo 0 0

* INPUT
* The level table changes 0.1 ns after the pin's rising edge, inside the low phase of the slices' clock
* at every corner.
* Sequence: 0.742 quiet, 0.74, tap8+od, 1.06, tap8-od, 0.74, tap8-od, 1.06, tap8+od, 0.74
.param od=9.4m
.include benches/common/held_input.inc
vfrac vfrac 0 pwl(0 -0.026667 4.1n -0.026667 4.13n -0.033333 5.1n -0.033333 5.13n 0.5 6.1n 0.5 6.13n 1.033333
+ 7.1n 1.033333 7.13n 0.5 8.1n 0.5 8.13n -0.033333 9.1n -0.033333 9.13n 0.5 10.1n 0.5 10.13n 1.033333
+ 11.1n 1.033333 11.13n 0.5 12.1n 0.5 12.13n -0.033333)
vdelta vdelta 0 pwl(0 0 5.1n 0 5.13n {od} 6.1n {od} 6.13n 0 7.1n 0 7.13n {-od} 8.1n {-od} 8.13n 0
+ 9.1n 0 9.13n {-od} 10.1n {-od} 10.13n 0 11.1n 0 11.13n {od} 12.1n {od} 12.13n 0)

xadc vin vrefp vrefn ibias clk cal
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 clkout vdd 0 humtri_adc
cld7 d7 0 10f

.control
set num_threads=1
save v(vdd) v(vin) v(stim) v(xadc.clk8) v(xadc.xs8.xpa_tail) v(xadc.xs8.xpa_vbf) v(xadc.xs8.inn) v(xadc.xs8.inp) v(xadc.tap7) v(xadc.tap9) v(xadc.xs1.xpa_tail) v(xadc.xs15.xpa_tail) v(d7) v(xadc.tap1) v(xadc.tap8) v(xadc.tap15) v(xadc.xs8.pa_p) v(xadc.xs8.pa_n) v(xadc.xs8.l1_p) v(xadc.xs8.l1_n)
tran 5p 14.5n
meas tran rest8 avg v(xadc.tap8) from=3n to=4.1n
meas tran rest1 avg v(xadc.tap1) from=3n to=4.1n
meas tran rest15 avg v(xadc.tap15) from=3n to=4.1n
let dev8 = (v(xadc.tap8) - rest8) * 1000
let dev1 = (v(xadc.tap1) - rest1) * 1000
let dev15 = (v(xadc.tap15) - rest15) * 1000
* sampling edges after each overdrive level: levels at 5.4, 7.4, 9.4, 11.4 ns
meas tran s1 when v(xadc.clk8)=0.6 fall=1 td=5.45n
meas tran s2 when v(xadc.clk8)=0.6 fall=1 td=7.45n
meas tran s3 when v(xadc.clk8)=0.6 fall=1 td=9.45n
meas tran s4 when v(xadc.clk8)=0.6 fall=1 td=11.45n
* the first overdrive level's edge from 0.74 V crosses 0.8 V
meas tran e1 when v(stim)=0.8 rise=1 td=5n
let lead_ps = (s1 - e1) * 1e12
print lead_ps
meas tran dev8_s1 find dev8 at=s1
meas tran dev8_s2 find dev8 at=s2
meas tran dev8_s3 find dev8 at=s3
meas tran dev8_s4 find dev8 at=s4
meas tran dev1_s2 find dev1 at=s2
meas tran dev15_s1 find dev15 at=s1
meas tran dev8_peak max dev8 from=5n to=13n
meas tran dev8_min min dev8 from=5n to=13n
* dout7 holds a decision from the rising edge after its sample until the next one
meas tran dout_s1 find v(d7) at={s1 + 1.3n}
meas tran dout_s2 find v(d7) at={s2 + 1.3n}
meas tran dout_s3 find v(d7) at={s3 + 1.3n}
meas tran dout_s4 find v(d7) at={s4 + 1.3n}
meas tran supply find v(vdd) at=3n
let half = supply / 2
let kick_wrong = abs((dout_s1 gt half) - 1) + abs((dout_s2 gt half) - 0) + abs((dout_s3 gt half) - 0) + abs((dout_s4 gt half) - 1)
print kick_wrong
wrdata kick.dat v(vin) v(xadc.clk8) v(d7) dev8 v(xadc.xs8.pa_p) v(xadc.xs8.pa_n) v(xadc.xs8.l1_p) v(xadc.xs8.l1_n) v(stim) v(xadc.xs8.xpa_tail) v(xadc.xs8.inn) v(xadc.xs8.xpa_vbf) dev1 dev15
quit
.endc
.end
