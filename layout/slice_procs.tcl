# BASIC SHAPES
proc snap {value} { expr {round($value * 200.0) / 200.0} }

set origin {0 0}
proc origin {x y} { set ::origin [list $x $y] }

proc rect {layer x0 y0 x1 y1} {
    lassign $::origin ox oy
    set x0 [expr {$x0 + $ox}]; set x1 [expr {$x1 + $ox}]
    set y0 [expr {$y0 + $oy}]; set y1 [expr {$y1 + $oy}]
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc label_at {net layer x y} {
    lassign $::origin ox oy
    set x [expr {$x + $ox}]; set y [expr {$y + $oy}]
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
}

proc via1 {x y {m1dir v} {m2dir h}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$m1dir eq "v"} {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    }
    if {$m2dir eq "v"} {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    } else {
        rect m2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    }
}

proc vwire {layer x y0 y1 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# TRANSISTOR ROWS
# A row is one diffusion strip of vertical fingers. Source and drain stripes run to
# Metal2 tracks on the side given by -dir and gates to pads on the other side. Stripes
# of the rail net run on past the tracks to the tap rail.
set pitch(track) 0.41
set pitch(gate) 0.5

proc row {type x y w l gates nets args} {
    global pitch
    array set opt {-dir up -tbase 0.3 -levels {} -glevels {} -rail {} -dummies 0 -railx {} -norail 0 -wband 0 -ntracks 0}
    array set opt $args
    set sign [expr {$opt(-dir) eq "up" ? 1 : -1}]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set gy [list apply {{y sign v} {expr {$y + $sign * $v}}} $y $sign]

    # track levels
    set levels [free_levels $opt(-levels) [lsearch -all -inline -not $nets $opt(-rail)]]
    set glevels [free_levels $opt(-glevels) $gates]
    set top $opt(-ntracks)
    dict for {net level} $levels { if {$level + 1 > $top} { set top [expr {$level + 1}] } }
    set wd [expr {max($w, 0.3)}]
    set bone [expr {$w < 0.3 ? 0.03 : 0.0}]
    set band [expr {max($wd, $opt(-wband))}]
    set vtrack [expr {$band + $opt(-tbase)}]
    set vrail [expr {$top ? $vtrack + ($top - 1) * $pitch(track) + 0.545 : $band + 0.5}]

    # finger positions
    set regions {}
    set fingers {}
    set cursor $x
    if {$opt(-dummies)} {
        lappend islands $cursor
        set cursor [expr {$cursor + 0.68 + $l + 0.21}]
    }
    set x0 $cursor
    set count [llength $gates]
    # A finger narrower than a contact gets a dog bone whose heads keep 0.07 um off the gate.
    set spans {}
    for {set i 0} {$i <= $count} {incr i} {
        set width [expr {($i == 0 || $i == $count) ? 0.34 + $bone : 0.38 + 2 * $bone}]
        set inset [expr {$i == 0 ? 0.07 : 0.11 + $bone}]
        lappend regions [expr {$cursor + $inset + 0.08}]
        lappend spans [list [expr {$cursor + ($i > 0 ? 0.07 : 0)}] [expr {$cursor + $width - ($i < $count ? 0.07 : 0)}]]
        set cursor [expr {$cursor + $width}]
        if {$i < $count} {
            lappend fingers [expr {$cursor + $l / 2.0}]
            set cursor [expr {$cursor + $l}]
        }
    }
    set x1 $cursor
    if {$opt(-dummies)} {
        lappend islands [expr {$cursor + 0.21}]
        set cursor [expr {$cursor + 0.21 + 0.68 + $l}]
    }

    # diffusion, fingers and contacts
    rect $diff $x0 [{*}$gy 0] $x1 [{*}$gy $w]
    if {$bone} {
        foreach span $spans { rect $diff [lindex $span 0] [{*}$gy 0] [lindex $span 1] [{*}$gy $wd] }
    }
    set result [dict create]
    foreach cx $regions net $nets {
        rect $cont [expr {$cx - 0.08}] [{*}$gy 0.07] [expr {$cx + 0.08}] [{*}$gy [expr {$wd - 0.07}]]
        if {$net eq $opt(-rail)} {
            set end $vrail
        } else {
            set end [expr {$vtrack + [dict get $levels $net] * $pitch(track)}]
            via1 $cx [{*}$gy $end]
            dict lappend result sd,$net $cx
        }
        rect m1 [expr {$cx - 0.08}] [{*}$gy 0.02] [expr {$cx + 0.08}] [{*}$gy $end]
    }
    foreach gx $fingers net $gates {
        set vpad [expr {-0.315 - [dict get $glevels $net] * $pitch(gate)}]
        gate_pad $gx [{*}$gy $vpad] $l
        rect poly [expr {$gx - $l / 2.0}] [{*}$gy [expr {$w + 0.18}]] [expr {$gx + $l / 2.0}] [{*}$gy $vpad]
        via1 $gx [{*}$gy $vpad]
        dict lappend result g,$net $gx
    }

    # dummy islands tied to the rail net
    if {$opt(-dummies)} {
        foreach left $islands side {0 1} {
            rect $diff $left [{*}$gy 0] [expr {$left + 0.68 + $l}] [{*}$gy $w]
            set gx [expr {$left + 0.34 + $l / 2.0}]
            set vpad -0.315
            gate_pad $gx [{*}$gy $vpad] $l
            rect poly [expr {$gx - $l / 2.0}] [{*}$gy [expr {$w + 0.18}]] [expr {$gx + $l / 2.0}] [{*}$gy $vpad]
            foreach cx [list [expr {$left + 0.15}] [expr {$left + 0.34 + $l + 0.19}]] {
                rect $cont [expr {$cx - 0.08}] [{*}$gy 0.07] [expr {$cx + 0.08}] [{*}$gy [expr {$w - 0.07}]]
                rect m1 [expr {$cx - 0.08}] [{*}$gy 0.02] [expr {$cx + 0.08}] [{*}$gy $vrail]
            }
            set outer [expr {$side ? $left + 0.34 + $l + 0.19 : $left + 0.15}]
            rect m1 [expr {$outer - 0.08}] [{*}$gy 0.02] [expr {$outer + 0.08}] [{*}$gy [expr {$vpad - 0.155}]]
            rect m1 $outer [{*}$gy [expr {$vpad - 0.155}]] $gx [{*}$gy [expr {$vpad + 0.155}]]
        }
    }

    # tracks
    set left [expr {$opt(-dummies) ? [lindex $islands 0] : $x0}]
    set right $cursor
    dict for {net level} $levels {
        if {![dict exists $result sd,$net]} continue
        set v [expr {$vtrack + $level * $pitch(track)}]
        set xs [dict get $result sd,$net]
        track $net m2 [{*}$gy $v] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.145
        dict set result track,$net [{*}$gy $v]
    }
    dict for {net level} $glevels {
        set v [expr {-0.315 - $level * $pitch(gate)}]
        set xs [dict get $result g,$net]
        track $net m2 [{*}$gy $v] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.145
        dict set result gtrack,$net [{*}$gy $v]
    }

    # rail and well
    set railx $opt(-railx)
    if {$railx eq ""} { set railx [list [expr {$left - 0.3}] [expr {$right + 0.3}]] }
    lassign $railx rx0 rx1
    if {!$opt(-norail)} { rail $type $rx0 $rx1 [{*}$gy $vrail] }
    set vlow [expr {-0.315 - [tcl::mathfunc::max {*}[dict values $glevels]] * $pitch(gate) - 0.155}]
    if {$type eq "p"} {
        rect nwell [expr {$left - 0.31}] [{*}$gy -0.31] [expr {$right + 0.31}] [{*}$gy [expr {$vrail + 0.39}]]
    }
    dict set result rail [{*}$gy $vrail]
    dict set result x0 $left
    dict set result x1 $right
    dict set result low [{*}$gy $vlow]
    dict set result high [{*}$gy [expr {$vrail + 0.18}]]
    dict set result fingers $fingers
    dict set result regions $regions
    return $result
}

proc free_levels {levels nets} {
    foreach net $nets {
        if {[dict exists $levels $net]} continue
        set level 0
        while {$level in [dict values $levels]} { incr level }
        dict set levels $net $level
    }
    return $levels
}

proc gate_pad {gx y l} {
    set half [expr {max(0.15, $l / 2.0)}]
    rect poly [expr {$gx - $half}] [expr {$y - 0.15}] [expr {$gx + $half}] [expr {$y + 0.15}]
    rect pc [expr {$gx - 0.08}] [expr {$y - 0.08}] [expr {$gx + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$gx - 0.155}] [expr {$y - 0.155}] [expr {$gx + 0.155}] [expr {$y + 0.155}]
}

# Tracks are never shorter than M2.d allows.
proc track {net layer y xa xb over} {
    set x0 [expr {$xa - $over}]
    set x1 [expr {$xb + $over}]
    if {$x1 - $x0 < 0.75} {
        set mid [expr {($x0 + $x1) / 2.0}]
        set x0 [expr {$mid - 0.375}]
        set x1 [expr {$mid + 0.375}]
    }
    wire $net $layer $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
}

# DIGITAL BUFFER
# Two inverters, 2.2 um wide, between rails that the buffer row draws.
proc draw_dbuf {} {
    global size
    lassign [dict get $size dbuf.n1] wn1 ln
    lassign [dict get $size dbuf.n2] wn2
    lassign [dict get $size dbuf.p1] wp1 lp
    lassign [dict get $size dbuf.p2] wp2
    set yn 0.5
    set yp [expr {$yn + max($wn1, $wn2) + 0.7}]
    foreach {left wnv wpv} [list 0 $wn1 $wp1 1.02 $wn2 $wp2] {
        set gx [expr {$left + 0.34 + $ln / 2.0}]
        rect ndiff $left $yn [expr {$left + 0.68 + $ln}] [expr {$yn + $wnv}]
        rect pdiff $left $yp [expr {$left + 0.68 + $lp}] [expr {$yp + $wpv}]
        rect poly [expr {$gx - $ln / 2.0}] [expr {$yn - 0.18}] [expr {$gx + $ln / 2.0}] [expr {$yp + $wpv + 0.18}]
        foreach cx [list [expr {$left + 0.15}] [expr {$left + 0.34 + $ln + 0.19}]] {
            rect ndc [expr {$cx - 0.08}] [expr {$yn + 0.07}] [expr {$cx + 0.08}] [expr {$yn + $wnv - 0.07}]
            rect pdc [expr {$cx - 0.08}] [expr {$yp + 0.07}] [expr {$cx + 0.08}] [expr {$yp + $wpv - 0.07}]
        }
        set cx [expr {$left + 0.15}]
        rect m1 [expr {$cx - 0.08}] -0.1 [expr {$cx + 0.08}] [expr {$yn + $wnv - 0.02}]
        rect m1 [expr {$cx - 0.08}] [expr {$yp + 0.02}] [expr {$cx + 0.08}] [expr {$yp + max($wp1, $wp2) + 0.6}]
        set cx [expr {$left + 0.34 + $ln + 0.19}]
        rect m1 [expr {$cx - 0.08}] [expr {$yn + 0.02}] [expr {$cx + 0.08}] [expr {$yp + $wpv - 0.02}]

        # poly contact left of the finger, over the source
        set py [expr {$left ? $yn + 0.95 : $yn + 0.76}]
        set px [expr {$gx - 0.25}]
        rect poly [expr {$px - 0.15}] [expr {$py - 0.15}] $gx [expr {$py + 0.15}]
        rect pc [expr {$px - 0.08}] [expr {$py - 0.08}] [expr {$px + 0.08}] [expr {$py + 0.08}]
        rect m1 [expr {$px - 0.155}] [expr {$py - 0.155}] [expr {$px + 0.155}] [expr {$py + 0.155}]
        lappend pads $px $py
    }
    lassign $pads ax ay bx by

    # input, yb jumper and outputs
    via1 $ax $ay v v
    vwire m2 $ax -0.5 $ay
    set ybx [expr {0.34 + $ln + 0.19}]
    rect m1 [expr {$ybx - 0.08}] [expr {$by - 0.155}] [expr {$bx + 0.155}] [expr {$by + 0.155}]
    set yx [expr {1.02 + 0.34 + $ln + 0.19}]
    via1 $ybx [expr {$yp + $wp1 / 2.0}] v v
    via1 $yx [expr {$yp + $wp2 / 2.0}] v v
    set top [expr {$yp + max($wp1, $wp2) + 1.0}]
    vwire m2 $ybx [expr {$yp + $wp1 / 2.0 - 0.145}] $top
    vwire m2 $yx [expr {$yp + $wp2 / 2.0 - 0.145}] $top
    return [dict create a $ax y $yx yb $ybx pdiff $yp vdd [expr {$yp + max($wp1, $wp2) + 0.5}] top $top]
}

proc rail {type x0 x1 y} {
    set tap [expr {$type eq "n" ? "psd" : "nsd"}]
    set tapc [expr {$type eq "n" ? "psc" : "nsc"}]
    rect $tap [expr {$x0 + 0.3}] [expr {$y - 0.15}] [expr {$x1 - 0.3}] [expr {$y + 0.15}]
    rect $tapc [expr {$x0 + 0.37}] [expr {$y - 0.08}] [expr {$x1 - 0.37}] [expr {$y + 0.08}]
    rect m1 $x0 [expr {$y - 0.18}] $x1 [expr {$y + 0.18}]
    if {$type eq "p"} { rect nwell [expr {$x0 + 0.06}] [expr {$y - 0.39}] [expr {$x1 - 0.06}] [expr {$y + 0.39}] }
}

# ROUTING
# Every wire outside the row internals is claimed for its net, and a claim that comes
# within the metal spacing of another net's stops the script.
set claims {}
proc claim {layer net x0 y0 x1 y1} {
    set space [expr {$layer eq "m1" ? 0.179 : 0.209}]
    foreach other $::claims {
        lassign $other layer2 net2 a0 b0 a1 b1
        if {$layer2 ne $layer || $net2 eq $net} continue
        if {$x0 < $a1 + $space && $a0 < $x1 + $space && $y0 < $b1 + $space && $b0 < $y1 + $space} {
            error "$layer of $net at ($x0 $y0 $x1 $y1) comes near $net2 at ($a0 $b0 $a1 $b1)"
        }
    }
    lappend ::claims [list $layer $net $x0 $y0 $x1 $y1]
}

proc wire {net layer x0 y0 x1 y1} {
    lassign $::origin ox oy
    claim $layer $net [expr {min($x0, $x1) + $ox}] [expr {min($y0, $y1) + $oy}] [expr {max($x0, $x1) + $ox}] [expr {max($y0, $y1) + $oy}]
    rect $layer $x0 $y0 $x1 $y1
}

proc hrun {net layer y x0 x1} { wire $net $layer [expr {min($x0, $x1) - 0.145}] [expr {$y - 0.1}] [expr {max($x0, $x1) + 0.145}] [expr {$y + 0.1}] }
proc vrun {net layer x y0 y1} { wire $net $layer [expr {$x - 0.1}] [expr {min($y0, $y1) - 0.145}] [expr {$x + 0.1}] [expr {max($y0, $y1) + 0.145}] }

# A via stack gets a full-area patch on every metal that it only passes.
proc stack {net x y low high} {
    for {set layer $low} {$layer < $high} {incr layer} {
        rect via$layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    for {set layer $low} {$layer <= $high} {incr layer} {
        if {$layer == 1} {
            set half {0.145 0.145}
        } elseif {$layer > $low && $layer < $high} {
            set half {0.19 0.19}
        } elseif {$layer == 2} {
            set half {0.145 0.1}
        } else {
            set half {0.1 0.145}
        }
        lassign $half hx hy
        wire $net m$layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

proc riser {net layer x ya yb {low 2}} {
    set level [string index $layer end]
    vrun $net $layer $x $ya $yb
    stack $net $x $ya $low $level
    stack $net $x $yb $low $level
}
# BLOCKS
# Each block is drawn up from y and returns its top and the points where the slice
# wiring lands.

proc finger {name} {
    global size
    lassign [dict get $size $name] w l count
    return [list [expr {double($w) / $count}] $l $count]
}

proc repeat {items count} {
    set out {}
    for {set i 0} {$i < $count} {incr i} { lappend out {*}$items }
    return $out
}

proc alternate {first second count} {
    set out {}
    for {set i 0} {$i <= $count} {incr i} { lappend out [expr {$i % 2 ? $second : $first}] }
    return $out
}

proc block_dbufs {y places} {
    global W
    set yr [expr {$y + 0.7}]
    set result {}
    foreach {name input output outputb} {
        cal cal cal_i cal_ib
        t4 trim4 t4 t4b
        t3 trim3 t3 t3b
        t2 trim2 t2 t2b
        t1 trim1 t1 t1b
        t0 trim0 t0 t0b
    } {
        set x [dict get $places $name]
        origin $x $yr
        set info [draw_dbuf]
        origin 0 0
        set ax [expr {$x + [dict get $info a]}]
        vrun $input m2 $ax $y [expr {$yr - 0.3}]
        label_at $input m2 $ax [expr {$y + 0.1}]
        set top [expr {$yr + [dict get $info top]}]
        dict set result $output [list [expr {$x + [dict get $info y]}] $top]
        dict set result $outputb [list [expr {$x + [dict get $info yb]}] $top]
        set vdd [expr {$yr + [dict get $info vdd]}]
    }
    rail n 0 [expr {$W - 1.0}] $yr
    rail p 1.0 $W $vdd
    rect nwell [expr {min(1.06, [dict get $places cal] - 0.31)}] [expr {$yr + [dict get $info pdiff] - 0.31}] [expr {$W - 0.06}] $vdd
    dict set result top [expr {$vdd + 0.39}]
    return $result
}

proc block_inmux {y} {
    global W
    lassign [finger mux.n] wn ln
    lassign [finger mux.p] wp lp np
    set middle 4
    set base [expr {$y + 0.2 + $wn + 0.3 + 3 * 0.41 + 0.545}]
    set n [row n 1.2 $base $wn $ln {cal_ib cal_i vdd vss} {vin inp tap inn tap} -dir down -rail vss \
           -levels {vin 0 inp 1 tap 2 inn 3} -glevels {cal_ib 0 cal_i 1 vdd 2 vss 3} -railx [list 0 [expr {$W - 1.0}]]]
    set pbase [expr {$base + 0.63 + 0.5 * ($middle - 1)}]
    set p1 [row p 5.8 $pbase $wp $lp [concat [repeat cal_i $np] [repeat cal_ib $np]] [concat [lrange [alternate inp vin $np] 0 end-1] [alternate inp tap $np]] -rail vdd \
            -levels {inp 0 vin 1 tap 2} -glevels {cal_ib 3 cal_i 2} -norail 1]
    set p2 [row p [expr {[dict get $p1 x1] + 0.6}] $pbase $wp $lp [concat [repeat vss $np] [repeat vdd $np]] [alternate inn tap [expr {2 * $np}]] -rail vdd \
            -levels {inn 0 tap 2} -ntracks 3 -glevels {vss 0 vdd 1} -railx [list 1.0 $W]]

    # n to p joins, left of the p rows but for inn
    foreach {net x} [list inp 3.9 vin 4.72 tap 5.13 inn [expr {[dict get $p2 x1] + 0.5}]] {
        set yn [dict get $n track,$net]
        if {$net eq "inn"} {
            set yp [dict get $p2 track,$net]
            hrun $net m2 $yp [lindex [dict get $p2 sd,$net] end] $x
        } else {
            set yp [dict get $p1 track,$net]
            hrun $net m2 $yp $x [lindex [dict get $p1 sd,$net] 0]
        }
        hrun $net m2 $yn [lindex [dict get $n sd,$net] end] $x
        riser $net m3 $x $yn $yp
        dict set joins $net [list $x $yn $yp]
    }
    hrun tap m2 [dict get $p1 track,tap] [lindex [dict get $p1 sd,tap] 0] [lindex [dict get $p2 sd,tap] end]

    # gate tracks and the tied gates
    foreach net {cal_i cal_ib vdd vss} {
        set yg [dict get $n gtrack,$net]
        set xs [concat [dict get $n g,$net] [expr {[dict exists $p1 g,$net] ? [dict get $p1 g,$net] : [dict get $p2 g,$net]}]]
        hrun $net m2 $yg [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    set yv [dict get $n gtrack,vss]
    hrun vss m2 $yv 0.3 [lindex [dict get $n g,vss] 0]
    stack vss 0.3 $yv 1 2
    set yv [dict get $n gtrack,vdd]
    hrun vdd m2 $yv [lindex [dict get $n g,vdd] 0] [expr {$W - 0.3}]
    stack vdd [expr {$W - 0.3}] $yv 1 2
    return [dict create n $n p1 $p1 p2 $p2 joins $joins top [expr {[dict get $p2 rail] + 0.39}]]
}

# Bit of each sink unit along the row, each bit centred on the middle unit.
proc ruler {bits} {
    set out {}
    for {set i 1} {$i < (1 << $bits)} {incr i} {
        set bit [expr {$bits - 1}]
        for {set j $i} {$j % 2 == 0} {set j [expr {$j / 2}]} { incr bit -1 }
        lappend out $bit
    }
    return $out
}

# Switch groups from the left, one per bit. Their gate pads are at least one buffer
# pitch apart, so that each trim buffer sits straight below its group.
proc dac_groups {x0} {
    set groups {}
    set cx [expr {$x0 + 0.75}]
    set pad -100
    foreach bit {4 3 2 1 0} {
        set count [expr {1 << $bit}]
        set last [expr {$cx + ($count - 1) * 0.51}]
        if {$last + 0.63 < $pad + 2.2} {
            set shift [expr {$pad + 2.2 - $last - 0.63}]
            set cx [expr {$cx + $shift}]
            set last [expr {$last + $shift}]
        }
        set pad [expr {$last + 0.63}]
        dict set groups $bit [list $cx $count $pad]
        set cx [expr {$pad + 1.2}]
    }
    return $groups
}

proc block_trimdac {y groups} {
    global W
    lassign [finger dac.unit] wu lu
    lassign [finger dac.switch] ws ls
    set result {}

    # SINK ROW
    set yr [expr {$y + 0.5}]
    rail n 0 [expr {$W - 1.0}] $yr
    set ys [expr {$yr + 0.45}]
    set bits [ruler 5]
    set width [expr {[llength $bits] * ($wu + 0.21) - 0.21}]
    set x0 1.6
    set gate0 [expr {$ys + 0.34}]
    set gate1 [expr {$gate0 + $lu}]
    set ytop [expr {$gate1 + 0.34}]
    set bus0 [expr {$ytop + 0.35}]
    set i 0
    foreach bit $bits {
        set left [expr {$x0 + $i * ($wu + 0.21)}]
        set cx [expr {$left + $wu / 2.0}]
        rect ndiff $left $ys [expr {$left + $wu}] $ytop
        rect ndc [expr {$cx - 0.08}] [expr {$ys + 0.07}] [expr {$cx + 0.08}] [expr {$ys + 0.23}]
        rect ndc [expr {$cx - 0.08}] [expr {$gate1 + 0.11}] [expr {$cx + 0.08}] [expr {$gate1 + 0.27}]
        rect m1 [expr {$cx - 0.08}] $yr [expr {$cx + 0.08}] [expr {$ys + 0.28}]
        set ybus [expr {$bus0 + (4 - $bit) * 0.41}]
        rect m1 [expr {$cx - 0.08}] [expr {$gate1 + 0.06}] [expr {$cx + 0.08}] $ybus
        via1 $cx $ybus v h
        incr i
    }
    set x1 [expr {$x0 + $width}]
    foreach bit {4 3 2 1 0} {
        set ybus [expr {$bus0 + (4 - $bit) * 0.41}]
        hrun sink$bit m2 $ybus [expr {$x0 + 0.25}] [expr {$x1 - 0.25}]
        dict set result sink$bit $ybus
    }

    # gate pads and dummies
    set yc [expr {($gate0 + $gate1) / 2.0}]
    rect poly [expr {$x0 - 0.37}] $gate0 [expr {$x1 + 0.37}] $gate1
    foreach side {-1 1} edge [list $x0 $x1] {
        set pcx [expr {$edge + $side * 0.22}]
        rect pc [expr {$pcx - 0.08}] [expr {$yc - 0.08}] [expr {$pcx + 0.08}] [expr {$yc + 0.08}]
        rect m1 [expr {$pcx - 0.155}] [expr {$yc - 0.155}] [expr {$pcx + 0.155}] [expr {$yc + 0.155}]
        via1 $pcx $yc v h
        set dl [expr {$side > 0 ? $edge + 0.75 : $edge - 0.75 - $wu}]
        set dcx [expr {$dl + $wu / 2.0}]
        rect ndiff $dl $ys [expr {$dl + $wu}] $ytop
        rect ndc [expr {$dcx - 0.08}] [expr {$ys + 0.07}] [expr {$dcx + 0.08}] [expr {$ys + 0.23}]
        rect ndc [expr {$dcx - 0.08}] [expr {$gate1 + 0.11}] [expr {$dcx + 0.08}] [expr {$gate1 + 0.27}]
        rect m1 [expr {$dcx - 0.08}] $yr [expr {$dcx + 0.08}] [expr {$gate1 + 0.32}]
        set dpx [expr {$side > 0 ? $dl + $wu + 0.22 : $dl - 0.22}]
        set inner [expr {$side > 0 ? $dl - 0.18 : $dl + $wu + 0.18}]
        rect poly $inner $gate0 [expr {$dpx + $side * 0.15}] $gate1
        rect pc [expr {$dpx - 0.08}] [expr {$yc - 0.08}] [expr {$dpx + 0.08}] [expr {$yc + 0.08}]
        rect m1 [expr {$dpx - 0.155}] [expr {$yc - 0.155}] [expr {$dpx + 0.155}] [expr {$yc + 0.155}]
        rect m1 $dcx [expr {$yc - 0.155}] $dpx [expr {$yc + 0.155}]
    }
    hrun vbt m2 $yc [expr {$x0 - 0.22}] [expr {$x1 + 0.22}]
    dict set result vbt $yc

    # SWITCHES
    set low [expr {$bus0 + 5 * 0.41}]
    set ya [expr {$low + 0.55}]
    set g0 [expr {$ya + 0.37}]
    set g1 [expr {$g0 + $ls + 0.44}]
    set mid [expr {$g0 + $ls + 0.22}]
    set top [expr {$g1 + $ls + 0.37}]
    set high [expr {$top + 0.5}]
    set first 1e9
    set last -1e9
    dict for {bit group} $groups {
        lassign $group cx0 count pad
        for {set i 0} {$i < $count} {incr i} {
            set cx [expr {$cx0 + $i * 0.51}]
            foreach {a b half} [list $ya [expr {$g0 - 0.07}] 0.15 [expr {$g0 - 0.07}] [expr {$g0 + $ls + 0.07}] [expr {$ws / 2.0}] \
                    [expr {$g0 + $ls + 0.07}] [expr {$g1 - 0.07}] 0.15 [expr {$g1 - 0.07}] [expr {$g1 + $ls + 0.07}] [expr {$ws / 2.0}] \
                    [expr {$g1 + $ls + 0.07}] $top 0.15] {
                rect ndiff [expr {$cx - $half}] $a [expr {$cx + $half}] $b
            }
            foreach yy [list [expr {$ya + 0.15}] $mid [expr {$top - 0.15}]] {
                rect ndc [expr {$cx - 0.08}] [expr {$yy - 0.08}] [expr {$cx + 0.08}] [expr {$yy + 0.08}]
            }
            foreach yy [list [expr {$ya + 0.15}] [expr {$top - 0.15}]] {
                via1 $cx $yy h h
                rect m1 [expr {$cx - 0.155}] [expr {$yy - 0.15}] [expr {$cx + 0.155}] [expr {$yy + 0.15}]
            }
        }
        set cxl [expr {$cx0 + ($count - 1) * 0.51}]
        set first [expr {min($first, $cx0)}]
        set last [expr {max($last, $cxl)}]
        set sx [expr {$cx0 - 0.6}]
        rect m1 $sx [expr {$mid - 0.08}] [expr {$cxl + 0.13}] [expr {$mid + 0.08}]
        stack sink$bit $sx $mid 1 3
        vrun sink$bit m3 $sx [dict get $result sink$bit] $mid
        stack sink$bit $sx [dict get $result sink$bit] 2 3
        foreach g [list $g0 $g1] {
            rect poly [expr {$cx0 - $ws / 2.0 - 0.18}] $g [expr {$pad + 0.15}] [expr {$g + $ls}]
            set gc [expr {$g + $ls / 2.0}]
            rect poly [expr {$pad - 0.15}] [expr {$gc - 0.15}] [expr {$pad + 0.15}] [expr {$gc + 0.15}]
            rect pc [expr {$pad - 0.08}] [expr {$gc - 0.08}] [expr {$pad + 0.08}] [expr {$gc + 0.08}]
            rect m1 [expr {$pad - 0.155}] [expr {$gc - 0.155}] [expr {$pad + 0.155}] [expr {$gc + 0.155}]
        }
        rect m1 [expr {$pad - 0.08}] [expr {$low - 0.145}] [expr {$pad + 0.08}] [expr {$g0 + $ls / 2.0}]
        rect m1 [expr {$pad - 0.08}] [expr {$g1 + $ls / 2.0}] [expr {$pad + 0.08}] [expr {$high + 0.145}]
        via1 $pad $low v h
        via1 $pad $high v h
        hrun t${bit}b m2 $low $pad [expr {$pad - 0.52}]
        stack t${bit}b [expr {$pad - 0.52}] $low 2 4
        hrun t$bit m2 $high $pad [expr {$pad + 0.5}]
        stack t$bit [expr {$pad + 0.5}] $high 2 4
        dict set result t${bit}b [list [expr {$pad - 0.52}] $low]
        dict set result t$bit [list [expr {$pad + 0.5}] $high]
    }
    hrun pa_p m2 [expr {$ya + 0.15}] $first $last
    hrun pa_n m2 [expr {$top - 0.15}] $first $last
    dict set result pa_p [list [expr {$ya + 0.15}] $first $last]
    dict set result pa_n [list [expr {$top - 0.15}] $first $last]
    dict set result top [expr {$high + 0.5}]
    return $result
}

# Baseline of an n row facing up over a rail at y + 0.5, and of the p row facing it.
proc nbase {y band tracks} { expr {$y + 0.5 + $band + 0.3 + ($tracks - 1) * 0.41 + 0.545} }
proc pbase {nbase levels} { expr {$nbase + 0.63 + 0.5 * ($levels - 1)} }
proc joinx {net row y x} {
    set xs [dict get $row sd,$net]
    hrun $net m2 $y [expr {$x < [lindex $xs 0] ? [lindex $xs 0] : [lindex $xs end]}] $x
}

proc block_preamp {y xa} {
    global W
    lassign [finger pa.in] win lin
    lassign [finger pa.tail] wt lt nt
    lassign [finger pa.load] wl ll nl
    set b1 [nbase $y $win 3]
    set b2 [pbase $b1 4]
    set a1 [row n $xa $b1 $win $lin {inp inn inn inp} {pa_n pa_tail pa_p pa_tail pa_n} -dir down -rail vss -dummies 1 \
            -levels {pa_n 0 pa_tail 1 pa_p 2} -glevels {inp 0 inn 1} -railx [list 0 [expr {$W - 1.0}]]]
    set t [row n [expr {$xa + 4.8}] $b1 $wt $lt [repeat vbn $nt] [alternate vss pa_tail $nt] -dir down -rail vss -dummies 1 \
           -levels {pa_tail 1} -ntracks 3 -wband $win -glevels {vbn 0} -norail 1]
    set xp [expr {$xa + 5.5}]
    set a2 [row n $xa $b2 $win $lin {inn inp inp inn} {pa_p pa_tail pa_n pa_tail pa_p} -rail vss -dummies 1 \
            -levels {pa_p 0 pa_tail 1 pa_n 2} -glevels {inn 1 inp 0} -railx [list 0 [expr {$xp - 0.5}]]]
    set p [row p $xp $b2 $wl $ll {vss vss} {pa_n vdd pa_p} -rail vdd -levels {pa_p 0 pa_n 2} -ntracks 3 -wband $win \
           -glevels {vss 0} -railx [list [expr {$xp - 0.2}] $W]]

    # tail and inputs
    set ya [dict get $a1 track,pa_tail]
    set yb [dict get $a2 track,pa_tail]
    hrun pa_tail m2 $ya [expr {$xa + 0.29}] [lindex [dict get $t sd,pa_tail] 0]
    hrun pa_tail m2 $yb [expr {$xa + 0.29}] [lindex [dict get $a2 sd,pa_tail] 0]
    riser pa_tail m3 [expr {$xa + 0.29}] $ya $yb
    foreach net {inp inn} x [list [expr {$xa + 0.7}] [expr {$xa + 1.11}]] {
        set ya [dict get $a1 gtrack,$net]
        set yb [dict get $a2 gtrack,$net]
        hrun $net m2 $ya $x [lindex [dict get $a1 g,$net] 0]
        hrun $net m2 $yb $x [lindex [dict get $a2 g,$net] 0]
        riser $net m3 $x $ya $yb
        stack $net $x $ya 3 4
        dict set result $net [list $x $ya]
    }

    # outputs, from the trim DAC below to TL1 above
    foreach net {pa_p pa_n} x [list [expr {$xa + 3.3}] [expr {$xa + 3.71}]] {
        foreach row [list $a1 $a2] {
            joinx $net $row [dict get $row track,$net] $x
            stack $net $x [dict get $row track,$net] 2 3
        }
        hrun $net m2 [dict get $p track,$net] [lindex [dict get $a2 sd,$net] end] [lindex [dict get $p sd,$net] 0]
        dict set result $net $x
    }

    # load gates to vss
    set x [expr {$xa + 4.2}]
    set yg [dict get $p gtrack,vss]
    hrun vss m2 $yg $x [lindex [dict get $p g,vss] 0]
    vrun vss m3 $x $yg [dict get $a2 rail]
    stack vss $x $yg 2 3
    stack vss $x [dict get $a2 rail] 1 3
    dict set result vbn [list [dict get $t gtrack,vbn] [dict get $t x0] [dict get $t x1]]
    dict set result top [expr {[dict get $p rail] + 0.39}]
    dict set result bottom $y
    return $result
}

proc block_tl1 {y} {
    global W
    lassign [finger tl1.in] wi li
    lassign [finger tl1.cross] wc lc
    lassign [finger tl1.clock] wk lk
    lassign [finger tl1.tail] wt lt nt
    lassign [finger tl1.load] wl ll nl
    lassign [finger tl1.reset] wr lr
    set band [expr {max($wi, $wc, $wk, $wt)}]
    set b [nbase $y $band 4]
    set pb [pbase $b 3]
    set common [list -dir down -rail vss -ntracks 4 -wband $band -norail 1]
    set s1 [row n 5.4 $b $wi $li {pa_p pa_n pa_n pa_p} {l1_n tl1_s1 l1_p tl1_s1 l1_n} {*}$common \
            -levels {l1_n 0 l1_p 1 tl1_s1 2} -glevels {pa_p 0 pa_n 1}]
    set s3 [row n 8.5 $b $wk $lk {clk clkb} {tl1_s1 tl1_tail tl1_s2} {*}$common \
            -levels {tl1_s1 2 tl1_tail 3 tl1_s2 2} -glevels {clk 0 clkb 1}]
    set s2 [row n 10.3 $b $wc $lc {l1_p l1_n l1_n l1_p} {l1_n tl1_s2 l1_p tl1_s2 l1_n} {*}$common \
            -levels {l1_n 0 l1_p 1 tl1_s2 2} -glevels {l1_p 0 l1_n 1}]
    set s4 [row n 13.1 $b $wt $lt [repeat vbn $nt] [alternate vss tl1_tail $nt] {*}$common \
            -levels {tl1_tail 3} -glevels {vbn 0}]
    rail n 0 [expr {$W - 1.0}] [expr {$y + 0.5}]
    set pwell [list -rail vdd -ntracks 2 -wband $wl]
    set m10 [row p 10.3 $pb $wr $lr {clkb} {l1_p l1_n} {*}$pwell -levels {l1_p 0 l1_n 1} -glevels {clkb 0} -norail 1]
    set ld [row p 11.6 $pb $wl $ll {vss vss} {l1_p vdd l1_n} {*}$pwell -levels {l1_p 0 l1_n 1} -glevels {vss 0} \
            -railx [list 10.0 $W]]

    # n side joins
    foreach {net level from to} {l1_n 0 s1 s2 l1_p 1 s1 s2 tl1_s1 2 s1 s3 tl1_s2 2 s3 s2 tl1_tail 3 s3 s4} {
        set ra [set $from]
        set rb [set $to]
        hrun $net m2 [dict get $ra track,$net] [lindex [dict get $ra sd,$net] end] [lindex [dict get $rb sd,$net] 0]
    }
    foreach net {l1_p l1_n} { hrun $net m2 [dict get $m10 track,$net] [lindex [dict get $m10 sd,$net] 0] [lindex [dict get $ld sd,$net] end] }

    # outputs over the cross pair
    foreach net {l1_p l1_n} x {11.0 11.45} {
        set yn [dict get $s2 track,$net]
        set yg [dict get $s2 gtrack,$net]
        set yp [dict get $m10 track,$net]
        stack $net $x $yn 2 3
        stack $net $x $yg 2 3
        stack $net $x $yp 2 3
        vrun $net m3 $x $yn $yp
        dict set result $net [list $x $yp]
    }

    # clocks, bias and the load gates
    set yk [dict get $m10 gtrack,clkb]
    hrun clkb m2 $yk 9.6 [lindex [dict get $m10 g,clkb] 0]
    hrun clkb m2 [dict get $s3 gtrack,clkb] 9.6 [lindex [dict get $s3 g,clkb] 0]
    dict set result clkb [list 9.6 [dict get $s3 gtrack,clkb] $yk]
    hrun clk m2 [dict get $s3 gtrack,clk] 8.7 [lindex [dict get $s3 g,clk] 0]
    dict set result clk [list 8.7 [dict get $s3 gtrack,clk]]
    dict set result vbn [list [dict get $s4 gtrack,vbn] [dict get $s4 x0] [dict get $s4 x1]]
    set yg [dict get $ld gtrack,vss]
    hrun vss m2 $yg [lindex [dict get $ld g,vss] end] 13.4
    vrun vss m3 13.4 $yg [expr {$y + 0.5}]
    stack vss 13.4 $yg 2 3
    stack vss 13.4 [expr {$y + 0.5}] 1 3
    dict set result pa_p [list 6.5 [dict get $s1 gtrack,pa_p]]
    dict set result pa_n [list 6.91 [dict get $s1 gtrack,pa_n]]
    dict set result top [expr {[dict get $ld rail] + 0.39}]
    return $result
}

proc block_tl2 {y} {
    global W
    lassign [finger tl2.in] wi li
    lassign [finger tl2.cross] wc lc
    lassign [finger tl2.clock] wk lk
    lassign [finger tl2.tail] wt lt nt
    lassign [finger tl2.cap] wa la
    lassign [finger tl2.diode] wd ld
    lassign [finger tl2.pcross] wx lx
    set band [expr {max($wi, $wc, $wk, $wt, $wa)}]
    set b [nbase $y $band 5]
    set pb [pbase $b 4]
    set common [list -dir down -rail vss -ntracks 5 -wband $band -norail 1]
    set s5 [row n 5.0 $b $wa $la {l1_p} {l2_p l2_p} {*}$common -levels {l2_p 1} -glevels {l1_p 2}]
    set s6 [row n 6.3 $b $wa $la {l1_n} {l2_n l2_n} {*}$common -levels {l2_n 0} -glevels {l1_n 3}]
    set s3 [row n 7.6 $b $wk $lk {clkb clk clk clkb} {tl2_s1 tl2_tail tl2_s2 tl2_tail tl2_s1} {*}$common \
            -levels {tl2_s1 2 tl2_tail 3 tl2_s2 4} -glevels {clkb 0 clk 1}]
    set s1 [row n 10.4 $b $wi $li {l1_p l1_n l1_n l1_p} {l2_n tl2_s1 l2_p tl2_s1 l2_n} {*}$common \
            -levels {l2_n 0 l2_p 1 tl2_s1 2} -glevels {l1_p 0 l1_n 1}]
    set s2 [row n 13.0 $b $wc $lc {l2_p l2_n l2_n l2_p} {l2_n tl2_s2 l2_p tl2_s2 l2_n} {*}$common \
            -levels {l2_n 0 l2_p 1 tl2_s2 4} -glevels {l2_p 0 l2_n 1}]
    set s4 [row n 15.7 $b $wt $lt [repeat vbn $nt] [alternate vss tl2_tail $nt] {*}$common \
            -levels {tl2_tail 3} -glevels {vbn 0}]
    rail n 0 [expr {$W - 1.0}] [expr {$y + 0.5}]
    set pwell [list -rail vdd -ntracks 2 -wband [expr {max($wd, $wx)}] -levels {l2_p 0 l2_n 1} -glevels {l2_p 1 l2_n 0}]
    set p1 [row p 16.2 $pb $wd $ld {l2_p l2_n} {l2_p vdd l2_n} {*}$pwell -norail 1]
    set p2 [row p 18.0 $pb $wx $lx {l2_n l2_p} {l2_p vdd l2_n} {*}$pwell -railx [list 15.9 $W]]

    # n side joins
    foreach {net from to} {l2_p s5 s1 l2_n s6 s1 tl2_s1 s3 s1 tl2_s2 s3 s2 tl2_tail s3 s4 l2_n s1 s2 l2_p s1 s2} {
        set ra [set $from]
        set rb [set $to]
        set xa [lindex [dict get $ra sd,$net] end]
        set xb [lindex [dict get $rb sd,$net] 0]
        hrun $net m2 [dict get $ra track,$net] [expr {min($xa, $xb)}] [expr {max($xa, $xb)}]
    }
    foreach net {l2_p l2_n} {
        hrun $net m2 [dict get $p1 track,$net] [lindex [dict get $p1 sd,$net] 0] [lindex [dict get $p2 sd,$net] end]
        hrun $net m2 [dict get $p1 gtrack,$net] [lindex [dict get $p1 g,$net] 0] [lindex [dict get $p2 g,$net] end]
    }

    # inputs, on to the capacitors
    foreach net {l1_p l1_n} x {11.0 11.45} cap [list $s5 $s6] {
        set yc [dict get $cap gtrack,$net]
        hrun $net m2 $yc [lindex [dict get $cap g,$net] 0] $x
        stack $net $x [dict get $s1 gtrack,$net] 2 3
        stack $net $x $yc 2 3
        dict set result $net [list $x $yc]
    }

    # outputs over the cross pair
    foreach net {l2_p l2_n} x {13.5 13.95} {
        set yn [dict get $s2 track,$net]
        set yp [dict get $p1 track,$net]
        hrun $net m2 $yp $x [lindex [dict get $p1 sd,$net] 0]
        hrun $net m2 [dict get $p1 gtrack,$net] $x [lindex [dict get $p1 g,$net] 0]
        foreach yy [list $yn [dict get $s2 gtrack,$net] [dict get $p1 gtrack,$net] $yp] { stack $net $x $yy 2 3 }
        vrun $net m3 $x $yn $yp
        dict set result $net [list $x $yp]
    }

    # clocks and bias
    hrun clk m2 [dict get $s3 gtrack,clk] 8.7 [lindex [dict get $s3 g,clk] 0]
    hrun clkb m2 [dict get $s3 gtrack,clkb] 9.6 [lindex [dict get $s3 g,clkb] 0]
    dict set result clk [list 8.7 [dict get $s3 gtrack,clk]]
    dict set result clkb [list 9.6 [dict get $s3 gtrack,clkb]]
    dict set result vbn [list [dict get $s4 gtrack,vbn] [dict get $s4 x0] [dict get $s4 x1]]
    dict set result top [expr {[dict get $p2 rail] + 0.39}]
    return $result
}

proc block_regen {y} {
    global W
    lassign [finger rg.clock] wk lk
    lassign [finger rg.in] wi li
    lassign [finger rg.pcross] wp lp
    lassign [finger rg.ncross] wn ln nn
    lassign [finger rg.reset] wr lr
    set band [expr {max($wn, $wr, 0.3)}]
    set b [nbase $y $band 2]
    set pb [pbase $b 4]
    set common [list -dir down -rail vss -ntracks 2 -wband $band -norail 1 -levels {rg_n 0 rg_p 1}]
    if {$nn == 2} {
        set n1 [row n 12.3 $b $wn $ln {rg_p rg_n rg_n rg_p} {rg_n vss rg_p vss rg_n} {*}$common -glevels {rg_p 0 rg_n 1}]
    } else {
        set n1 [row n 12.3 $b $wn $ln {rg_p rg_n} {rg_n vss rg_p} {*}$common -glevels {rg_p 0 rg_n 1}]
    }
    set n2 [row n 15.9 $b $wr $lr {clkb clkb} {rg_p vss rg_n} {*}$common -glevels {clkb 0}]
    rail n 0 [expr {$W - 1.0}] [expr {$y + 0.5}]
    set pband [expr {max($wk, $wi, $wp)}]
    set pc [row p 10.3 $pb $wp $lp {rg_p} {rg_n rg_xn} -rail rg_xn -ntracks 3 -wband $pband -levels {rg_n 1} -glevels {rg_p 1}]
    set pi [row p 13.1 $pb $wi $li {l2_n l2_p l2_p l2_n} {rg_xp rg_tail rg_xn rg_tail rg_xp} -rail rg_tail -ntracks 3 -wband $pband \
            -levels {rg_xn 0 rg_xp 1} -glevels {l2_p 1 l2_n 0}]
    set pd [row p 17.3 $pb $wp $lp {rg_n} {rg_p rg_xp} -rail rg_xp -ntracks 3 -wband $pband -levels {rg_p 2} -glevels {rg_n 1}]
    set pa [row p 19.8 $pb $wk $lk {clkb clkb} {vdd rg_tail vdd} -rail vdd -ntracks 3 -wband $pband -levels {rg_tail 0} -glevels {clkb 1} \
            -railx [list 19.5 $W]]

    # n side
    hrun rg_p m2 [dict get $n1 track,rg_p] 12.35 [lindex [dict get $n2 sd,rg_p] 0]
    hrun rg_n m2 [dict get $n1 track,rg_n] 11.9 [lindex [dict get $n2 sd,rg_n] end]
    hrun rg_p m2 [dict get $n1 gtrack,rg_p] 12.35 [lindex [dict get $n1 g,rg_p] 0]
    hrun rg_n m2 [dict get $n1 gtrack,rg_n] [lindex [dict get $n1 g,rg_n] end] 15.7

    # The cross-coupled loads sit either side of the input pair, so each output rises on both sides.
    hrun rg_p m2 [dict get $pc gtrack,rg_p] [lindex [dict get $pc g,rg_p] 0] 12.35
    hrun rg_n m2 [dict get $pc track,rg_n] [lindex [dict get $pc sd,rg_n] 0] 11.9
    hrun rg_n m2 [dict get $pd gtrack,rg_n] 15.7 [lindex [dict get $pd g,rg_n] 0]
    hrun rg_p m2 [dict get $pd track,rg_p] 16.15 [lindex [dict get $pd sd,rg_p] 0]
    foreach {net x ends} [list rg_n 11.9 [list [dict get $n1 track,rg_n] [dict get $pc track,rg_n]] \
                               rg_p 16.15 [list [dict get $n1 track,rg_p] [dict get $pd track,rg_p]]] {
        riser $net m3 $x {*}$ends
    }
    foreach {net x ys} [list rg_p 12.35 [list [dict get $n1 track,rg_p] [dict get $n1 gtrack,rg_p] [dict get $pc gtrack,rg_p]] \
                             rg_n 15.7 [list [dict get $n1 track,rg_n] [dict get $n1 gtrack,rg_n] [dict get $pd gtrack,rg_n]]] {
        foreach yy $ys { stack $net $x $yy 2 3 }
        vrun $net m3 $x [lindex $ys 0] [lindex $ys end]
        dict set result $net [list $x [lindex $ys end]]
    }

    # wells tied to their sources
    foreach {net x yt row} [list rg_xn 11.2 [dict get $pi track,rg_xn] $pc rg_tail 15.2 [dict get $pa track,rg_tail] $pi \
                                 rg_xp 17.2 [dict get $pi track,rg_xp] $pd] {
        stack $net $x [dict get $row rail] 1 3
        vrun $net m3 $x $yt [dict get $row rail]
        stack $net $x $yt 2 3
    }
    hrun rg_xn m2 [dict get $pi track,rg_xn] 11.2 [lindex [dict get $pi sd,rg_xn] 0]
    hrun rg_tail m2 [dict get $pa track,rg_tail] 15.2 [lindex [dict get $pa sd,rg_tail] 0]
    hrun rg_xp m2 [dict get $pi track,rg_xp] [lindex [dict get $pi sd,rg_xp] 0] 17.2

    # inputs and the reset clock
    foreach net {l2_p l2_n} x {13.5 13.95} {
        hrun $net m2 [dict get $pi gtrack,$net] $x [lindex [dict get $pi g,$net] 0]
        stack $net $x [dict get $pi gtrack,$net] 2 3
        dict set result $net [list $x [dict get $pi gtrack,$net]]
    }
    hrun clkb m2 [dict get $n2 gtrack,clkb] [lindex [dict get $n2 g,clkb] 0] 18.5
    hrun clkb m2 [dict get $pa gtrack,clkb] 18.5 [lindex [dict get $pa g,clkb] end]
    dict set result clkb [list 18.5 [dict get $n2 gtrack,clkb] [dict get $pa gtrack,clkb]]
    dict set result top [expr {[dict get $pa rail] + 0.39}]
    return $result
}

proc block_srlatch {y} {
    global W
    lassign [finger sr.nin] wni lni
    lassign [finger sr.pin] wpi lpi
    lassign [finger sr.ndown] wnd lnd
    lassign [finger sr.pup] wpu lpu
    lassign [finger sr.nkeep] wnk lnk
    lassign [finger sr.pkeep] wpk lpk
    set band [expr {max($wni, $wnd, $wnk, 0.3)}]
    set b [nbase $y $band 4]
    set pb [pbase $b 4]
    set levels {sr_sb 0 sr_rb 1 dout 2 doutb 3}
    set common [list -dir down -rail vss -ntracks 4 -wband $band -norail 1 -levels $levels]
    set na [row n 12.1 $b $wni $lni {rg_p rg_n} {sr_sb vss sr_rb} {*}$common -glevels {rg_p 0 rg_n 1}]
    set nb [row n 13.7 $b $wnd $lnd {rg_n rg_p} {dout vss doutb} {*}$common -glevels {rg_p 0 rg_n 1}]
    set nk [row n 16.3 $b $wnk $lnk {doutb dout} {dout vss doutb} {*}$common -glevels {doutb 2 dout 3}]
    rail n 0 [expr {$W - 1.0}] [expr {$y + 0.5}]
    set pband [expr {max($wpi, $wpu, $wpk, 0.3)}]
    set pwell [list -rail vdd -ntracks 4 -wband $pband -levels $levels -norail 1]
    set pa [row p 12.1 $pb $wpi $lpi {rg_p rg_n} {sr_sb vdd sr_rb} {*}$pwell -glevels {rg_p 3 rg_n 2}]
    set pp [row p 13.7 $pb $wpu $lpu {sr_sb sr_rb} {dout vdd doutb} {*}$pwell -glevels {sr_sb 0 sr_rb 1}]
    set pk [row p 16.3 $pb $wpk $lpk {doutb dout} {dout vdd doutb} {*}$pwell -glevels {doutb 1 dout 0}]
    rail p 11.8 $W [dict get $pk rail]

    # inputs, shared by the inverters and the pull-downs
    hrun rg_p m2 [dict get $na gtrack,rg_p] 12.35 [lindex [dict get $nb g,rg_p] 0]
    hrun rg_n m2 [dict get $na gtrack,rg_n] [lindex [dict get $na g,rg_n] 0] 15.7
    stack rg_p 12.35 [dict get $na gtrack,rg_p] 2 3
    stack rg_n 15.7 [dict get $na gtrack,rg_n] 2 3

    # internal nets and outputs, each on one riser
    foreach {net x gates rows} [list sr_sb 13.5 $pp [list $na $pa] sr_rb 13.91 $pp [list $na $pa] \
                                     dout 15.25 $nk [list $nb $nk $pp $pk] doutb 18.4 $nk [list $nb $nk $pp $pk]] {
        set ys {}
        foreach row $rows {
            set yy [dict get $row track,$net]
            set xs [dict get $row sd,$net]
            hrun $net m2 $yy [expr {min($x, [lindex $xs 0])}] [expr {max($x, [lindex $xs end])}]
            if {$yy ni $ys} { lappend ys $yy }
        }
        set yg [dict get $gates gtrack,$net]
        hrun $net m2 $yg $x [lindex [dict get $gates g,$net] 0]
        lappend ys $yg
        foreach yy $ys { stack $net $x $yy 2 3 }
        set ys [lsort -real $ys]
        vrun $net m3 $x [lindex $ys 0] [lindex $ys end]
        dict set result $net [list $x [lindex $ys end]]
    }
    dict set result rg_p [list 12.35 [dict get $na gtrack,rg_p]]
    dict set result rg_n [list 15.7 [dict get $na gtrack,rg_n]]
    dict set result top [expr {[dict get $pk rail] + 0.39}]
    return $result
}
