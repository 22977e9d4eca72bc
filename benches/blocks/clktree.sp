humtri_clktree block bench
.param vdd=1.2

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* CLOCK SOURCE
vclk clks 0 pulse(0 {vdd} 0.2n 40p 40p 0.46n 1n)
rclk clks clkin 50

xdut clkin clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15 clkb1 clkb2 clkb3 clkb4 clkb5 clkb6 clkb7 clkb8 clkb9 clkb10 clkb11 clkb12 clkb13 clkb14 clkb15 vdd vss humtri_clktree

* SLICE LOADS
* Gates that every slice hangs on clk and clkb (TL1, TL2 and regen switches and tails).
xlc1 vss clk1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn1 vss clkb1 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp1 vdd clkb1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xlc2 vss clk2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn2 vss clkb2 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp2 vdd clkb2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xlc3 vss clk3 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn3 vss clkb3 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp3 vdd clkb3 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xlc4 vss clk4 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn4 vss clkb4 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp4 vdd clkb4 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xlc5 vss clk5 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn5 vss clkb5 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp5 vdd clkb5 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xlc6 vss clk6 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn6 vss clkb6 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp6 vdd clkb6 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xlc7 vss clk7 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn7 vss clkb7 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp7 vdd clkb7 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xlc8 vss clk8 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn8 vss clkb8 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp8 vdd clkb8 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xlc9 vss clk9 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn9 vss clkb9 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp9 vdd clkb9 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xlc10 vss clk10 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn10 vss clkb10 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp10 vdd clkb10 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xlc11 vss clk11 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn11 vss clkb11 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp11 vdd clkb11 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xlc12 vss clk12 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn12 vss clkb12 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp12 vdd clkb12 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xlc13 vss clk13 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn13 vss clkb13 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp13 vdd clkb13 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xlc14 vss clk14 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn14 vss clkb14 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp14 vdd clkb14 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1
xlc15 vss clk15 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xlbn15 vss clkb15 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=1
xlbp15 vdd clkb15 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1

.save v(clkin) v(clk1) v(clkb1) v(clk2) v(clkb2) v(clk3) v(clkb3) v(clk4) v(clkb4) v(clk5) v(clkb5) v(clk6) v(clkb6) v(clk7) v(clkb7) v(clk8) v(clkb8) v(clk9) v(clkb9) v(clk10) v(clkb10) v(clk11) v(clkb11) v(clk12) v(clkb12) v(clk13) v(clkb13) v(clk14) v(clkb14) v(clk15) v(clkb15) v(vdd) i(vsup)

