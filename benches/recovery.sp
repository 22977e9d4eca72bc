humtri recovery bench: calibrate, then full-scale steps to each tap +-9.4 mV
.param vdd=1.2 vrefp=1.05 vrefn=0.75
.param clk_period=1n cal_period=2.02n
.include spice/humtri_slice.spice
.include spice/humtri_adc.spice
.include benches/common/humtri_cal_cosim.inc
.include benches/recovery_stimulus.inc
.include benches/common/macro_harness.inc

.include benches/common/held_input.inc

.save v(vin) v(xadc.clk8) v(code0) v(code1) v(code2) v(code3) v(cal_done)
+ v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7) v(xadc.tap8)
+ v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15) v(stim)

* TAPS AT REST
* The input waits at one level and cal is low in this window, so every tail node is still.
.meas tran tap1_rest avg v(xadc.tap1) from={rest_from} to={rest_to}
.meas tran tap2_rest avg v(xadc.tap2) from={rest_from} to={rest_to}
.meas tran tap3_rest avg v(xadc.tap3) from={rest_from} to={rest_to}
.meas tran tap4_rest avg v(xadc.tap4) from={rest_from} to={rest_to}
.meas tran tap5_rest avg v(xadc.tap5) from={rest_from} to={rest_to}
.meas tran tap6_rest avg v(xadc.tap6) from={rest_from} to={rest_to}
.meas tran tap7_rest avg v(xadc.tap7) from={rest_from} to={rest_to}
.meas tran tap8_rest avg v(xadc.tap8) from={rest_from} to={rest_to}
.meas tran tap9_rest avg v(xadc.tap9) from={rest_from} to={rest_to}
.meas tran tap10_rest avg v(xadc.tap10) from={rest_from} to={rest_to}
.meas tran tap11_rest avg v(xadc.tap11) from={rest_from} to={rest_to}
.meas tran tap12_rest avg v(xadc.tap12) from={rest_from} to={rest_to}
.meas tran tap13_rest avg v(xadc.tap13) from={rest_from} to={rest_to}
.meas tran tap14_rest avg v(xadc.tap14) from={rest_from} to={rest_to}
.meas tran tap15_rest avg v(xadc.tap15) from={rest_from} to={rest_to}
.meas tran cal_done_s when v(cal_done)={vdd/2} rise=1
.meas tran rest_to param={rest_to}

.control
set num_threads=1
* The stop time is the stimulus file's stimulus_stop.
tran 20p 280.6n
linearize v(vin) v(xadc.clk8) v(code0) v(code1) v(code2) v(code3) v(cal_done) v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7) v(xadc.tap8) v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15) v(stim)
wrdata recovery.dat v(vin) v(xadc.clk8) v(code0) v(code1) v(code2) v(code3) v(cal_done) v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7) v(xadc.tap8) v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15) v(stim)
* batch mode would run the analysis again after this block
quit
.endc
.end
