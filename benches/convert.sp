humtri convert bench: calibrate, then a ramp at 1 GS/s
.param vdd=1.2 vrefp=1.05 vrefn=0.75
.param clk_period=1n cal_period=2.02n
.include spice/humtri_slice.spice
.include spice/humtri_adc.spice
.include benches/common/humtri_cal_cosim.inc
.include benches/convert_stimulus.inc
.include benches/common/macro_harness.inc

.save v(vin) v(xadc.clk8) v(code0) v(code1) v(code2) v(code3) v(cal_done) v(cal_fault) i(vsup) v(vdd)
+ v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7) v(xadc.tap8)
+ v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15)

* TAPS AND CALIBRATION TIME
.meas tran tap1_v avg v(xadc.tap1) from={ramp_from} to={stimulus_stop}
.meas tran tap2_v avg v(xadc.tap2) from={ramp_from} to={stimulus_stop}
.meas tran tap3_v avg v(xadc.tap3) from={ramp_from} to={stimulus_stop}
.meas tran tap4_v avg v(xadc.tap4) from={ramp_from} to={stimulus_stop}
.meas tran tap5_v avg v(xadc.tap5) from={ramp_from} to={stimulus_stop}
.meas tran tap6_v avg v(xadc.tap6) from={ramp_from} to={stimulus_stop}
.meas tran tap7_v avg v(xadc.tap7) from={ramp_from} to={stimulus_stop}
.meas tran tap8_v avg v(xadc.tap8) from={ramp_from} to={stimulus_stop}
.meas tran tap9_v avg v(xadc.tap9) from={ramp_from} to={stimulus_stop}
.meas tran tap10_v avg v(xadc.tap10) from={ramp_from} to={stimulus_stop}
.meas tran tap11_v avg v(xadc.tap11) from={ramp_from} to={stimulus_stop}
.meas tran tap12_v avg v(xadc.tap12) from={ramp_from} to={stimulus_stop}
.meas tran tap13_v avg v(xadc.tap13) from={ramp_from} to={stimulus_stop}
.meas tran tap14_v avg v(xadc.tap14) from={ramp_from} to={stimulus_stop}
.meas tran tap15_v avg v(xadc.tap15) from={ramp_from} to={stimulus_stop}
.meas tran cal_done_s when v(cal_done)={vdd/2} rise=1

.control
set num_threads=1
* The stop time is the stimulus file's stimulus_stop.
tran 20p 229.9n

* POWER OVER THE RAMP
meas tran supply_current avg i(vsup) from=155.9n to=226.9n
meas tran supply_voltage avg v(vdd) from=155.9n to=226.9n
let power_mw = -supply_current * supply_voltage * 1000
print power_mw
linearize v(vin) v(xadc.clk8) v(code0) v(code1) v(code2) v(code3) v(cal_done)
wrdata convert.dat v(vin) v(xadc.clk8) v(code0) v(code1) v(code2) v(code3) v(cal_done)
* batch mode would run the analysis again after this block
quit
.endc
.end
