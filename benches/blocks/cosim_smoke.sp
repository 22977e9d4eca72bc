humtri_cal cosimulation smoke test
.param vdd=1.2
.param lsb=18.75m

* SOURCES
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.3n 40p 40p 0.46n 1n)
vclk_cal clk_cal 0 pulse(0 {vdd} 0.77n 40p 40p 1.01n 2.1n)
vrst rst_n 0 pwl(0 0 10.33n 0 10.37n {vdd})
vin vin 0 pwl(0 {7.5*lsb} 260n {7.5*lsb} 261n {12.5*lsb})

* BEHAVIOURAL COMPARATORS
* Bench only. The input is the tap while cal is high, and each trim step
* lowers the threshold by 1.5 mV around the comparator's own offset.
.subckt bench_comparator t4 t3 t2 t1 t0 cal vin dout params: tap=0 offset=0
bcode code 0 v = 16*u(v(t4)-vdd/2) + 8*u(v(t3)-vdd/2) + 4*u(v(t2)-vdd/2)
+ + 2*u(v(t1)-vdd/2) + u(v(t0)-vdd/2)
bdecide raw 0 v = vdd/2*(1 + tanh(((v(cal) > vdd/2 ? 0 : v(vin) - tap)
+ - offset + (v(code) - 15.5)*1.5m)/0.1m))
rdelay raw dout 1k
cdelay dout 0 300f
.ends bench_comparator

xcomparator1 trim4 trim3 trim2 trim1 trim0 cal vin dout0 bench_comparator tap={1*lsb} offset=-17.6m
xcomparator2 trim9 trim8 trim7 trim6 trim5 cal vin dout1 bench_comparator tap={2*lsb} offset=-11.5m
xcomparator3 trim14 trim13 trim12 trim11 trim10 cal vin dout2 bench_comparator tap={3*lsb} offset=-6.4m
xcomparator4 trim19 trim18 trim17 trim16 trim15 cal vin dout3 bench_comparator tap={4*lsb} offset=-2.9m
xcomparator5 trim24 trim23 trim22 trim21 trim20 cal vin dout4 bench_comparator tap={5*lsb} offset=-0.4m
xcomparator6 trim29 trim28 trim27 trim26 trim25 cal vin dout5 bench_comparator tap={6*lsb} offset=1.0m
xcomparator7 trim34 trim33 trim32 trim31 trim30 cal vin dout6 bench_comparator tap={7*lsb} offset=2.6m
xcomparator8 trim39 trim38 trim37 trim36 trim35 cal vin dout7 bench_comparator tap={8*lsb} offset=4.45m
xcomparator9 trim44 trim43 trim42 trim41 trim40 cal vin dout8 bench_comparator tap={9*lsb} offset=7.1m
xcomparator10 trim49 trim48 trim47 trim46 trim45 cal vin dout9 bench_comparator tap={10*lsb} offset=9.9m
xcomparator11 trim54 trim53 trim52 trim51 trim50 cal vin dout10 bench_comparator tap={11*lsb} offset=13.3m
xcomparator12 trim59 trim58 trim57 trim56 trim55 cal vin dout11 bench_comparator tap={12*lsb} offset=-4.7m
xcomparator13 trim64 trim63 trim62 trim61 trim60 cal vin dout12 bench_comparator tap={13*lsb} offset=16.1m
xcomparator14 trim69 trim68 trim67 trim66 trim65 cal vin dout13 bench_comparator tap={14*lsb} offset=-8.8m
xcomparator15 trim74 trim73 trim72 trim71 trim70 cal vin dout14 bench_comparator tap={15*lsb} offset=18.6m

* LOGIC
.include $ROOT/benches/common/humtri_cal_cosim.inc
xlogic
+ clk clk_cal rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 cal trim0
+ trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10
+ trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20
+ trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30
+ trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40
+ trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50
+ trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60
+ trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70
+ trim71 trim72 trim73 trim74 cal_done cal_fault therm0 therm1 therm2 therm3
+ therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13
+ therm14 code0 code1 code2 code3
+ humtri_cal_logic vdd={vdd}

bcode adc_code 0 v = u(v(code0)-vdd/2) + 2*u(v(code1)-vdd/2) + 4*u(v(code2)-vdd/2) + 8*u(v(code3)-vdd/2)

* MEASUREMENTS
.tran 5p 320n
.meas tran code_k1 find v(xcomparator1.code) at=250n
.meas tran code_k2 find v(xcomparator2.code) at=250n
.meas tran code_k3 find v(xcomparator3.code) at=250n
.meas tran code_k4 find v(xcomparator4.code) at=250n
.meas tran code_k5 find v(xcomparator5.code) at=250n
.meas tran code_k6 find v(xcomparator6.code) at=250n
.meas tran code_k7 find v(xcomparator7.code) at=250n
.meas tran code_k8 find v(xcomparator8.code) at=250n
.meas tran code_k9 find v(xcomparator9.code) at=250n
.meas tran code_k10 find v(xcomparator10.code) at=250n
.meas tran code_k11 find v(xcomparator11.code) at=250n
.meas tran code_k12 find v(xcomparator12.code) at=250n
.meas tran code_k13 find v(xcomparator13.code) at=250n
.meas tran code_k14 find v(xcomparator14.code) at=250n
.meas tran code_k15 find v(xcomparator15.code) at=250n
.meas tran cal_time trig v(rst_n) val={vdd/2} rise=1 targ v(cal_done) val={vdd/2} rise=1
.meas tran cal_lead trig v(cal) val={vdd/2} fall=1 targ v(cal_done) val={vdd/2} rise=1
.meas tran cal_fault find v(cal_fault) at=250n
.meas tran adc_code_low find v(adc_code) at=255n
.meas tran adc_code_high find v(adc_code) at=315n

.control
set num_threads=1
.endc
.end
