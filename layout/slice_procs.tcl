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
# of the rail net run on past the tracks to the tap rail. A row narrower than its band
# sits against the tracks and is given -lift, the distance by which its gate pads rise
# to the band's pad levels. -gpads sets the pad level of each finger in turn, and the
# nets in -notracks and -nogtracks get no source and drain or gate track of their own.
set pitch(track) 0.41
set pitch(gate) 0.5

proc row {type x y w l gates nets args} {
    global pitch
    array set opt {-dir up -tbase 0.3 -levels {} -glevels {} -rail {} -dummies 0 -railx {} -norail 0 -wband 0 -ntracks 0
                   -lift 0 -gpads {} -notracks {} -nogtracks {}}
    array set opt $args
    set sign [expr {$opt(-dir) eq "up" ? 1 : -1}]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set gy [list apply {{y sign v} {expr {$y + $sign * $v}}} $y $sign]

    # track levels
    set levels [free_levels $opt(-levels) [lsearch -all -inline -not $nets $opt(-rail)]]
    if {[llength $opt(-gpads)]} {
        set padlevels $opt(-gpads)
    } else {
        set glevels [free_levels $opt(-glevels) $gates]
        set padlevels [lmap net $gates { dict get $glevels $net }]
    }
    set top $opt(-ntracks)
    dict for {net level} $levels { if {$level + 1 > $top} { set top [expr {$level + 1}] } }
    set wd [expr {max($w, 0.3)}]
    set bone [expr {$w < 0.3 ? 0.03 : 0.0}]
    set band [expr {max($wd, $opt(-wband))}]
    set vtrack [expr {$band + $opt(-tbase)}]
    set vrail [expr {$top ? $vtrack + ($top - 1) * $pitch(track) + 0.545 : $band + 0.5}]
    set lift $opt(-lift)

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
    set pads {}
    foreach gx $fingers net $gates level $padlevels {
        set vpad [expr {-0.315 - $lift - $level * $pitch(gate)}]
        gate_pad $gx [{*}$gy $vpad] $l
        rect poly [expr {$gx - $l / 2.0}] [{*}$gy [expr {$w + 0.18}]] [expr {$gx + $l / 2.0}] [{*}$gy $vpad]
        set half [expr {max(0.15, $l / 2.0)}]
        set ends [lsort -real [list [{*}$gy $w] [{*}$gy [expr {$vpad - 0.15}]]]]
        claimat poly $net [expr {$gx - $half}] [lindex $ends 0] [expr {$gx + $half}] [lindex $ends 1]
        via1 $gx [{*}$gy $vpad]
        dict lappend result g,$net $gx
        dict lappend pads [list $net $level] $gx
    }

    # dummy islands tied to the rail net
    if {$opt(-dummies)} {
        foreach left $islands side {0 1} {
            rect $diff $left [{*}$gy 0] [expr {$left + 0.68 + $l}] [{*}$gy $w]
            set gx [expr {$left + 0.34 + $l / 2.0}]
            set vpad [expr {-0.315 - $lift}]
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
        dict set result track,$net [{*}$gy $v]
        if {$net in $opt(-notracks)} continue
        set xs [dict get $result sd,$net]
        track $net m2 [{*}$gy $v] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.145
    }
    dict for {key xs} $pads {
        lassign $key net level
        set v [expr {-0.315 - $lift - $level * $pitch(gate)}]
        dict set result gtrack,$net,$level [{*}$gy $v]
        if {![dict exists $result gtrack,$net]} { dict set result gtrack,$net [{*}$gy $v] }
        if {$net in $opt(-nogtracks)} continue
        track $net m2 [{*}$gy $v] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.145
    }

    # rail and well
    set railx $opt(-railx)
    if {$railx eq ""} { set railx [list [expr {$left - 0.3}] [expr {$right + 0.3}]] }
    lassign $railx rx0 rx1
    if {!$opt(-norail)} { rail $type $rx0 $rx1 [{*}$gy $vrail] }
    set vlow [expr {-0.315 - $lift - [tcl::mathfunc::max {*}$padlevels] * $pitch(gate) - 0.155}]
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
# Every wire outside the row internals, and every gate above its diffusion, is claimed for
# its net, and a claim that comes within the spacing of another net's stops the script.
set claims {}
proc claim {layer net x0 y0 x1 y1} {
    set space [expr {$layer in {m1 poly} ? 0.179 : 0.209}]
    foreach other $::claims {
        lassign $other layer2 net2 a0 b0 a1 b1
        if {$layer2 ne $layer || $net2 eq $net} continue
        if {$x0 < $a1 + $space && $a0 < $x1 + $space && $y0 < $b1 + $space && $b0 < $y1 + $space} {
            error "$layer of $net at ($x0 $y0 $x1 $y1) comes near $net2 at ($a0 $b0 $a1 $b1)"
        }
    }
    lappend ::claims [list $layer $net $x0 $y0 $x1 $y1]
}

proc claimat {layer net x0 y0 x1 y1} {
    lassign $::origin ox oy
    claim $layer $net [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]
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

# MIRRORED ROWS
# The chain from the preamplifier to the regenerative latch is drawn about the slice's
# middle line. Each side is the mirror image of the other with every net of pairs
# exchanged for its twin, so the two sides of a differential net see the same wiring.
proc mirror {x} { expr {$::W - $x} }

proc twin {pairs net} {
    if {[dict exists $pairs $net]} { return [dict get $pairs $net] }
    return $net
}

proc twins {pairs items} { lmap item $items { twin $pairs $item } }

proc twinkeys {pairs levels} {
    set out {}
    dict for {net level} $levels { dict set out [twin $pairs $net] $level }
    return $out
}

proc rowwidth {w l count {dummies 0}} {
    set bone [expr {$w < 0.3 ? 0.03 : 0.0}]
    set width [expr {2 * (0.34 + $bone) + ($count - 1) * (0.38 + 2 * $bone) + $count * $l}]
    if {$dummies} { set width [expr {$width + 2 * (0.89 + $l)}] }
    return $width
}

# A row in a band of the given width, against the band's tracks.
proc bandrow {type x base band w l gates nets args} {
    set wd [expr {max($w, 0.3)}]
    set lift [expr {$band - $wd}]
    set y [expr {$type eq "n" ? $base - $lift : $base + $lift}]
    set dir [expr {$type eq "n" ? "down" : "up"}]
    row $type $x $y $w $l $gates $nets -dir $dir -wband $wd -lift $lift {*}$args
}

proc centred {type base band w l gates nets args} {
    set dummies [expr {[dict exists $args -dummies] ? [dict get $args -dummies] : 0}]
    set x [expr {($::W - [rowwidth $w $l [llength $gates] $dummies]) / 2.0}]
    bandrow $type $x $base $band $w $l $gates $nets {*}$args
}

# A row left of the middle and its mirror image; -twin holds options for the right one alone.
proc mirrored {type x base band w l gates nets pairs args} {
    set extra {}
    if {[dict exists $args -twin]} {
        set extra [dict get $args -twin]
        dict unset args -twin
    }
    set dummies [expr {[dict exists $args -dummies] ? [dict get $args -dummies] : 0}]
    set left [bandrow $type $x $base $band $w $l $gates $nets {*}$args]
    set options {}
    dict for {key value} $args {
        switch -- $key {
            -levels - -glevels { set value [twinkeys $pairs $value] }
            -rail - -notracks - -nogtracks { set value [twins $pairs $value] }
            -gpads { set value [lreverse $value] }
            -railx { set value [list [mirror [lindex $value 1]] [mirror [lindex $value 0]]] }
        }
        lappend options $key $value
    }
    set x1 [mirror [expr {$x + [rowwidth $w $l [llength $gates] $dummies]}]]
    set right [bandrow $type $x1 $base $band $w $l [lreverse [twins $pairs $gates]] [lreverse [twins $pairs $nets]] \
               {*}$options {*}$extra]
    return [list $left $right]
}

proc mhrun {pairs net layer y x0 x1} {
    hrun $net $layer $y $x0 $x1
    hrun [twin $pairs $net] $layer $y [mirror $x0] [mirror $x1]
}

proc mstack {pairs net x y low high} {
    stack $net $x $y $low $high
    stack [twin $pairs $net] [mirror $x] $y $low $high
}

# A net reaches the other side over a Metal4 bridge at low: a jog at xj from its track at y
# up or down to the bridge, the bridge to its riser at xr, and on to a branch riser at xb
# where one is given. The twin's bridge is the mirror image at high. Both jogs span both
# bridge levels, so the two nets meet the same metal but for the bridges' height.
proc crossover {pairs net y low high xj xr {xb {}}} {
    set bottom [expr {min($y, $low)}]
    set top [expr {max($y, $high)}]
    foreach name [list $net [twin $pairs $net]] yb [list $low $high] side {0 1} {
        set f [expr {$side ? "mirror" : "expr"}]
        set j [$f $xj]
        set r [$f $xr]
        stack $name $j $y 2 3
        vrun $name m3 $j $bottom $top
        stack $name $j $yb 3 4
        stack $name $r $yb 3 4
        if {$xb eq ""} {
            hrun $name m4 $yb $j $r
        } else {
            set b [$f $xb]
            hrun $name m4 $yb $b $r
            stack $name $b $yb 3 4
        }
    }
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

# Baseline of an n row facing down onto a rail at y + 0.5, and of the p row facing up
# across the shared gate levels.
proc nbase {y band tracks} { expr {$y + 0.5 + $band + 0.3 + ($tracks - 1) * 0.41 + 0.545} }
proc pbase {nbase levels} { expr {$nbase + 0.63 + 0.5 * ($levels - 1)} }
proc level {base k} { expr {$base + 0.315 + 0.5 * $k} }

# The outputs leave at xo and its mirror, down to the trim DAC and up to TL1. The tail's
# gate filter sits over the tail pads, half of it on each side.
proc block_preamp {y xo} {
    global W pitch
    set xc [expr {$W / 2.0}]
    lassign [finger pa.in] wi li ni
    lassign [finger pa.tail] wt lt nt
    lassign [finger pa.load] wl ll
    lassign [finger pa.series] ws ls
    lassign [finger pa.cap] wf lf
    set pairs {pa_p pa_n pa_n pa_p inp inn inn inp}
    set band [expr {max($wi, $wt)}]
    set b [nbase $y $band 3]
    set pb [pbase $b 2]
    set n [list -rail vss -norail 1 -levels {pa_p 0 pa_n 0 pa_tail 2}]

    # input pair in the middle, tail either side
    set half [expr {$ni / 2}]
    set nets [concat pa_tail [repeat {pa_p pa_tail} $half] [repeat {pa_n pa_tail} $half]]
    set in [centred n $b $band $wi $li [concat [repeat inn $ni] [repeat inp $ni]] $nets {*}$n -dummies 1 -glevels {inn 0 inp 0}]
    set left [expr {$nt - $nt / 2}]
    set x [expr {[dict get $in x0] - 0.5 - [rowwidth $wt $lt $left]}]
    set tl [bandrow n $x $b $band $wt $lt [repeat vbf $left] [alternate vss pa_tail $left] {*}$n -glevels {vbf 0}]
    set right [expr {$nt / 2}]
    set tr [bandrow n [expr {[dict get $in x1] + 0.5}] $b $band $wt $lt [repeat vbf $right] [alternate vss pa_tail $right] \
            {*}$n -glevels {vbf 0}]
    rail n 0 [expr {$W - 1.0}] [expr {$y + 0.5}]
    set loads [centred p $pb $wl $wl $ll {vss vss} {pa_p vdd pa_n} -rail vdd -norail 1 -levels {pa_p 0 pa_n 0} -glevels {vss 0}]
    rail p 1.0 $W [dict get $loads rail]

    # tail
    hrun pa_tail m2 [dict get $in track,pa_tail] [lindex [dict get $tl sd,pa_tail] 0] [lindex [dict get $tr sd,pa_tail] end]

    # BIAS FILTER
    # The series device sits by the vbn riser, with its vbf track on the tail pads' level, so
    # its drain lands on the third tail pad.
    set yv [level $b 0]
    set ys [expr {$yv + 0.6 + 2 * $pitch(track)}]
    set x [expr {[lindex [dict get $tl g,vbf] 2] - [rowwidth $ws $ls 1] + 0.15}]
    lassign [mirrored n $x $ys 0.3 $ws $ls {vdd} {vbn vbf} {} -levels {vbn 0 vbf 2} -notracks {vbn vbf} -norail 1 \
             -glevels {vdd 0}] sl sr
    set yn [dict get $sl track,vbn]
    mhrun {} vbn m2 $yn [lindex [dict get $sl sd,vbn] 0] 2.5
    set yr [dict get $loads rail]
    foreach row [list $sl $sr] {
        set gx [dict get $row g,vdd]
        wire vdd m1 [expr {$gx - 0.08}] [dict get $row gtrack,vdd] [expr {$gx + 0.08}] $yr
    }

    # The capacitor's gate runs down onto a poly strap over the tail pads, and one source
    # column drops between two pads onto a tail source stripe. Its contacts keep 0.12 um off
    # the gate, not 0.11, so that the columns fall on the tails' source pitch; both tails begin
    # with a source at the pair, so the drops mirror.
    set yf [expr {$yv + 0.35}]
    if {$yf + $wf + 0.6 > $yr - 0.36} { error "preamp: filter capacitor runs into the p rail" }
    set ytail [expr {$b - $band + $wt}]
    set reach [expr {$lf / 2.0 + 0.2}]
    set gx [lindex [dict get $tl g,vbf] end-1]
    foreach row [list $tl $tr] centre [list $gx [mirror $gx]] outer {0 1} {
        set pads [dict get $row g,vbf]
        set s0 [expr {[lindex $pads 0] - $lt / 2.0}]
        set s1 [expr {[lindex $pads end] + $lt / 2.0}]
        wire vbf poly $s0 [expr {$yv - 0.15}] $s1 [expr {$yv + 0.15}]
        set p0 [expr {$centre - $lf / 2.0}]
        set p1 [expr {$centre + $lf / 2.0}]
        rect ndiff [expr {$p0 - 0.35}] $yf [expr {$p1 + 0.35}] [expr {$yf + $wf}]
        wire vbf poly $p0 [expr {$yf - 0.18}] $p1 [expr {$yf + $wf + 0.18}]
        wire vbf poly [expr {max($p0, $s0)}] [expr {$yv - 0.15}] [expr {min($p1, $s1)}] [expr {$yf - 0.18}]
        set columns [list [expr {$centre - $reach}] [expr {$centre + $reach}]]
        foreach cx $columns {
            rect ndc [expr {$cx - 0.08}] [expr {$yf + 0.07}] [expr {$cx + 0.08}] [expr {$yf + $wf - 0.07}]
            wire vss m1 [expr {$cx - 0.08}] [expr {$yf + 0.02}] [expr {$cx + 0.08}] [expr {$yf + $wf + 0.6}]
        }
        wire vss m1 [expr {[lindex $columns 0] - 0.08}] [expr {$yf + $wf + 0.4}] [expr {[lindex $columns 1] + 0.08}] [expr {$yf + $wf + 0.6}]
        set cx [lindex $columns $outer]
        set k [lsearch -exact -real [lmap r [dict get $row regions] { snap $r }] [snap $cx]]
        if {$k < 0 || $k % 2} { error "preamp: filter capacitor column at $cx is on no tail source" }
        wire vss m1 [expr {$cx - 0.08}] [expr {$ytail - 0.1}] [expr {$cx + 0.08}] [expr {$yf + 0.1}]
    }

    # vbf across the middle, above the load gates
    set yx [expr {[dict get $loads gtrack,vss] + 0.45}]
    set xa [lindex [dict get $sl sd,vbf] 0]
    foreach x [list $xa [mirror $xa]] { via1 $x $yx }
    hrun vbf m2 $yx $xa [mirror $xa]

    # outputs
    foreach row [list $in $loads] end {end 0} {
        set yy [dict get $row track,pa_p]
        mhrun $pairs pa_p m2 $yy $xo [lindex [dict get $row sd,pa_p] $end]
        mstack $pairs pa_p $xo $yy 2 3
    }

    # load gates to vss on the middle line
    set yg [dict get $loads gtrack,vss]
    stack vss $xc $yg 2 3
    vrun vss m3 $xc [expr {$y + 0.5}] $yg
    stack vss $xc [expr {$y + 0.5}] 1 3

    dict set result inn [list [expr {$xc - 1.0}] $yv]
    dict set result inp [list [expr {$xc + 1.0}] $yv]
    dict set result pa_p [list $xo [dict get $in track,pa_p]]
    dict set result pa_n [list [mirror $xo] [dict get $in track,pa_n]]
    dict set result vbn [list $yn]
    dict set result top [expr {[dict get $loads rail] + 0.39}]
    return $result
}

# The inputs arrive at xi and its mirror. The cross-coupled pairs sit under the branch
# risers at xb and its mirror.
proc block_tl1 {y xi xb} {
    global W
    set xc [expr {$W / 2.0}]
    lassign [finger tl1.in] wi li
    lassign [finger tl1.cross] wc lc
    lassign [finger tl1.clock] wk lk
    lassign [finger tl1.tail] wt lt nt
    lassign [finger tl1.load] wl ll
    lassign [finger tl1.reset] wr lr
    set pairs {l1_p l1_n l1_n l1_p pa_p pa_n pa_n pa_p}
    set band [expr {max($wi, $wc, $wk, $wt)}]
    set b [nbase $y $band 5]
    set pb [pbase $b 4]
    # Level 1 stays empty to keep the outputs' track off the input pair's sources; TL2 and the
    # regenerative latch keep the same gap around their outputs.
    set n [list -rail vss -norail 1 -levels {l1_n 0 l1_p 0 tl1_s1 2 tl1_s2 3 tl1_tail 4}]

    # n rows from the middle out: inputs, cross pair, clock switches, tail
    set x [expr {$xc - 0.25 - [rowwidth $wi $li 2]}]
    lassign [mirrored n $x $b $band $wi $li {pa_p pa_p} {tl1_s1 l1_n tl1_s1} $pairs {*}$n -glevels {pa_p 1}] inl inr
    set x [expr {$xb - [rowwidth $wc $lc 2] / 2.0}]
    lassign [mirrored n $x $b $band $wc $lc {l1_p l1_p} {tl1_s2 l1_n tl1_s2} $pairs {*}$n -glevels {l1_p 0}] crl crr
    if {[dict get $crl x1] + 0.5 > [dict get $inl x0]} { error "tl1: cross pair at $xb runs into the inputs" }
    set x [expr {[dict get $crl x0] - 0.5 - [rowwidth $wk $lk 2]}]
    lassign [mirrored n $x $b $band $wk $lk {clk clkb} {tl1_s1 tl1_tail tl1_s2} $pairs {*}$n -glevels {clk 1 clkb 3}] kl kr
    set half [expr {$nt / 2}]
    set x [expr {[dict get $kl x0] - 0.5 - [rowwidth $wt $lt $half]}]
    lassign [mirrored n $x $b $band $wt $lt [repeat vbn $half] [alternate vss tl1_tail $half] $pairs {*}$n -glevels {vbn 0}] tl tr
    rail n 0 [expr {$W - 1.0}] [expr {$y + 0.5}]

    # p rows: reset switch in the middle, loads either side
    set pband [expr {max($wl, $wr)}]
    set p [list -rail vdd -norail 1 -levels {l1_n 0 l1_p 0}]
    set reset [centred p $pb $pband $wr $lr {clkb} {l1_n l1_p} {*}$p -glevels {clkb 0} -notracks {l1_n l1_p}]
    set x [expr {[dict get $reset x0] - 0.5 - [rowwidth $wl $ll 1]}]
    lassign [mirrored p $x $pb $pband $wl $ll {vss} {vdd l1_n} $pairs {*}$p -glevels {vss 1} -nogtracks {vss}] ldl ldr
    rail p 1.0 $W [dict get $ldl rail]

    # joins
    mhrun $pairs l1_n m2 [dict get $inl track,l1_n] [lindex [dict get $crl sd,l1_n] 0] [lindex [dict get $inl sd,l1_n] 0]
    mhrun $pairs l1_n m2 [dict get $reset track,l1_n] [lindex [dict get $ldl sd,l1_n] 0] [lindex [dict get $reset sd,l1_n] 0]
    foreach net {tl1_s1 tl1_s2} {
        hrun $net m2 [dict get $kl track,$net] [lindex [dict get $kl sd,$net] 0] [lindex [dict get $kr sd,$net] 0]
    }
    hrun tl1_tail m2 [dict get $kl track,tl1_tail] [lindex [dict get $tl sd,tl1_tail] 0] [lindex [dict get $tr sd,tl1_tail] end]

    # Outputs rise on each side of the middle. The cross-coupled gates and the far side of TL2
    # take the other output from a branch riser, which the slice joins to it between TL1 and
    # TL2.
    set xr [expr {$xc - 1.2}]
    set yn [dict get $inl track,l1_n]
    set yp [dict get $reset track,l1_n]
    mhrun $pairs l1_n m2 $yp $xr [lindex [dict get $reset sd,l1_n] 0]
    foreach net {l1_n l1_p} x [list $xr [mirror $xr]] {
        foreach yy [list $yn $yp] { stack $net $x $yy 2 3 }
        dict set result $net [list $x $yn]
    }
    set yg [dict get $crl gtrack,l1_p]
    mstack $pairs l1_p $xb $yg 2 3
    dict set result branch,l1_p [list $xb $yg]
    dict set result branch,l1_n [list [mirror $xb] $yg]

    # load gates to vss on the middle line
    set yv [dict get $ldl gtrack,vss]
    hrun vss m2 $yv [lindex [dict get $ldl g,vss] 0] [lindex [dict get $ldr g,vss] 0]
    stack vss $xc $yv 2 3
    vrun vss m3 $xc [expr {$y + 0.5}] $yv
    stack vss $xc [expr {$y + 0.5}] 1 3

    # inputs, clocks and bias
    set yi [dict get $inl gtrack,pa_p]
    mhrun $pairs pa_p m2 $yi $xi [lindex [dict get $inl g,pa_p] 0]
    mstack $pairs pa_p $xi $yi 2 3
    set yk [dict get $reset gtrack,clkb]
    hrun clkb m2 $yk 1.9 [mirror 1.9]
    set yc [dict get $kl gtrack,clk]
    mhrun {} clk m2 $yc 1.3 [lindex [dict get $kl g,clk] 0]
    set yb [dict get $tl gtrack,vbn]
    mhrun {} vbn m2 $yb 2.5 [lindex [dict get $tl g,vbn] end]

    dict set result pa_p [list $xi $yi]
    dict set result pa_n [list [mirror $xi] $yi]
    dict set result clk [list $yc]
    dict set result clkb [list $yk]
    dict set result vbn [list $yb]
    dict set result top [expr {[dict get $ldl rail] + 0.39}]
    return $result
}

# The far-side inputs of the neutralising fingers arrive on branch risers at xb and its mirror.
proc block_tl2 {y xb} {
    global W
    set xc [expr {$W / 2.0}]
    lassign [finger tl2.in] wi li
    lassign [finger tl2.cross] wc lc
    lassign [finger tl2.clock] wk lk
    lassign [finger tl2.tail] wt lt nt
    lassign [finger tl2.cap] wa la
    lassign [finger tl2.diode] wd ld
    lassign [finger tl2.pcross] wx lx
    if {$wa != $wi || $la != $li} { error "tl2.cap shares the input rows, so it needs the size of a tl2.in finger" }
    set pairs {l1_p l1_n l1_n l1_p l2_p l2_n l2_n l2_p}
    set xo [expr {$xc - 3.0}]
    set band [expr {max($wi, $wc, $wk, $wt)}]
    set b [nbase $y $band 5]
    set pb [pbase $b 4]
    set n [list -rail vss -norail 1 -levels {l2_p 0 l2_n 0 tl2_s1 2 tl2_s2 3 tl2_tail 4}]

    # n rows from the middle out: cross pair, inputs, the neutralising finger under the branch
    # riser, clock switches, tail
    set cross [centred n $b $band $wc $lc {l2_n l2_n l2_p l2_p} {tl2_s2 l2_p tl2_s2 l2_n tl2_s2} {*}$n -glevels {l2_n 1 l2_p 1}]
    set x [expr {[dict get $cross x0] - 0.5 - [rowwidth $wi $li 2]}]
    lassign [mirrored n $x $b $band $wi $li {l1_n l1_n} {tl2_s1 l2_p tl2_s1} $pairs {*}$n -glevels {l1_n 0}] inl inr
    set x [expr {$xb - 0.34 - $la / 2.0}]
    lassign [mirrored n $x $b $band $wa $la {l1_p} {l2_p l2_p} $pairs {*}$n -glevels {l1_p 0}] ntl ntr
    if {[dict get $ntl x1] + 0.5 > [dict get $inl x0]} { error "tl2: neutralising finger at $xb runs into the inputs" }
    set x [expr {[dict get $ntl x0] - 0.5 - [rowwidth $wk $lk 2]}]
    lassign [mirrored n $x $b $band $wk $lk {clkb clk} {tl2_s1 tl2_tail tl2_s2} $pairs {*}$n -glevels {clkb 1 clk 2}] kl kr
    set half [expr {$nt / 2}]
    set x [expr {[dict get $kl x0] - 0.5 - [rowwidth $wt $lt $half]}]
    lassign [mirrored n $x $b $band $wt $lt [repeat vbn $half] [alternate vss tl2_tail $half] $pairs {*}$n -glevels {vbn 0}] tl tr
    rail n 0 [expr {$W - 1.0}] [expr {$y + 0.5}]

    # p rows: cross pair, then the diodes, either side
    set xj [expr {$xc - 0.9}]
    set pband [expr {max($wd, $wx)}]
    set p [list -rail vdd -norail 1 -levels {l2_p 0 l2_n 0}]
    set x [expr {$xj - [rowwidth $wx $lx 2] / 2.0}]
    lassign [mirrored p $x $pb $pband $wx $lx {l2_n l2_n} {vdd l2_p vdd} $pairs {*}$p -glevels {l2_n 1}] pcl pcr
    set x [expr {[dict get $pcl x0] - 0.5 - [rowwidth $wd $ld 2]}]
    lassign [mirrored p $x $pb $pband $wd $ld {l2_p l2_p} {vdd l2_p vdd} $pairs {*}$p -glevels {l2_p 0}] dl dr
    rail p 1.0 $W [dict get $dl rail]
    rect nwell [expr {[dict get $dl x0] - 0.31}] [expr {$pb - 0.31}] [expr {[dict get $dr x1] + 0.31}] [dict get $dl rail]

    # joins
    mhrun $pairs l2_p m2 [dict get $cross track,l2_p] [lindex [dict get $ntl sd,l2_p] 0] [lindex [dict get $cross sd,l2_p] 0]
    mhrun $pairs l2_p m2 [dict get $dl track,l2_p] $xo [lindex [dict get $pcl sd,l2_p] 0]
    foreach net {tl2_s1 tl2_s2} {
        hrun $net m2 [dict get $kl track,$net] [lindex [dict get $kl sd,$net] 0] [lindex [dict get $kr sd,$net] 0]
    }
    hrun tl2_tail m2 [dict get $kl track,tl2_tail] [lindex [dict get $tl sd,tl2_tail] 0] [lindex [dict get $tr sd,tl2_tail] end]

    # inputs: the near one from the riser by the middle, the far one from the branch
    set yi [dict get $inl gtrack,l1_n]
    set xl [expr {$xc - 1.2}]
    mhrun $pairs l1_n m2 $yi [lindex [dict get $inl g,l1_n] 0] $xl
    mstack $pairs l1_n $xl $yi 2 3
    mstack $pairs l1_p $xb $yi 2 3
    dict set result l1_n [list $xl $yi]
    dict set result l1_p [list [mirror $xl] $yi]
    dict set result branch,l1_p [list $xb $yi]
    dict set result branch,l1_n [list [mirror $xb] $yi]

    # The outputs rise 0.9 um from TL1's branch risers and 1.8 um from its main ones, so each
    # l1 net couples more to the l2 net of its own side (0.28 fF) than to the other (0.21 fF),
    # over-neutralising TL2's kickback onto TL1. The other sign leaves TL1 a memory of the last
    # decision; 0.04 fF that way fails the alternating 1 mV chain bench at typ.
    # The cross-coupled gates take the other output over a bridge across the p rows, whose
    # jog also feeds the p cross pair.
    set yn [dict get $cross track,l2_p]
    set yp [dict get $dl track,l2_p]
    set yd [dict get $dl gtrack,l2_p]
    mhrun $pairs l2_p m2 $yd [lindex [dict get $dl g,l2_p] 0] $xo
    foreach net {l2_p l2_n} x [list $xo [mirror $xo]] {
        foreach yy [list $yn $yd $yp] { stack $net $x $yy 2 3 }
        vrun $net m3 $x $yn $yp
        dict set result $net [list $x $yp]
    }
    set yg [dict get $cross gtrack,l2_n]
    set yc [dict get $pcl gtrack,l2_n]
    crossover $pairs l2_n $yg [expr {$pb + 0.25}] [expr {$pb + 1.75}] $xj [mirror $xo]
    mstack $pairs l2_n $xj $yc 2 3

    # clocks and bias
    set yk [dict get $kl gtrack,clkb]
    mhrun {} clkb m2 $yk 1.9 [lindex [dict get $kl g,clkb] 0]
    set yc [dict get $kl gtrack,clk]
    mhrun {} clk m2 $yc 1.3 [lindex [dict get $kl g,clk] 0]
    set yv [dict get $tl gtrack,vbn]
    mhrun {} vbn m2 $yv 2.5 [lindex [dict get $tl g,vbn] end]
    dict set result clk [list $yc]
    dict set result clkb [list $yk]
    dict set result vbn [list $yv]
    dict set result top [expr {[dict get $dl rail] + 0.39}]
    return $result
}

proc block_regen {y} {
    global W
    set xc [expr {$W / 2.0}]
    lassign [finger rg.clock] wk lk
    lassign [finger rg.in] wi li
    lassign [finger rg.pcross] wp lp
    lassign [finger rg.ncross] wn ln
    lassign [finger rg.reset] wr lr
    set pairs {l2_p l2_n l2_n l2_p rg_p rg_n rg_n rg_p rg_xn rg_xp rg_xp rg_xn}
    set band [expr {max($wn, $wr, 0.3)}]
    set b [nbase $y $band 1]
    set pb [pbase $b 4]
    set n [list -rail vss -norail 1 -levels {rg_n 0 rg_p 0}]

    # n rows: cross pair in the middle, reset switches outside
    set nc [centred n $b $band $wn $ln {rg_p rg_p rg_n rg_n} {vss rg_n vss rg_p vss} {*}$n -glevels {rg_p 0 rg_n 0}]
    set x [expr {[dict get $nc x0] - 0.5 - [rowwidth $wr $lr 1]}]
    lassign [mirrored n $x $b $band $wr $lr {clkb} {vss rg_n} $pairs {*}$n -glevels {clkb 2}] rl rr
    rail n 0 [expr {$W - 1.0}] [expr {$y + 0.5}]

    # p rows, each in its own well: input pair in the middle, cross loads, then the tail switches.
    # Wells of different nets are kept 1.1 um apart.
    set pband [expr {max($wk, $wi, $wp)}]
    set p [list -ntracks 5 -levels {rg_xn 0 rg_xp 0 rg_n 2 rg_p 2 rg_tail 4}]
    set in [centred p $pb $pband $wi $li {l2_p l2_p l2_n l2_n} {rg_tail rg_xn rg_tail rg_xp rg_tail} {*}$p -rail rg_tail \
            -glevels {l2_p 0 l2_n 0}]
    set x [expr {[dict get $in x0] - 1.72 - [rowwidth $wp $lp 1]}]
    lassign [mirrored p $x $pb $pband $wp $lp {rg_p} {rg_n rg_xn} $pairs {*}$p -rail rg_xn -glevels {rg_p 2}] pl pr
    set x [expr {[dict get $pl x0] - 1.72 - [rowwidth $wk $lk 1]}]
    lassign [mirrored p $x $pb $pband $wk $lk {clkb} {vdd rg_tail} $pairs {*}$p -rail vdd -glevels {clkb 1} \
             -twin [list -railx [list [expr {[mirror $x] - [rowwidth $wk $lk 1] - 0.3}] $W]]] kl kr

    # joins; the sources of the cross loads also tie their wells
    mhrun $pairs rg_n m2 [dict get $nc track,rg_n] [lindex [dict get $rl sd,rg_n] 0] [lindex [dict get $nc sd,rg_n] 0]
    set yx [dict get $in track,rg_xn]
    set xs [lindex [dict get $pl regions] 1]
    via1 $xs $yx
    via1 [mirror $xs] $yx
    mhrun $pairs rg_xn m2 $yx $xs [lindex [dict get $in sd,rg_xn] 0]
    set xr [expr {$xc - 1.0}]
    mhrun $pairs rg_n m2 [dict get $pl track,rg_n] [lindex [dict get $pl sd,rg_n] 0] $xr
    set yt [dict get $kl track,rg_tail]
    hrun rg_tail m2 $yt [lindex [dict get $kl sd,rg_tail] 0] [lindex [dict get $kr sd,rg_tail] 0]
    via1 $xc $yt

    # outputs on risers beside the middle, clear of the inputs; the cross-coupled gates take
    # the other output over a bridge, whose jog rises on to the p cross pair
    set yn [dict get $nc track,rg_n]
    set yp [dict get $pl track,rg_n]
    foreach net {rg_n rg_p} x [list $xr [mirror $xr]] {
        foreach yy [list $yn $yp] { stack $net $x $yy 2 3 }
        vrun $net m3 $x $yn $yp
        dict set result $net [list $x $yp]
    }
    set yg [dict get $nc gtrack,rg_p]
    set xj [expr {$xc - 2.0}]
    mhrun $pairs rg_p m2 $yg $xj [lindex [dict get $nc g,rg_p] 0]
    set yc [dict get $pl gtrack,rg_p]
    crossover $pairs rg_p $yg [expr {$yg - 0.7}] [expr {$yg + 0.7}] $xj [mirror $xr]
    mhrun $pairs rg_p m2 $yc [lindex [dict get $pl g,rg_p] 0] $xj
    mstack $pairs rg_p $xj $yc 2 3
    set xi [expr {$xc - 3.0}]
    set yi [dict get $in gtrack,l2_p]
    mhrun $pairs l2_p m2 $yi $xi [lindex [dict get $in g,l2_p] 0]
    mstack $pairs l2_p $xi $yi 2 3
    dict set result l2_p [list $xi $yi]
    dict set result l2_n [list [mirror $xi] $yi]

    # clock and the left tail switch's supply
    set yk [dict get $rl gtrack,clkb]
    mhrun {} clkb m2 $yk 1.9 [lindex [dict get $rl g,clkb] 0]
    set ys [dict get $kl rail]
    set xv [lindex [dict get $kl regions] 0]
    mstack {} vdd $xv $ys 1 4
    hrun vdd m4 $ys $xv [mirror $xv]
    dict set result clkb [list $yk]
    dict set result top [expr {$ys + 0.39}]
    return $result
}

# The inputs arrive from below at xn (rg_n) and xp (rg_p). The latch is mirrored like the
# chain below it, with the keepers in the middle.
proc block_srlatch {y xn xp} {
    global W
    set xc [expr {$W / 2.0}]
    lassign [finger sr.nin] wni lni
    lassign [finger sr.pin] wpi lpi
    lassign [finger sr.ndown] wnd lnd
    lassign [finger sr.pup] wpu lpu
    lassign [finger sr.nkeep] wnk lnk
    lassign [finger sr.pkeep] wpk lpk
    set pairs {rg_p rg_n rg_n rg_p sr_sb sr_rb sr_rb sr_sb dout doutb doutb dout}
    set levels {sr_rb 0 sr_sb 0 dout 0 doutb 0}
    set band [expr {max($wni, $wnd, $wnk, 0.3)}]
    set b [nbase $y $band 1]
    set pb [pbase $b 5]

    # n rows: keepers in the middle, then each side's pull-down and input inverter
    set n [list -rail vss -norail 1 -levels $levels]
    set nk [centred n $b $band $wnk $lnk {doutb dout} {dout vss doutb} {*}$n -gpads {4 3}]
    set x [expr {[dict get $nk x0] - 0.5 - [rowwidth $wnd $lnd 1]}]
    lassign [mirrored n $x $b $band $wnd $lnd {rg_n} {vss dout} $pairs {*}$n -glevels {rg_n 0}] ndl ndr
    set x [expr {$x - 0.5 - [rowwidth $wni $lni 1]}]
    lassign [mirrored n $x $b $band $wni $lni {rg_n} {sr_rb vss} $pairs {*}$n -glevels {rg_n 0}] nil nir
    rail n 0 [expr {$W - 1.0}] [expr {$y + 0.5}]

    # p rows in the same columns
    set pband [expr {max($wpi, $wpu, $wpk, 0.3)}]
    set p [list -rail vdd -norail 1 -levels $levels]
    set pk [centred p $pb $pband $wpk $lpk {doutb dout} {dout vdd doutb} {*}$p -gpads {0 1}]
    lassign [mirrored p [dict get $ndl x0] $pb $pband $wpu $lpu {sr_sb} {vdd dout} $pairs {*}$p -glevels {sr_sb 3} \
             -twin {-glevels {sr_rb 2}}] pul pur
    lassign [mirrored p [dict get $nil x0] $pb $pband $wpi $lpi {rg_n} {sr_rb vdd} $pairs {*}$p -glevels {rg_n 4}] pil pir
    rail p 1.0 $W [dict get $pk rail]
    rect nwell [expr {[dict get $pil x0] - 0.31}] [expr {$pb - 0.31}] [expr {[dict get $pir x1] + 0.31}] [dict get $pk rail]

    # inputs
    set yi [dict get $nil gtrack,rg_n]
    set xs [concat $xn [dict get $nil g,rg_n] [dict get $ndl g,rg_n]]
    mhrun $pairs rg_n m2 $yi [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    mstack $pairs rg_n $xn $yi 2 3
    dict set result rg_n [list $xn $yi]
    dict set result rg_p [list $xp $yi]

    # Each output and inverted input rises over its own drains. The inverted inputs cross to
    # the pull-ups of the other side, and the outputs to the keepers' gates, on two levels.
    set yn [dict get $nil track,sr_rb]
    set yp [dict get $pil track,sr_rb]
    foreach {net row gates} [list sr_rb $nil $pur sr_sb $nir $pul dout $ndl $nk doutb $ndr $nk] {
        set x [lindex [dict get $row sd,$net] 0]
        set yg [dict get $gates gtrack,$net]
        if {$net in {dout doutb}} {
            hrun $net m2 $yn $x [lindex [dict get $nk sd,$net] 0]
            hrun $net m2 $yp $x [lindex [dict get $pk sd,$net] 0]
        }
        foreach yy [list $yn $yp $yg] { stack $net $x $yy 2 3 }
        vrun $net m3 $x $yn $yp
        hrun $net m2 $yg $x [lindex [dict get $gates g,$net] 0]
        dict set result $net [list $x $yp]
    }
    dict set result top [expr {[dict get $pk rail] + 0.39}]
    return $result
}
