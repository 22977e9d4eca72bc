humtri_tl2 block bench
.param vdd=1.2
.param vbig=0.3
.param vsmall=0.03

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

* TL1 OUTPUT IMITATION
* Zero until the first full cycle for the common mode, then a latched level while clk is low
* and a small tracking level of the next sign while clk is high, through the triode load.
vcm cm 0 {vdd-0.25}
vdif dif 0 pwl(0 0 1.75n 0 1.77n {vbig} 2.25n {vbig} 2.27n {-vsmall} 2.75n {-vsmall} 2.77n {-vbig}
+ 3.25n {-vbig} 3.27n {vsmall} 3.75n {vsmall} 3.77n {vbig} 4.25n {vbig} 4.27n {-vsmall})
ep l1s_p cm dif 0 0.5
en l1s_n cm dif 0 -0.5
rp l1s_p l1_p 5k
rn l1s_n l1_n 5k

* DEVICE AND NEXT STAGE
xdut l1_p l1_n l2_p l2_n clk clkb vbn vdd 0 humtri_tl2
xrg l2_p l2_n rg_p rg_n clk clkb vdd 0 humtri_regen

.save v(l2_p) v(l2_n) v(vdd) i(vsup)

.control
set num_threads=1
tran 1p 4.3n
meas tran cm_p find v(l2_p) at=1.19n
meas tran cm_n find v(l2_n) at=1.19n
meas tran vsupply find v(vdd) at=1.19n
let d2 = v(l2_p) - v(l2_n)
meas tran sw2 find d2 at=2.7n
meas tran sw3 find d2 at=3.7n
let vocm = (cm_p + cm_n) / 2
let drop = vsupply - vocm
let swing = min(sw2, -sw3)
echo "tl2_vocm = $&vocm"
echo "tl2_cm_drop = $&drop"
echo "tl2_swing = $&swing"
* batch mode would run the analysis again after this block
quit
.endc
.end
