humtri latch chain bench
.param vdd=1.2
.param vid=1m
.param cpa=20f
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY AND BIAS
* The 4 pF on vbn stands for the tail gates of the other slices.
vsup vdd 0 {vdd}
ibias vdd vbn 20u
xdiode vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=2
cvbn vbn 0 4p

* CLOCKS
vclk clks 0 pulse(0 {vdd} 0.2n 40p 40p 0.46n 1n)
vclkb clkbs 0 pulse({vdd} 0 0.2n 40p 40p 0.46n 1n)
rclk clks clk 100
rclkb clkbs clkb 100

* PREAMP OUTPUT IMITATION
* The input flips sign 90 ps after every rising edge, so each falling edge samples the opposite sign.
vcm cm 0 {vdd-0.15}
vdif dif 0 pwl(0 {vid}
+ 0.31n {vid} 1.30n {vid}
+ 1.31n {-vid} 2.30n {-vid}
+ 2.31n {vid} 3.30n {vid}
+ 3.31n {-vid} 4.30n {-vid}
+ 4.31n {vid} 5.30n {vid}
+ 5.31n {-vid} 6.30n {-vid}
+ 6.31n {vid} 7.30n {vid}
+ 7.31n {-vid} 8.30n {-vid}
+ 8.31n {vid} 9.30n {vid}
+ 9.31n {-vid} 10.30n {-vid}
+ 10.31n {vid} 11.30n {vid}
+ 11.31n {-vid} 12.30n {-vid}
+ 12.31n {vid} 13.30n {vid})
ep pas cm dif 0 0.5
en nas cm dif 0 -0.5
rp pas pa_p 2k
rn nas pa_n 2k
cp pa_p 0 {cpa}
cn pa_n 0 {cpa}

* CHAIN
xtl1 pa_p pa_n l1_p l1_n clk clkb vbn vdd 0 humtri_tl1
xtl2 l1_p l1_n l2_p l2_n clk clkb vbn vdd 0 humtri_tl2
xrg l2_p l2_n rg_p rg_n clk clkb vdd 0 humtri_regen
xsr rg_p rg_n dout doutb vdd 0 humtri_srlatch

* DOUT LOAD
* A kit inverter input and an estimate of 10 fF of wire.
xload y dout vdd 0 sg13g2_inv_1
cwire dout 0 10f

.save v(dout) v(vdd) i(vsup)

.control
set num_threads=1
tran 1p 12.3n
meas tran vsupply find v(vdd) at=1n
meas tran v1a find v(dout) at=2.57n
meas tran v1b find v(dout) at=3.26n
meas tran v2a find v(dout) at=3.57n
meas tran v2b find v(dout) at=4.26n
meas tran v3a find v(dout) at=4.57n
meas tran v3b find v(dout) at=5.26n
meas tran v4a find v(dout) at=5.57n
meas tran v4b find v(dout) at=6.26n
meas tran v5a find v(dout) at=6.57n
meas tran v5b find v(dout) at=7.26n
meas tran v6a find v(dout) at=7.57n
meas tran v6b find v(dout) at=8.26n
meas tran v7a find v(dout) at=8.57n
meas tran v7b find v(dout) at=9.26n
meas tran v8a find v(dout) at=9.57n
meas tran v8b find v(dout) at=10.26n
meas tran v9a find v(dout) at=10.57n
meas tran v9b find v(dout) at=11.26n
meas tran v10a find v(dout) at=11.57n
meas tran v10b find v(dout) at=12.26n
let errors = 0
let wrong = 0
let errors = errors + (abs(v1a / vsupply - 0) gt 0.5) + (abs(v1b / vsupply - 0) gt 0.5)
let wrong = wrong + (abs(v1b / vsupply - 0) gt 0.5)
let errors = errors + (abs(v2a / vsupply - 1) gt 0.5) + (abs(v2b / vsupply - 1) gt 0.5)
let wrong = wrong + (abs(v2b / vsupply - 1) gt 0.5)
let errors = errors + (abs(v3a / vsupply - 0) gt 0.5) + (abs(v3b / vsupply - 0) gt 0.5)
let wrong = wrong + (abs(v3b / vsupply - 0) gt 0.5)
let errors = errors + (abs(v4a / vsupply - 1) gt 0.5) + (abs(v4b / vsupply - 1) gt 0.5)
let wrong = wrong + (abs(v4b / vsupply - 1) gt 0.5)
let errors = errors + (abs(v5a / vsupply - 0) gt 0.5) + (abs(v5b / vsupply - 0) gt 0.5)
let wrong = wrong + (abs(v5b / vsupply - 0) gt 0.5)
let errors = errors + (abs(v6a / vsupply - 1) gt 0.5) + (abs(v6b / vsupply - 1) gt 0.5)
let wrong = wrong + (abs(v6b / vsupply - 1) gt 0.5)
let errors = errors + (abs(v7a / vsupply - 0) gt 0.5) + (abs(v7b / vsupply - 0) gt 0.5)
let wrong = wrong + (abs(v7b / vsupply - 0) gt 0.5)
let errors = errors + (abs(v8a / vsupply - 1) gt 0.5) + (abs(v8b / vsupply - 1) gt 0.5)
let wrong = wrong + (abs(v8b / vsupply - 1) gt 0.5)
let errors = errors + (abs(v9a / vsupply - 0) gt 0.5) + (abs(v9b / vsupply - 0) gt 0.5)
let wrong = wrong + (abs(v9b / vsupply - 0) gt 0.5)
let errors = errors + (abs(v10a / vsupply - 1) gt 0.5) + (abs(v10b / vsupply - 1) gt 0.5)
let wrong = wrong + (abs(v10b / vsupply - 1) gt 0.5)
* A decision that is right at the hold check but not at the valid check is late, not wrong.
echo "chain_errors = $&errors"
echo "chain_wrong = $&wrong"
meas tran isup avg i(vsup) from=2.2n to=12.2n
let current = -isup * 1e6
echo "chain_current_ua = $&current"
* batch mode would run the analysis again after this block
quit
.endc
.end
