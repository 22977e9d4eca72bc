humtri_regen block bench
.param vdd=1.2
.param vbig=0.3
.param vsmall=0.03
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

* TL1 OUTPUT IMITATION
* A latched level while clk is low and a small level of the next sign while clk is high, through
* the triode load. TL2 then presents its own levels to the regenerative latch at each corner.
vcm cm 0 {vdd-0.25}
vdif dif 0 pwl(0 0 1.75n 0 1.77n {vbig} 2.25n {vbig} 2.27n {-vsmall} 2.75n {-vsmall} 2.77n {-vbig}
+ 3.25n {-vbig} 3.27n {vsmall} 3.75n {vsmall} 3.77n {vbig} 4.25n {vbig} 4.27n {-vsmall})
ep l1s_p cm dif 0 0.5
en l1s_n cm dif 0 -0.5
rp l1s_p l1_p 5k
rn l1s_n l1_n 5k

* DEVICES
xtl2 l1_p l1_n l2_p l2_n clk clkb vbn vdd 0 humtri_tl2
xdut l2_p l2_n rg_p rg_n clk clkb vdd 0 humtri_regen
xsr rg_p rg_n dout doutb vdd 0 humtri_srlatch

* DOUT LOAD
* A kit inverter input and an estimate of 10 fF of wire.
xload y dout vdd 0 sg13g2_inv_1
cwire dout 0 10f

.save v(clk) v(rg_p) v(rg_n) v(dout) v(vdd) i(vsup)

.control
set num_threads=1
tran 1p 5.2n
meas tran vsupply find v(vdd) at=1n
let half = vsupply / 2
let high = vsupply * 0.9
let low = vsupply * 0.1

* Decisions: positive at 2.2 ns, negative at 3.2 ns, positive at 4.2 ns.
meas tran tr1 trig v(clk) val=$&half rise=3 targ v(rg_p) val=$&half td=2.2n rise=1
meas tran tr2 trig v(clk) val=$&half rise=4 targ v(rg_n) val=$&half td=3.2n rise=1
meas tran tv1 trig v(clk) val=$&half rise=4 targ v(dout) val=$&half td=3.2n fall=1
meas tran tv2 trig v(clk) val=$&half rise=5 targ v(dout) val=$&half td=4.2n rise=1
meas tran th1 trig v(clk) val=$&half rise=4 targ v(dout) val=$&high td=3.2n fall=1
meas tran th2 trig v(clk) val=$&half rise=5 targ v(dout) val=$&low td=4.2n rise=1
let regen = max(tr1, tr2) * 1e12
let valid = max(tv1, tv2) * 1e12
let hold = min(th1, th2) * 1e12
echo "regen_time_ps = $&regen"
echo "dout_valid_ps = $&valid"
echo "dout_hold_ps = $&hold"
meas tran isup avg i(vsup) from=2.2n to=4.2n
* batch mode would run the analysis again after this block
quit
.endc
.end