.control
set num_threads=1
tran 1p 4.5n
meas tran vsupply find v(vdd) at=1n
let half = vsupply / 2
let low = vsupply * 0.2
let high = vsupply * 0.8
meas tran tr1 when v(clk1)=$&half td=2.5n rise=1
meas tran tf1 when v(clkb1)=$&half td=2.5n fall=1
meas tran er1 trig v(clk1) val=$&low td=2.5n rise=1 targ v(clk1) val=$&high td=2.5n rise=1
meas tran ef1 trig v(clkb1) val=$&high td=2.5n fall=1 targ v(clkb1) val=$&low td=2.5n fall=1
meas tran eb1 trig v(clkb1) val=$&low td=2.5n rise=1 targ v(clkb1) val=$&high td=2.5n rise=1
meas tran ed1 trig v(clk1) val=$&high td=2.5n fall=1 targ v(clk1) val=$&low td=2.5n fall=1
meas tran tr2 when v(clk2)=$&half td=2.5n rise=1
meas tran tf2 when v(clkb2)=$&half td=2.5n fall=1
meas tran er2 trig v(clk2) val=$&low td=2.5n rise=1 targ v(clk2) val=$&high td=2.5n rise=1
meas tran ef2 trig v(clkb2) val=$&high td=2.5n fall=1 targ v(clkb2) val=$&low td=2.5n fall=1
meas tran eb2 trig v(clkb2) val=$&low td=2.5n rise=1 targ v(clkb2) val=$&high td=2.5n rise=1
meas tran ed2 trig v(clk2) val=$&high td=2.5n fall=1 targ v(clk2) val=$&low td=2.5n fall=1
meas tran tr3 when v(clk3)=$&half td=2.5n rise=1
meas tran tf3 when v(clkb3)=$&half td=2.5n fall=1
meas tran er3 trig v(clk3) val=$&low td=2.5n rise=1 targ v(clk3) val=$&high td=2.5n rise=1
meas tran ef3 trig v(clkb3) val=$&high td=2.5n fall=1 targ v(clkb3) val=$&low td=2.5n fall=1
meas tran eb3 trig v(clkb3) val=$&low td=2.5n rise=1 targ v(clkb3) val=$&high td=2.5n rise=1
meas tran ed3 trig v(clk3) val=$&high td=2.5n fall=1 targ v(clk3) val=$&low td=2.5n fall=1
meas tran tr4 when v(clk4)=$&half td=2.5n rise=1
meas tran tf4 when v(clkb4)=$&half td=2.5n fall=1
meas tran er4 trig v(clk4) val=$&low td=2.5n rise=1 targ v(clk4) val=$&high td=2.5n rise=1
meas tran ef4 trig v(clkb4) val=$&high td=2.5n fall=1 targ v(clkb4) val=$&low td=2.5n fall=1
meas tran eb4 trig v(clkb4) val=$&low td=2.5n rise=1 targ v(clkb4) val=$&high td=2.5n rise=1
meas tran ed4 trig v(clk4) val=$&high td=2.5n fall=1 targ v(clk4) val=$&low td=2.5n fall=1
meas tran tr5 when v(clk5)=$&half td=2.5n rise=1
meas tran tf5 when v(clkb5)=$&half td=2.5n fall=1
meas tran er5 trig v(clk5) val=$&low td=2.5n rise=1 targ v(clk5) val=$&high td=2.5n rise=1
meas tran ef5 trig v(clkb5) val=$&high td=2.5n fall=1 targ v(clkb5) val=$&low td=2.5n fall=1
meas tran eb5 trig v(clkb5) val=$&low td=2.5n rise=1 targ v(clkb5) val=$&high td=2.5n rise=1
meas tran ed5 trig v(clk5) val=$&high td=2.5n fall=1 targ v(clk5) val=$&low td=2.5n fall=1
meas tran tr6 when v(clk6)=$&half td=2.5n rise=1
meas tran tf6 when v(clkb6)=$&half td=2.5n fall=1
meas tran er6 trig v(clk6) val=$&low td=2.5n rise=1 targ v(clk6) val=$&high td=2.5n rise=1
meas tran ef6 trig v(clkb6) val=$&high td=2.5n fall=1 targ v(clkb6) val=$&low td=2.5n fall=1
meas tran eb6 trig v(clkb6) val=$&low td=2.5n rise=1 targ v(clkb6) val=$&high td=2.5n rise=1
meas tran ed6 trig v(clk6) val=$&high td=2.5n fall=1 targ v(clk6) val=$&low td=2.5n fall=1
meas tran tr7 when v(clk7)=$&half td=2.5n rise=1
meas tran tf7 when v(clkb7)=$&half td=2.5n fall=1
meas tran er7 trig v(clk7) val=$&low td=2.5n rise=1 targ v(clk7) val=$&high td=2.5n rise=1
meas tran ef7 trig v(clkb7) val=$&high td=2.5n fall=1 targ v(clkb7) val=$&low td=2.5n fall=1
meas tran eb7 trig v(clkb7) val=$&low td=2.5n rise=1 targ v(clkb7) val=$&high td=2.5n rise=1
meas tran ed7 trig v(clk7) val=$&high td=2.5n fall=1 targ v(clk7) val=$&low td=2.5n fall=1
meas tran tr8 when v(clk8)=$&half td=2.5n rise=1
meas tran tf8 when v(clkb8)=$&half td=2.5n fall=1
meas tran er8 trig v(clk8) val=$&low td=2.5n rise=1 targ v(clk8) val=$&high td=2.5n rise=1
meas tran ef8 trig v(clkb8) val=$&high td=2.5n fall=1 targ v(clkb8) val=$&low td=2.5n fall=1
meas tran eb8 trig v(clkb8) val=$&low td=2.5n rise=1 targ v(clkb8) val=$&high td=2.5n rise=1
meas tran ed8 trig v(clk8) val=$&high td=2.5n fall=1 targ v(clk8) val=$&low td=2.5n fall=1
meas tran tr9 when v(clk9)=$&half td=2.5n rise=1
meas tran tf9 when v(clkb9)=$&half td=2.5n fall=1
meas tran er9 trig v(clk9) val=$&low td=2.5n rise=1 targ v(clk9) val=$&high td=2.5n rise=1
meas tran ef9 trig v(clkb9) val=$&high td=2.5n fall=1 targ v(clkb9) val=$&low td=2.5n fall=1
meas tran eb9 trig v(clkb9) val=$&low td=2.5n rise=1 targ v(clkb9) val=$&high td=2.5n rise=1
meas tran ed9 trig v(clk9) val=$&high td=2.5n fall=1 targ v(clk9) val=$&low td=2.5n fall=1
meas tran tr10 when v(clk10)=$&half td=2.5n rise=1
meas tran tf10 when v(clkb10)=$&half td=2.5n fall=1
meas tran er10 trig v(clk10) val=$&low td=2.5n rise=1 targ v(clk10) val=$&high td=2.5n rise=1
meas tran ef10 trig v(clkb10) val=$&high td=2.5n fall=1 targ v(clkb10) val=$&low td=2.5n fall=1
meas tran eb10 trig v(clkb10) val=$&low td=2.5n rise=1 targ v(clkb10) val=$&high td=2.5n rise=1
meas tran ed10 trig v(clk10) val=$&high td=2.5n fall=1 targ v(clk10) val=$&low td=2.5n fall=1
meas tran tr11 when v(clk11)=$&half td=2.5n rise=1
meas tran tf11 when v(clkb11)=$&half td=2.5n fall=1
meas tran er11 trig v(clk11) val=$&low td=2.5n rise=1 targ v(clk11) val=$&high td=2.5n rise=1
meas tran ef11 trig v(clkb11) val=$&high td=2.5n fall=1 targ v(clkb11) val=$&low td=2.5n fall=1
meas tran eb11 trig v(clkb11) val=$&low td=2.5n rise=1 targ v(clkb11) val=$&high td=2.5n rise=1
meas tran ed11 trig v(clk11) val=$&high td=2.5n fall=1 targ v(clk11) val=$&low td=2.5n fall=1
meas tran tr12 when v(clk12)=$&half td=2.5n rise=1
meas tran tf12 when v(clkb12)=$&half td=2.5n fall=1
meas tran er12 trig v(clk12) val=$&low td=2.5n rise=1 targ v(clk12) val=$&high td=2.5n rise=1
meas tran ef12 trig v(clkb12) val=$&high td=2.5n fall=1 targ v(clkb12) val=$&low td=2.5n fall=1
meas tran eb12 trig v(clkb12) val=$&low td=2.5n rise=1 targ v(clkb12) val=$&high td=2.5n rise=1
meas tran ed12 trig v(clk12) val=$&high td=2.5n fall=1 targ v(clk12) val=$&low td=2.5n fall=1
meas tran tr13 when v(clk13)=$&half td=2.5n rise=1
meas tran tf13 when v(clkb13)=$&half td=2.5n fall=1
meas tran er13 trig v(clk13) val=$&low td=2.5n rise=1 targ v(clk13) val=$&high td=2.5n rise=1
meas tran ef13 trig v(clkb13) val=$&high td=2.5n fall=1 targ v(clkb13) val=$&low td=2.5n fall=1
meas tran eb13 trig v(clkb13) val=$&low td=2.5n rise=1 targ v(clkb13) val=$&high td=2.5n rise=1
meas tran ed13 trig v(clk13) val=$&high td=2.5n fall=1 targ v(clk13) val=$&low td=2.5n fall=1
meas tran tr14 when v(clk14)=$&half td=2.5n rise=1
meas tran tf14 when v(clkb14)=$&half td=2.5n fall=1
meas tran er14 trig v(clk14) val=$&low td=2.5n rise=1 targ v(clk14) val=$&high td=2.5n rise=1
meas tran ef14 trig v(clkb14) val=$&high td=2.5n fall=1 targ v(clkb14) val=$&low td=2.5n fall=1
meas tran eb14 trig v(clkb14) val=$&low td=2.5n rise=1 targ v(clkb14) val=$&high td=2.5n rise=1
meas tran ed14 trig v(clk14) val=$&high td=2.5n fall=1 targ v(clk14) val=$&low td=2.5n fall=1
meas tran tr15 when v(clk15)=$&half td=2.5n rise=1
meas tran tf15 when v(clkb15)=$&half td=2.5n fall=1
meas tran er15 trig v(clk15) val=$&low td=2.5n rise=1 targ v(clk15) val=$&high td=2.5n rise=1
meas tran ef15 trig v(clkb15) val=$&high td=2.5n fall=1 targ v(clkb15) val=$&low td=2.5n fall=1
meas tran eb15 trig v(clkb15) val=$&low td=2.5n rise=1 targ v(clkb15) val=$&high td=2.5n rise=1
meas tran ed15 trig v(clk15) val=$&high td=2.5n fall=1 targ v(clk15) val=$&low td=2.5n fall=1
let rises = vector(15)
let falls = vector(15)
let rises[0] = tr1
let falls[0] = tf1
let rises[1] = tr2
let falls[1] = tf2
let rises[2] = tr3
let falls[2] = tf3
let rises[3] = tr4
let falls[3] = tf4
let rises[4] = tr5
let falls[4] = tf5
let rises[5] = tr6
let falls[5] = tf6
let rises[6] = tr7
let falls[6] = tf7
let rises[7] = tr8
let falls[7] = tf8
let rises[8] = tr9
let falls[8] = tf9
let rises[9] = tr10
let falls[9] = tf10
let rises[10] = tr11
let falls[10] = tf11
let rises[11] = tr12
let falls[11] = tf12
let rises[12] = tr13
let falls[12] = tf13
let rises[13] = tr14
let falls[13] = tf14
let rises[14] = tr15
let falls[14] = tf15
let edges = vector(60)
let edges[0] = er1
let edges[1] = ef1
let edges[2] = eb1
let edges[3] = ed1
let edges[4] = er2
let edges[5] = ef2
let edges[6] = eb2
let edges[7] = ed2
let edges[8] = er3
let edges[9] = ef3
let edges[10] = eb3
let edges[11] = ed3
let edges[12] = er4
let edges[13] = ef4
let edges[14] = eb4
let edges[15] = ed4
let edges[16] = er5
let edges[17] = ef5
let edges[18] = eb5
let edges[19] = ed5
let edges[20] = er6
let edges[21] = ef6
let edges[22] = eb6
let edges[23] = ed6
let edges[24] = er7
let edges[25] = ef7
let edges[26] = eb7
let edges[27] = ed7
let edges[28] = er8
let edges[29] = ef8
let edges[30] = eb8
let edges[31] = ed8
let edges[32] = er9
let edges[33] = ef9
let edges[34] = eb9
let edges[35] = ed9
let edges[36] = er10
let edges[37] = ef10
let edges[38] = eb10
let edges[39] = ed10
let edges[40] = er11
let edges[41] = ef11
let edges[42] = eb11
let edges[43] = ed11
let edges[44] = er12
let edges[45] = ef12
let edges[46] = eb12
let edges[47] = ed12
let edges[48] = er13
let edges[49] = ef13
let edges[50] = eb13
let edges[51] = ed13
let edges[52] = er14
let edges[53] = ef14
let edges[54] = eb14
let edges[55] = ed14
let edges[56] = er15
let edges[57] = ef15
let edges[58] = eb15
let edges[59] = ed15
meas tran tin when v(clkin)=$&half td=2.0n rise=1
let latency = ((tr8 - tin) - 1e-9 * floor((tr8 - tin) / 1e-9)) * 1e12
echo "clk_insertion_ps = $&latency"
let skew = (vecmax(rises) - vecmin(rises)) * 1e12
let skewb = (vecmax(falls) - vecmin(falls)) * 1e12
let pair = vecmax(abs(rises - falls)) * 1e12
let edge = vecmax(edges) * 1e12
echo "clk_skew_ps = $&skew"
echo "clkb_skew_ps = $&skewb"
echo "clk_pair_skew_ps = $&pair"
echo "clk_edge_ps = $&edge"
let dif = v(clk8) - v(clkb8)
meas tran tx when dif=0 td=2.5n rise=1
meas tran vx find v(clk8) when dif=0 td=2.5n rise=1
let cross = vx / vsupply
echo "clk_cross_frac = $&cross"
meas tran isup avg i(vsup) from=2.2n to=4.2n
let current = -isup * 1e3
echo "clk_current_ma = $&current"
* batch mode would run the analysis again after this block
quit
.endc
.end
