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
* Levels change 0.4 ns after the pin's rising edge, as in the macro decks, on the simulated tap 8.
* Sequence: 0.742 quiet, 0.74, tap8+od, 1.06, tap8-od, 0.74, tap8-od, 1.06, tap8+od, 0.74
.param od=9.4m
bstim stim 0 v = v(vrefn) + (v(vrefp) - v(vrefn)) * v(frac) + v(delta)
rvin stim vin 50
vfrac frac 0 pwl(0 -0.026667 4.4n -0.026667 4.43n -0.033333 5.4n -0.033333 5.43n 0.5 6.4n 0.5 6.43n 1.033333
+ 7.4n 1.033333 7.43n 0.5 8.4n 0.5 8.43n -0.033333 9.4n -0.033333 9.43n 0.5 10.4n 0.5 10.43n 1.033333
+ 11.4n 1.033333 11.43n 0.5 12.4n 0.5 12.43n -0.033333)
vdelta delta 0 pwl(0 0 5.4n 0 5.43n {od} 6.4n {od} 6.43n 0 7.4n 0 7.43n {-od} 8.4n {-od} 8.43n 0
+ 9.4n 0 9.43n {-od} 10.4n {-od} 10.43n 0 11.4n 0 11.43n {od} 12.4n {od} 12.43n 0)

xadc vin vrefp vrefn ibias clk cal
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 clkout vdd 0 humtri_adc
cld7 d7 0 10f

.control
set num_threads=1
save v(vdd) v(vin) v(xadc.clk8) v(d7) v(xadc.tap1) v(xadc.tap8) v(xadc.tap15) v(xadc.xs8.pa_p) v(xadc.xs8.pa_n) v(xadc.xs8.l1_p) v(xadc.xs8.l1_n)
tran 5p 14.5n
meas tran rest8 avg v(xadc.tap8) from=3n to=4.3n
meas tran rest1 avg v(xadc.tap1) from=3n to=4.3n
meas tran rest15 avg v(xadc.tap15) from=3n to=4.3n
let dev8 = (v(xadc.tap8) - rest8) * 1000
let dev1 = (v(xadc.tap1) - rest1) * 1000
let dev15 = (v(xadc.tap15) - rest15) * 1000
* sampling edges after each overdrive level: levels at 5.4, 7.4, 9.4, 11.4 ns
meas tran s1 when v(xadc.clk8)=0.6 fall=1 td=5.45n
meas tran s2 when v(xadc.clk8)=0.6 fall=1 td=7.45n
meas tran s3 when v(xadc.clk8)=0.6 fall=1 td=9.45n
meas tran s4 when v(xadc.clk8)=0.6 fall=1 td=11.45n
let lead_ps = (s1 - 5.415n) * 1e12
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
wrdata kick.dat v(vin) v(xadc.clk8) v(d7) dev8 v(xadc.xs8.pa_p) v(xadc.xs8.pa_n) v(xadc.xs8.l1_p) v(xadc.xs8.l1_n)
quit
.endc
.end
