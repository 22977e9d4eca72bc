humtri convert_mismatch bench: calibrate, then a short ramp at 1 GS/s, with the trim codes and cal_fault
.param vdd=1.2 vrefp=1.05 vrefn=0.75
.param clk_period=1n cal_period=2.02n
.include spice/humtri_slice.spice
.include spice/humtri_adc.spice
.include benches/common/humtri_cal_cosim.inc
.include benches/convert_mismatch_stimulus.inc
.include benches/common/macro_harness.inc

* INPUT
* The levels follow the simulated ladder ends, so each overdrive sits on the tap of this corner.
bstim stim 0 v = v(vrefn) + (v(vrefp) - v(vrefn)) * v(vfrac) + v(vdelta)
rvin stim vin 50

.save v(vin) v(xadc.clk8) v(code0) v(code1) v(code2) v(code3) v(cal_done) v(cal_fault) v(vdd)
+ v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7) v(xadc.tap8)
+ v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35) v(trim36) v(trim37) v(trim38) v(trim39) v(trim40) v(trim41) v(trim42) v(trim43) v(trim44) v(trim45) v(trim46) v(trim47) v(trim48) v(trim49) v(trim50) v(trim51) v(trim52) v(trim53) v(trim54) v(trim55) v(trim56) v(trim57) v(trim58) v(trim59) v(trim60) v(trim61) v(trim62) v(trim63) v(trim64) v(trim65) v(trim66) v(trim67) v(trim68) v(trim69) v(trim70) v(trim71) v(trim72) v(trim73) v(trim74)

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
tran 20p 200.9n

* TRIM CODES AND FAULT AT THE END
let last = length(time) - 1
let half = v(vdd)[last] / 2
let trim_code1 = 16 * (v(trim4)[last] gt half) + 8 * (v(trim3)[last] gt half) + 4 * (v(trim2)[last] gt half) + 2 * (v(trim1)[last] gt half) + 1 * (v(trim0)[last] gt half)
let trim_code2 = 16 * (v(trim9)[last] gt half) + 8 * (v(trim8)[last] gt half) + 4 * (v(trim7)[last] gt half) + 2 * (v(trim6)[last] gt half) + 1 * (v(trim5)[last] gt half)
let trim_code3 = 16 * (v(trim14)[last] gt half) + 8 * (v(trim13)[last] gt half) + 4 * (v(trim12)[last] gt half) + 2 * (v(trim11)[last] gt half) + 1 * (v(trim10)[last] gt half)
let trim_code4 = 16 * (v(trim19)[last] gt half) + 8 * (v(trim18)[last] gt half) + 4 * (v(trim17)[last] gt half) + 2 * (v(trim16)[last] gt half) + 1 * (v(trim15)[last] gt half)
let trim_code5 = 16 * (v(trim24)[last] gt half) + 8 * (v(trim23)[last] gt half) + 4 * (v(trim22)[last] gt half) + 2 * (v(trim21)[last] gt half) + 1 * (v(trim20)[last] gt half)
let trim_code6 = 16 * (v(trim29)[last] gt half) + 8 * (v(trim28)[last] gt half) + 4 * (v(trim27)[last] gt half) + 2 * (v(trim26)[last] gt half) + 1 * (v(trim25)[last] gt half)
let trim_code7 = 16 * (v(trim34)[last] gt half) + 8 * (v(trim33)[last] gt half) + 4 * (v(trim32)[last] gt half) + 2 * (v(trim31)[last] gt half) + 1 * (v(trim30)[last] gt half)
let trim_code8 = 16 * (v(trim39)[last] gt half) + 8 * (v(trim38)[last] gt half) + 4 * (v(trim37)[last] gt half) + 2 * (v(trim36)[last] gt half) + 1 * (v(trim35)[last] gt half)
let trim_code9 = 16 * (v(trim44)[last] gt half) + 8 * (v(trim43)[last] gt half) + 4 * (v(trim42)[last] gt half) + 2 * (v(trim41)[last] gt half) + 1 * (v(trim40)[last] gt half)
let trim_code10 = 16 * (v(trim49)[last] gt half) + 8 * (v(trim48)[last] gt half) + 4 * (v(trim47)[last] gt half) + 2 * (v(trim46)[last] gt half) + 1 * (v(trim45)[last] gt half)
let trim_code11 = 16 * (v(trim54)[last] gt half) + 8 * (v(trim53)[last] gt half) + 4 * (v(trim52)[last] gt half) + 2 * (v(trim51)[last] gt half) + 1 * (v(trim50)[last] gt half)
let trim_code12 = 16 * (v(trim59)[last] gt half) + 8 * (v(trim58)[last] gt half) + 4 * (v(trim57)[last] gt half) + 2 * (v(trim56)[last] gt half) + 1 * (v(trim55)[last] gt half)
let trim_code13 = 16 * (v(trim64)[last] gt half) + 8 * (v(trim63)[last] gt half) + 4 * (v(trim62)[last] gt half) + 2 * (v(trim61)[last] gt half) + 1 * (v(trim60)[last] gt half)
let trim_code14 = 16 * (v(trim69)[last] gt half) + 8 * (v(trim68)[last] gt half) + 4 * (v(trim67)[last] gt half) + 2 * (v(trim66)[last] gt half) + 1 * (v(trim65)[last] gt half)
let trim_code15 = 16 * (v(trim74)[last] gt half) + 8 * (v(trim73)[last] gt half) + 4 * (v(trim72)[last] gt half) + 2 * (v(trim71)[last] gt half) + 1 * (v(trim70)[last] gt half)
let fault_end = v(cal_fault)[last] gt half
print trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 trim_code6 trim_code7 trim_code8 trim_code9 trim_code10 trim_code11 trim_code12 trim_code13 trim_code14 trim_code15
* cal_fault names the node's own vector, so the figure is echoed under that name
echo "cal_fault = $&fault_end"
linearize v(vin) v(xadc.clk8) v(code0) v(code1) v(code2) v(code3) v(cal_done)
wrdata convert_mismatch.dat v(vin) v(xadc.clk8) v(code0) v(code1) v(code2) v(code3) v(cal_done)
* batch mode would run the analysis again after this block
quit
.endc
.end
