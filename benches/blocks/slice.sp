humtri_slice block bench: one comparator at tap 8 with a slow ramp across its threshold
.param vdd=1.2 vrefp=1.05 vrefn=0.75
.include spice/humtri_slice.spice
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
vclk clksrc 0 pulse(0 {vdd} 0.48n 40p 40p 0.46n 1n)
rclk clksrc clk 50
vclkb clkbsrc 0 pulse({vdd} 0 0.48n 40p 40p 0.46n 1n)
rclkb clkbsrc clkb 50
cclk clk 0 20f
cclkb clkb 0 20f
* trim code 16, cal low
vcal cal 0 0
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
* input ramps from tap8 - 30 mV to tap8 + 30 mV over 60 ns, 1 mV a clock cycle
bstim stim 0 v = v(tap8) - 30m + 60m * min(max((time - 2n) / 60n, 0), 1)
rvin stim vin 50
xs vin tap8 cal trim4 trim3 trim2 trim1 trim0 clk clkb vbn vbt dout vdd 0 humtri_slice
xld ld dout vbench 0 sg13g2_inv_1
cwd dout 0 10f
.control
set num_threads=1
tran 20p 64n
* the search starts at 4 ns, past the first decisions, which start the SR latch from an undefined state
meas tran trip_time when v(dout)=0.6 rise=1 td=4n
* dout rises after the rising clock edge that follows the deciding falling edge,
* so the threshold is read at the first falling edge past trip_time - 1.5 ns
let search = trip_time - 1.5n
meas tran sample_time when v(clk)=0.6 fall=1 td=$&search
meas tran slice_current avg i(vsup) from=4n to=64n
meas tran supply_voltage avg v(vdd) from=4n to=64n
let trip_mv = (sample_time - 2n) / 60n * 60 - 30
let slice_power_uw = -slice_current * supply_voltage * 1e6
print trip_mv slice_power_uw
* batch mode would run the analysis again after this block
quit
.endc
.end
