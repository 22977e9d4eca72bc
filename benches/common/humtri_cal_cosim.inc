.subckt humtri_cal_logic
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
+ params: vdd=1.2

* INPUT BRIDGES
* clk, clk_cal and dout pass one bridge with equal delays to keep their relative
* timing. Every bridge and the cosimulation set their delays because XSPICE
* defaults to 1 ns.
alogic_in [
+ clk clk_cal rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14
+ ] [
+ d_clk d_clk_cal d_rst_n d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6
+ d_dout7 d_dout8 d_dout9 d_dout10 d_dout11 d_dout12 d_dout13 d_dout14
+ ] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* COSIMULATION
* Nodes map most significant bit first: din = {dout[14:0], rst_n, clk_cal, clk}
* and dq = {code[3:0], therm[14:0], cal_fault, cal_done, trim[74:0], cal}.
* ngspice lowers the case of sim_args, so the checkout's path must be lower case.
alogic [
+ d_dout14 d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5
+ d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_rst_n d_clk_cal d_clk
+ ] [
+ d_code3 d_code2 d_code1 d_code0 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9
+ d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_cal_fault
+ d_cal_done d_trim74 d_trim73 d_trim72 d_trim71 d_trim70 d_trim69 d_trim68 d_trim67 d_trim66
+ d_trim65 d_trim64 d_trim63 d_trim62 d_trim61 d_trim60 d_trim59 d_trim58 d_trim57 d_trim56
+ d_trim55 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50 d_trim49 d_trim48 d_trim47 d_trim46
+ d_trim45 d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim39 d_trim38 d_trim37 d_trim36
+ d_trim35 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26
+ d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16
+ d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6
+ d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal
+ ] logic_vvp
.model logic_vvp d_cosim simulation="ivlng" delay=5p
+ sim_args=["$ROOT/build/cosim/humtri_cal_cosim.vvp"]

* OUTPUT BRIDGES
alogic_out [
+ d_cal d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_trim6 d_trim7 d_trim8
+ d_trim9 d_trim10 d_trim11 d_trim12 d_trim13 d_trim14 d_trim15 d_trim16 d_trim17 d_trim18
+ d_trim19 d_trim20 d_trim21 d_trim22 d_trim23 d_trim24 d_trim25 d_trim26 d_trim27 d_trim28
+ d_trim29 d_trim30 d_trim31 d_trim32 d_trim33 d_trim34 d_trim35 d_trim36 d_trim37 d_trim38
+ d_trim39 d_trim40 d_trim41 d_trim42 d_trim43 d_trim44 d_trim45 d_trim46 d_trim47 d_trim48
+ d_trim49 d_trim50 d_trim51 d_trim52 d_trim53 d_trim54 d_trim55 d_trim56 d_trim57 d_trim58
+ d_trim59 d_trim60 d_trim61 d_trim62 d_trim63 d_trim64 d_trim65 d_trim66 d_trim67 d_trim68
+ d_trim69 d_trim70 d_trim71 d_trim72 d_trim73 d_trim74 d_cal_done d_cal_fault d_therm0 d_therm1
+ d_therm2 d_therm3 d_therm4 d_therm5 d_therm6 d_therm7 d_therm8 d_therm9 d_therm10 d_therm11
+ d_therm12 d_therm13 d_therm14 d_code0 d_code1 d_code2 d_code3
+ ] [
+ cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18
+ trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28
+ trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38
+ trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48
+ trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58
+ trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68
+ trim69 trim70 trim71 trim72 trim73 trim74 cal_done cal_fault therm0 therm1
+ therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 code0 code1 code2 code3
+ ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.ends humtri_cal_logic
