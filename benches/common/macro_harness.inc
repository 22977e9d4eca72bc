* SUPPLIES
* The macro alone is on vsup, so its current is the power figure. Loads and bias have their own rail.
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

* CLOCKS AND RESET
vclk clksrc 0 pulse(0 {vdd} {clk_period/2 - 20p} 40p 40p {clk_period/2 - 40p} {clk_period})
rclk clksrc clk 50
vcal clk_cal 0 pulse(0 {vdd} 0.37n 40p 40p {cal_period/2 - 40p} {cal_period})
vrst rst_n 0 pwl(0 0 5n 0 5.04n {vdd})

* MACRO AND LOGIC
xadc vin vrefp vrefn ibias clk cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44
+ trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14
+ clkout vdd 0 humtri_adc
xlogic clkout clk_cal rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44
+ trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74
+ cal_done cal_fault
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ code0 code1 code2 code3 humtri_cal_logic params: vdd={vdd}

* OUTPUT LOADS
* Each dout drives one kit inverter on the bench rail, with 10 fF of wire.
xld0 ld0 dout0 vbench 0 sg13g2_inv_1
xld1 ld1 dout1 vbench 0 sg13g2_inv_1
xld2 ld2 dout2 vbench 0 sg13g2_inv_1
xld3 ld3 dout3 vbench 0 sg13g2_inv_1
xld4 ld4 dout4 vbench 0 sg13g2_inv_1
xld5 ld5 dout5 vbench 0 sg13g2_inv_1
xld6 ld6 dout6 vbench 0 sg13g2_inv_1
xld7 ld7 dout7 vbench 0 sg13g2_inv_1
xld8 ld8 dout8 vbench 0 sg13g2_inv_1
xld9 ld9 dout9 vbench 0 sg13g2_inv_1
xld10 ld10 dout10 vbench 0 sg13g2_inv_1
xld11 ld11 dout11 vbench 0 sg13g2_inv_1
xld12 ld12 dout12 vbench 0 sg13g2_inv_1
xld13 ld13 dout13 vbench 0 sg13g2_inv_1
xld14 ld14 dout14 vbench 0 sg13g2_inv_1
cw0 dout0 0 10f
cw1 dout1 0 10f
cw2 dout2 0 10f
cw3 dout3 0 10f
cw4 dout4 0 10f
cw5 dout5 0 10f
cw6 dout6 0 10f
cw7 dout7 0 10f
cw8 dout8 0 10f
cw9 dout9 0 10f
cw10 dout10 0 10f
cw11 dout11 0 10f
cw12 dout12 0 10f
cw13 dout13 0 10f
cw14 dout14 0 10f

