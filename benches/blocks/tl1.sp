humtri_tl1 block bench
.param vdd=1.2
.param vid=14.1m
.param cpa=20f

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
* The input flips sign 80 ps after every rising edge, so each falling edge samples the opposite sign.
vcm cm 0 {vdd-0.15}
vdif dif 0 pwl(0 0 0.3n 0 0.31n {vid} 1.3n {vid} 1.31n {-vid} 2.3n {-vid} 2.31n {vid} 3.3n {vid} 3.31n {-vid})
ep pas cm dif 0 0.5
en nas cm dif 0 -0.5
rp pas pa_p 2k
rn nas pa_n 2k
cp pa_p 0 {cpa}
cn pa_n 0 {cpa}

* DEVICE AND NEXT STAGES
xdut pa_p pa_n l1_p l1_n clk clkb vbn vdd 0 humtri_tl1
xtl2 l1_p l1_n l2_p l2_n clk clkb vbn vdd 0 humtri_tl2
xrg l2_p l2_n rg_p rg_n clk clkb vdd 0 humtri_regen

.save v(l1_p) v(l1_n) v(vdd) i(vsup)

.control
set num_threads=1
tran 1p 4.3n
meas tran cm_p find v(l1_p) at=2.7n
meas tran cm_n find v(l1_n) at=2.7n
let d1 = v(l1_p) - v(l1_n)
meas tran sw2 find d1 at=3.2n
meas tran sw3 find d1 at=4.2n
meas tran vsupply find v(vdd) at=2.7n
let vocm = (cm_p + cm_n) / 2
let drop = vsupply - vocm
let swing = min(sw2, -sw3)
echo "tl1_vocm = $&vocm"
echo "tl1_cm_drop = $&drop"
echo "tl1_swing = $&swing"
* batch mode would run the analysis again after this block
quit
.endc
.end
