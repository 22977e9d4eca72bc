humtri tone bench: calibrate, then 64 coherent samples of a near-Nyquist tone at 1 GS/s
.param vdd=1.2 vrefp=1.05 vrefn=0.75
.param clk_period=1n cal_period=2.02n
.include spice/humtri_slice.spice
.include spice/humtri_adc.spice
.include benches/common/humtri_cal_cosim.inc
.include benches/common/macro_harness.inc

* INPUT
* The levels follow the simulated ladder ends, so each overdrive sits on the tap of this corner.
bstim stim 0 v = v(vrefn) + (v(vrefp) - v(vrefn)) * v(vfrac) + v(vdelta)
rvin stim vin 50

* TONE
* 31 cycles in 64 samples (484.375 MHz), 0.49 of the ladder span peak, so just inside full scale. It
* starts once the calibration is over, which the convert bench shows by 150 ns; before that the input
* rests at mid-scale.
vfrac vfrac 0 sin(0.5 0.49 484.375meg 155.9n 0 0)
vdelta vdelta 0 0

.save v(vin) v(xadc.clk8) v(code0) v(code1) v(code2) v(code3) v(cal_done) v(vdd)
+ v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7) v(xadc.tap8)
+ v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15)

* TAPS
.meas tran tap1_v avg v(xadc.tap1) from=155.9n to=223.9n
.meas tran tap2_v avg v(xadc.tap2) from=155.9n to=223.9n
.meas tran tap3_v avg v(xadc.tap3) from=155.9n to=223.9n
.meas tran tap4_v avg v(xadc.tap4) from=155.9n to=223.9n
.meas tran tap5_v avg v(xadc.tap5) from=155.9n to=223.9n
.meas tran tap6_v avg v(xadc.tap6) from=155.9n to=223.9n
.meas tran tap7_v avg v(xadc.tap7) from=155.9n to=223.9n
.meas tran tap8_v avg v(xadc.tap8) from=155.9n to=223.9n
.meas tran tap9_v avg v(xadc.tap9) from=155.9n to=223.9n
.meas tran tap10_v avg v(xadc.tap10) from=155.9n to=223.9n
.meas tran tap11_v avg v(xadc.tap11) from=155.9n to=223.9n
.meas tran tap12_v avg v(xadc.tap12) from=155.9n to=223.9n
.meas tran tap13_v avg v(xadc.tap13) from=155.9n to=223.9n
.meas tran tap14_v avg v(xadc.tap14) from=155.9n to=223.9n
.meas tran tap15_v avg v(xadc.tap15) from=155.9n to=223.9n

.control
set num_threads=1
tran 20p 226.9n
linearize v(vin) v(xadc.clk8) v(code0) v(code1) v(code2) v(code3) v(cal_done)
wrdata tone.dat v(vin) v(xadc.clk8) v(code0) v(code1) v(code2) v(code3) v(cal_done)
* batch mode would run the analysis again after this block
quit
.endc
.end
