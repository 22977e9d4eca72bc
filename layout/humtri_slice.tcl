# SIZES
# From cells/*.sch. Each device: total width (um), length (um), fingers; a tail gives
# its unit count as fingers, and a trim DAC unit is one of the 31 sink units.
set size {
    dbuf.n1     {0.3  0.13 1}
    dbuf.n2     {0.6  0.13 1}
    dbuf.p1     {0.6  0.13 1}
    dbuf.p2     {1.2  0.13 1}
    mux.n       {1    0.13 1}
    mux.p       {12   0.13 8}
    pa.in       {16   0.13 4}
    pa.load     {1.8  0.13 1}
    pa.tail     {30   0.5  15}
    pa.series   {0.3  2    2}
    pa.cap      {4    4    2}
    dac.unit    {0.5  8    1}
    dac.switch  {0.15 0.13 1}
    tl1.in      {2    0.2  2}
    tl1.cross   {5    0.13 2}
    tl1.clock   {2    0.13 2}
    tl1.tail    {20   0.5  10}
    tl1.load    {1.6  0.5  1}
    tl1.reset   {1.5  0.13 1}
    tl2.in      {1.5  0.13 2}
    tl2.cross   {1    0.13 2}
    tl2.clock   {4    0.13 2}
    tl2.tail    {20   0.5  10}
    tl2.cap     {0.75 0.13 1}
    tl2.diode   {3    0.13 2}
    tl2.pcross  {2.5  0.13 2}
    rg.clock    {9    0.13 2}
    rg.in       {4.5  0.13 2}
    rg.pcross   {2.4  0.13 1}
    rg.ncross   {0.4  0.13 2}
    rg.reset    {0.3  0.13 1}
    sr.nin      {1    0.13 1}
    sr.pin      {0.3  0.13 1}
    sr.ndown    {0.7  0.13 1}
    sr.pup      {2    0.13 1}
    sr.nkeep    {0.15 0.26 1}
    sr.pkeep    {0.2  0.26 1}
}
set W 26.0

source [file join [file dirname [file normalize [info script]]] slice_procs.tcl]
drc off
file mkdir build/layout
file delete -force build/layout/humtri_slice.mag
cellname rename (UNNAMED) humtri_slice

# A claim that fails, or any other error, stops the script with status 1, as Magic
# itself would go on and exit 0.
if {[catch {
    # BLOCKS
    # The preamplifier's outputs run straight from the trim DAC to TL1 at xo and its mirror,
    # and TL1's branch risers rise to TL2 at xb and its mirror.
    set xo 8.2
    set xb [expr {$W / 2.0 - 3.9}]
    set gap 2.6
    set groups [dac_groups 1.65]
    set places {cal 1.2}
    dict for {bit group} $groups { dict set places t$bit [expr {[lindex $group 2] - 1.18}] }
    set d [block_dbufs 0 $places]
    set m [block_inmux [expr {[dict get $d top] + 0.3}]]
    set dac [block_trimdac [expr {[dict get $m top] + 0.3}] $groups]
    set pa [block_preamp [expr {[dict get $dac top] + 0.3}] $xo]
    set tl1 [block_tl1 [expr {[dict get $pa top] + 0.3}] $xo $xb]
    set tl2 [block_tl2 [expr {[dict get $tl1 top] - 0.39 + $gap - 0.5}] $xb]
    set rg [block_regen [expr {[dict get $tl2 top] + 0.3}]]
    set sr [block_srlatch [expr {[dict get $rg top] + 0.3}] [lindex [dict get $rg rg_n] 0] [lindex [dict get $rg rg_p] 0]]
    set H [expr {[dict get $sr top] + 1.8}]

    # POWER
    rect m1 0 0 0.6 $H
    rect m1 [expr {$W - 0.6}] 0 $W $H
    label_at vss m1 0.3 [expr {$H / 2.0}]
    label_at vdd m1 [expr {$W - 0.3}] [expr {$H / 2.0}]

    # BUFFERS TO THE MUX AND THE TRIM DAC
    set n [dict get $m n]
    foreach net {cal_i cal_ib} {
        lassign [dict get $d $net] x top
        stack $net $x [expr {$top - 0.15}] 2 3
        vrun $net m3 $x [expr {$top - 0.15}] [dict get $n gtrack,$net]
        stack $net $x [dict get $n gtrack,$net] 2 3
    }
    foreach bit {4 3 2 1 0} {
        foreach net [list t$bit t${bit}b] {
            lassign [dict get $d $net] x top
            lassign [dict get $dac $net] xd yd
            if {abs($x - $xd) > 0.001} { error "$net: buffer at $x, DAC at $xd" }
            stack $net $x [expr {$top - 0.15}] 2 4
            vrun $net m4 $x [expr {$top - 0.15}] $yd
        }
    }

    # ANALOG INPUTS
    foreach net {vin tap} x {0.8 1.21} {
        set y [dict get $n track,$net]
        hrun $net m2 $y $x [lindex [dict get $n sd,$net] 0]
        stack $net $x $y 2 4
        vrun $net m4 $x 0 $y
        label_at $net m4 $x 0.1
    }
    foreach net {inn inp} {
        lassign [dict get $pa $net] x yp
        set y [dict get $n track,$net]
        hrun $net m2 $y [lindex [dict get $n sd,$net] end] $x
        stack $net $x $y 2 4
        vrun $net m4 $x $y $yp
        stack $net $x $yp 2 4
    }
    set x 1.62
    set y [dict get $dac vbt]
    stack vbt $x $y 2 4
    vrun vbt m4 $x 0 $y
    label_at vbt m4 $x 0.1

    # PREAMP OUTPUTS, TRIM DAC TO TL1
    foreach net {pa_p pa_n} {
        lassign [dict get $pa $net] x
        lassign [dict get $dac $net] yb
        lassign [dict get $tl1 $net] xt yt
        if {abs($x - $xt) > 0.001} { error "$net: preamp at $x, TL1 at $xt" }
        stack $net $x $yb 2 3
        vrun $net m3 $x $yb $yt
    }

    # LATCH CHAIN
    # Each output of TL1 meets its branch riser on a Metal2 bridge between TL1's vdd rail and
    # TL2's vss rail, gap apart. Both rails carry a Metal2 shield 0.8 um from the nearer
    # bridge, so that the two bridges, 1 um apart, see the same neighbours.
    set ya [expr {[dict get $tl1 top] - 0.39}]
    set yb [expr {$ya + $gap}]
    set xs [expr {$xb - 0.3}]
    foreach net {vdd vss} yy [list $ya $yb] {
        hrun $net m2 $yy $xs [mirror $xs]
        foreach x [list $xs [mirror $xs]] { via1 $x $yy h h }
    }
    foreach net {l1_p l1_n} yy [list [expr {$ya + 0.8}] [expr {$yb - 0.8}]] {
        set xa [lindex [dict get $tl1 branch,$net] 0]
        set xm [lindex [dict get $tl1 $net] 0]
        stack $net $xa $yy 2 3
        stack $net $xm $yy 2 3
        hrun $net m2 $yy $xa $xm
    }
    foreach {net from to} {l1_p tl1 tl2 l1_n tl1 tl2 branch,l1_p tl1 tl2 branch,l1_n tl1 tl2 l2_p tl2 rg l2_n tl2 rg
                           rg_p rg sr rg_n rg sr} {
        lassign [dict get [set $from] $net] x ya
        lassign [dict get [set $to] $net] xb yb
        if {abs($x - $xb) > 0.001} { error "$net: $from at $x, $to at $xb" }
        vrun [lindex [split $net ,] end] m3 $x $ya $yb
    }
    lassign [dict get $sr dout] x y
    vrun dout m3 $x $y $H
    label_at dout m3 $x [expr {$H - 0.1}]

    # CLOCKS AND BIAS FROM THE TOP
    # Each net comes down both edges of the slice, so that both sides of the chain see it alike.
    set yj [expr {[dict get $sr top] + 0.2}]
    foreach {net x} {clk 1.3 clkb 1.9 vbn 2.5} {
        set ys {}
        foreach block [list $pa $tl1 $tl2 $rg] {
            if {[dict exists $block $net]} { lappend ys {*}[dict get $block $net] }
        }
        foreach side [list $x [mirror $x]] {
            foreach yy $ys { stack $net $side $yy 2 4 }
            vrun $net m4 $side [tcl::mathfunc::min {*}$ys] $yj
            stack $net $side $yj 4 5
        }
        hrun $net m5 $yj $x [mirror $x]
        label_at $net m5 [expr {$W / 2.0}] $yj
        set yj [expr {$yj + 0.5}]
    }
} message]} {
    puts stderr "humtri_slice: $message"
    exit 1
}

# OUTPUT
cd build/layout
save humtri_slice
gds write humtri_slice.gds
cd ../..
puts "humtri_slice: [format %.2f $W] x [format %.2f $H] um"
quit -noprompt
