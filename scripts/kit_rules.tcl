#!/usr/bin/env tclsh
# Measures two IHP SG13G2 rules on a GDS file: LU.b and the spacing beside wide metal.
# Usage: tclsh scripts/kit_rules.tcl FILE.gds [TOPCELL]
# Exit status: 0 both rules hold, 1 a rule is broken, 2 the file can't be read.

# LAYERS AND RULES
set kit(activ) {1 0}
set kit(psd) {14 0}
set kit(nwell) {31 0}
set kit(metals) {Metal1 {8 0} Metal2 {10 0} Metal3 {30 0} Metal4 {50 0} Metal5 {67 0} TopMetal2 {134 0}}
set kit(lu_reach) 20.0
# rule, metal, width a line must exceed, space, run it must exceed (um)
set kit(wide) {
    M1.e Metal1 0.30 0.22 1.0
    M1.f Metal1 10.0 0.60 10.0
    M2.e Metal2 0.39 0.24 1.0
    M2.f Metal2 10.0 0.60 10.0
    M3.e Metal3 0.39 0.24 1.0
    M3.f Metal3 10.0 0.60 10.0
    M4.e Metal4 0.39 0.24 1.0
    M4.f Metal4 10.0 0.60 10.0
    M5.e Metal5 0.39 0.24 1.0
    M5.f Metal5 10.0 0.60 10.0
    TM2.bR TopMetal2 5.0 5.0 50.0
}

# GDS READING
proc gds_real {bits} {
    if {$bits == 0} { return 0.0 }
    set sign [expr {($bits >> 63) & 1 ? -1.0 : 1.0}]
    set exponent [expr {(($bits >> 56) & 0x7f) - 64}]
    set mantissa [expr {$bits & 0x00ffffffffffffff}]
    return [expr {$sign * $mantissa / pow(2, 56) * pow(16, $exponent)}]
}

# Cells as a dict: name -> {shapes {{layer datatype points} ...} refs {{name strans angle mag columns rows points} ...}}
proc read_gds {path} {
    if {![file exists $path]} { error "no such file: $path" }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set offset 0
    set cells [dict create]
    set unit ""
    set records 0
    set ended 0
    while {$offset < $size} {
        if {$offset + 4 > $size || [binary scan $data "@${offset}Sucucu" length type kind] != 3} {
            error "$path is cut off at byte $offset"
        }
        if {$length == 0 && $records > 0 && $ended} break
        if {$length < 4 || $length % 2 || $offset + $length > $size} { error "$path is not GDSII or is cut off: record at byte $offset" }
        if {$records == 0 && $type != 0x00} { error "$path is not GDSII: it does not begin with a HEADER record" }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        incr records
        switch -- $type {
            3 {
                binary scan $body WW user meters
                set unit [expr {[gds_real $meters] / 1e-6}]
            }
            4 { set ended 1; break }
            5 { set element {}; set shapes {}; set refs {} }
            6 { set cell [string trimright $body "\0"] }
            7 { dict set cells $cell [dict create shapes $shapes refs $refs] }
            8 - 9 - 45 { set element [dict create kind $type layer 0 datatype 0 width 0 pathtype 0] }
            10 - 11 { set element [dict create kind $type strans 0 angle 0.0 mag 1.0 columns 1 rows 1] }
            12 { set element [dict create kind 12] }
            13 { binary scan $body S layer; dict set element layer $layer }
            14 - 46 { binary scan $body S datatype; dict set element datatype $datatype }
            15 { binary scan $body I width; dict set element width [expr {abs($width)}] }
            33 { binary scan $body S pathtype; dict set element pathtype $pathtype }
            16 { binary scan $body I* points; dict set element points $points }
            18 { dict set element name [string trimright $body "\0"] }
            19 { binary scan $body SS columns rows; dict set element columns $columns; dict set element rows $rows }
            26 { binary scan $body Su strans; dict set element strans $strans }
            27 { binary scan $body W mag; dict set element mag [gds_real $mag] }
            28 { binary scan $body W angle; dict set element angle [gds_real $angle] }
            17 {
                switch -- [dict get $element kind] {
                    8 - 45 { lappend shapes [list [dict get $element layer] [dict get $element datatype] [dict get $element points]] }
                    9 { lappend shapes [list [dict get $element layer] [dict get $element datatype] [path_polygon $element]] }
                    10 - 11 { lappend refs $element }
                }
            }
        }
    }
    if {!$ended} { error "$path is cut off: no ENDLIB record" }
    if {$unit eq ""} { error "$path has no UNITS record" }
    return [list $unit $cells]
}

# A Manhattan path as the outline of its segments, which the slab builder joins.
proc path_polygon {element} {
    set points [dict get $element points]
    set half [expr {[dict get $element width] / 2}]
    set extend [expr {[dict get $element pathtype] == 2 ? $half : 0}]
    if {[dict get $element pathtype] ni {0 2}} { error "path type [dict get $element pathtype] is not handled" }
    set boxes {}
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x0 == $x1} {
            lappend boxes [list [expr {$x0 - $half}] [expr {min($y0, $y1) - $extend}] [expr {$x0 + $half}] [expr {max($y0, $y1) + $extend}]]
        } elseif {$y0 == $y1} {
            lappend boxes [list [expr {min($x0, $x1) - $extend}] [expr {$y0 - $half}] [expr {max($x0, $x1) + $extend}] [expr {$y0 + $half}]]
        } else {
            error "a path has a segment that is not Manhattan"
        }
    }
    return [list boxes $boxes]
}

# FLATTENING
proc transform {point strans angle dx dy} {
    lassign $point x y
    if {$strans & 0x8000} { set y [expr {-$y}] }
    switch -- [expr {round($angle) % 360}] {
        0 {}
        90 { lassign [list [expr {-$y}] $x] x y }
        180 { lassign [list [expr {-$x}] [expr {-$y}]] x y }
        270 { lassign [list $y [expr {-$x}]] x y }
    }
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# Boxes of every shape on the layers wanted, flattened from cell top: layer/datatype -> list of {x0 y0 x1 y1}.
proc flatten {cells top wanted} {
    set boxes [dict create]
    foreach key $wanted { dict set boxes $key {} }
    set stack [list [list $top {}]]
    while {[llength $stack]} {
        set stack [lassign $stack item]
        lassign $item name chain
        if {![dict exists $cells $name]} { error "cell $name is referenced but not defined" }
        if {[llength $chain] > 64} { error "cell $name is nested too deep" }
        foreach shape [dict get $cells $name shapes] {
            lassign $shape layer datatype points
            set key "$layer/$datatype"
            if {![dict exists $boxes $key]} continue
            if {[lindex $points 0] eq "boxes"} {
                set parts {}
                foreach box [lindex $points 1] {
                    lassign $box x0 y0 x1 y1
                    lappend parts [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]
                }
            } else {
                set parts [list $points]
            }
            foreach part $parts {
                set moved {}
                foreach {x y} $part {
                    set point [list $x $y]
                    foreach step [lreverse $chain] { set point [transform $point {*}$step] }
                    lappend moved {*}$point
                }
                dict lappend boxes $key {*}[polygon_boxes $moved]
            }
        }
        foreach ref [dict get $cells $name refs] {
            set angle [dict get $ref angle]
            if {abs([dict get $ref mag] - 1.0) > 1e-9} { error "a reference to [dict get $ref name] is magnified" }
            if {abs($angle - 90 * round($angle / 90.0)) > 1e-6} { error "a reference to [dict get $ref name] is not rotated by a multiple of 90 degrees" }
            set points [dict get $ref points]
            set strans [dict get $ref strans]
            if {[dict get $ref kind] == 10} {
                lappend stack [list [dict get $ref name] [concat [list [list $strans $angle {*}[lrange $points 0 1]]] $chain]]
                continue
            }
            lassign $points ox oy cx cy rx ry
            set columns [dict get $ref columns]
            set rows [dict get $ref rows]
            for {set c 0} {$c < $columns} {incr c} {
                for {set r 0} {$r < $rows} {incr r} {
                    set dx [expr {$ox + ($cx - $ox) * $c / $columns + ($rx - $ox) * $r / $rows}]
                    set dy [expr {$oy + ($cy - $oy) * $c / $columns + ($ry - $oy) * $r / $rows}]
                    lappend stack [list [dict get $ref name] [concat [list [list $strans $angle $dx $dy]] $chain]]
                }
            }
        }
    }
    return $boxes
}

# A rectilinear polygon cut into horizontal boxes.
proc polygon_boxes {points} {
    if {[lindex $points 0] == [lindex $points end-1] && [lindex $points 1] == [lindex $points end]} {
        set points [lrange $points 0 end-2]
    }
    set count [expr {[llength $points] / 2}]
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] x0 y0
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] x1 y1
        if {$x0 != $x1 && $y0 != $y1} { error "a polygon has an edge that is not Manhattan at ($x0 $y0)" }
        if {$x0 == $x1 && $y0 != $y1} { lappend edges [list $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]] }
        lappend ys $y0
    }
    set ys [lsort -integer -unique $ys]
    set boxes {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set xs {}
        foreach edge $edges {
            lassign $edge x e0 e1
            if {$e0 <= $ya && $e1 >= $yb} { lappend xs $x }
        }
        foreach {xa xb} [lsort -integer $xs] { lappend boxes [list $xa $ya $xb $yb] }
    }
    return $boxes
}

# REGIONS
# A region is a list of slabs {y0 y1 intervals}, bottom up and apart, each holding
# sorted, merged x intervals {x0 x1 x0 x1 ...}.
proc merge_intervals {intervals} {
    set pairs {}
    foreach {a b} $intervals { if {$b > $a} { lappend pairs [list $a $b] } }
    set out {}
    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair a b
        if {[llength $out] && $a <= [lindex $out end]} {
            if {$b > [lindex $out end]} { lset out end $b }
        } else {
            lappend out $a $b
        }
    }
    return $out
}

proc region {boxes} {
    set ys {}
    foreach box $boxes { lappend ys [lindex $box 1] [lindex $box 3] }
    set ys [lsort -integer -unique $ys]
    set boxes [lsort -integer -index 1 $boxes]
    set active {}
    set next 0
    set total [llength $boxes]
    set out {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        while {$next < $total && [lindex $boxes $next 1] <= $ya} { lappend active [lindex $boxes $next]; incr next }
        set kept {}
        set intervals {}
        foreach box $active {
            if {[lindex $box 3] > $ya} {
                lappend kept $box
                lappend intervals [lindex $box 0] [lindex $box 2]
            }
        }
        set active $kept
        set intervals [merge_intervals $intervals]
        if {[llength $intervals]} { append_slab out $ya $yb $intervals }
    }
    return $out
}

proc append_slab {name ya yb intervals} {
    upvar 1 $name out
    if {[llength $out] && [lindex $out end 1] == $ya && [lindex $out end 2] eq $intervals} {
        lset out end 1 $yb
    } else {
        lappend out [list $ya $yb $intervals]
    }
}

proc region_boxes {region} {
    set boxes {}
    foreach slab $region {
        lassign $slab ya yb intervals
        foreach {a b} $intervals { lappend boxes [list $a $ya $b $yb] }
    }
    return $boxes
}

proc interval_and {a b} {
    set out {}
    set i 0
    set j 0
    while {$i < [llength $a] && $j < [llength $b]} {
        set lo [expr {max([lindex $a $i], [lindex $b $j])}]
        set hi [expr {min([lindex $a $i+1], [lindex $b $j+1])}]
        if {$hi > $lo} { lappend out $lo $hi }
        if {[lindex $a $i+1] < [lindex $b $j+1]} { incr i 2 } else { incr j 2 }
    }
    return $out
}

proc interval_not {a b} {
    set out {}
    foreach {lo hi} $a {
        foreach {c d} $b {
            if {$d <= $lo || $c >= $hi} continue
            if {$c > $lo} { lappend out $lo $c }
            set lo [expr {max($lo, $d)}]
        }
        if {$hi > $lo} { lappend out $lo $hi }
    }
    return $out
}

# op is and, or or not (a and not b). With keep, slabs stay cut at every break of either.
proc combine {op first second {keep 0}} {
    set ys {}
    foreach slab [concat $first $second] { lappend ys [lindex $slab 0] [lindex $slab 1] }
    set ys [lsort -integer -unique $ys]
    set out {}
    set i 0
    set j 0
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        while {$i < [llength $first] && [lindex $first $i 1] <= $ya} { incr i }
        while {$j < [llength $second] && [lindex $second $j 1] <= $ya} { incr j }
        set a [expr {$i < [llength $first] && [lindex $first $i 0] <= $ya ? [lindex $first $i 2] : {}}]
        set b [expr {$j < [llength $second] && [lindex $second $j 0] <= $ya ? [lindex $second $j 2] : {}}]
        switch -- $op {
            and { set intervals [interval_and $a $b] }
            or { set intervals [merge_intervals [concat $a $b]] }
            not { set intervals [interval_not $a $b] }
        }
        if {![llength $intervals]} continue
        if {$keep} { lappend out [list $ya $yb $intervals] } else { append_slab out $ya $yb $intervals }
    }
    return $out
}

# Grows (d > 0) or shrinks (d < 0) every interval sideways.
proc size_x {region d} {
    set out {}
    foreach slab $region {
        lassign $slab ya yb intervals
        set moved {}
        foreach {a b} $intervals { lappend moved [expr {$a - $d}] [expr {$b + $d}] }
        set moved [merge_intervals $moved]
        if {[llength $moved]} { append_slab out $ya $yb $moved }
    }
    return $out
}

proc grow_y {region d} { region [lmap box [region_boxes $region] { lreplace [lreplace $box 1 1 [expr {[lindex $box 1] - $d}]] 3 3 [expr {[lindex $box 3] + $d}] }] }

# Shrinking upwards and downwards is growing the space around the region.
proc shrink_y {region d} {
    if {![llength $region]} { return {} }
    set x0 1e18
    set x1 -1e18
    foreach slab $region { set x0 [expr {min($x0, [lindex $slab 2 0])}]; set x1 [expr {max($x1, [lindex $slab 2 end])}] }
    set frame [list [list [expr {[lindex $region 0 0] - 2 * $d}] [expr {[lindex $region end 1] + 2 * $d}] [list [expr {wide($x0) - 1}] [expr {wide($x1) + 1}]]]]
    set space [combine not $frame $region]
    return [combine not $region [grow_y $space $d]]
}

proc transpose {region} { region [lmap box [region_boxes $region] { lassign $box a b c d; list $b $a $d $c }] }

# LU.B
# Every part of N+ Activ outside NWell must lie within the reach of a pSD tie outside
# NWell. The ties are grown by a staircase inscribed in a 20 um circle, which claims
# no point beyond 20 um and misses at most 25 nm of the circle.
proc check_lu {boxes unit} {
    global kit
    set activ [region [dict get $boxes [join $kit(activ) /]]]
    set psd [region [dict get $boxes [join $kit(psd) /]]]
    set nwell [region [dict get $boxes [join $kit(nwell) /]]]
    set nplus [combine not [combine not $activ $psd] $nwell]
    set ties [combine not [combine and $activ $psd] $nwell]
    set reach [expr {$kit(lu_reach) / $unit}]
    set nplus_boxes [region_boxes $nplus]
    set tie_boxes [region_boxes $ties]
    if {![llength $nplus_boxes]} { return [list 0 "LU.b pass: no N+ Activ outside NWell"] }
    if {![llength $tie_boxes]} {
        return [list 1 "LU.b FAIL: [llength $nplus_boxes] N+ boxes outside NWell and no substrate tie"]
    }
    set covered {}
    set steps 32
    for {set i 0} {$i <= $steps} {incr i} {
        set angle [expr {acos(-1) / 2 * $i / $steps}]
        set dx [expr {int(floor($reach * cos($angle)))}]
        set dy [expr {int(floor($reach * sin($angle)))}]
        set covered [combine or $covered [grow_y [size_x $ties $dx] $dy]]
    }
    set far [region_boxes [combine not $nplus $covered]]
    set farthest 0.0
    foreach box $nplus_boxes { set farthest [expr {max($farthest, [box_distance $box $tie_boxes])}] }
    set farthest [expr {$farthest * $unit}]
    if {![llength $far]} {
        return [list 0 [format "LU.b pass: N+ Activ outside NWell lies within %.1f um of %d tie boxes (farthest corner %.2f um)" \
            $kit(lu_reach) [llength $tie_boxes] $farthest]]
    }
    set lines [list [format "LU.b FAIL: %d parts of N+ Activ lie farther than %.1f um from every tie" [llength $far] $kit(lu_reach)]]
    foreach box [lrange $far 0 9] {
        lassign $box x0 y0 x1 y1
        lappend lines [format "  (%.3f %.3f)-(%.3f %.3f), up to %.2f um from a tie" [expr {$x0 * $unit}] [expr {$y0 * $unit}] \
            [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {[box_distance $box $tie_boxes] * $unit}]]
    }
    return [list 1 [join $lines \n]]
}

# Largest distance from a corner of box to the nearest of the boxes.
proc box_distance {box others} {
    lassign $box x0 y0 x1 y1
    set worst 0.0
    foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
        set best 1e300
        foreach other $others {
            lassign $other a b c d
            set dx [expr {$x < $a ? $a - $x : ($x > $c ? $x - $c : 0)}]
            set dy [expr {$y < $b ? $b - $y : ($y > $d ? $y - $d : 0)}]
            set best [expr {min($best, hypot($dx, $dy))}]
        }
        set worst [expr {max($worst, $best)}]
    }
    return $worst
}

# SPACE BESIDE WIDE LINES
# The wide part of a metal is what an opening by a square of the rule's width keeps.
# A gap beside it, narrower than the space, is a violation where it faces the wide part
# over a run longer than the rule's run; gaps are looked for across x and across y.
proc check_wide {boxes unit rule metal key width space run} {
    set metal_region [region [dict get $boxes $key]]
    if {![llength $metal_region]} { return [list 0 "$rule pass: no $metal"] }
    set half [expr {int(round($width / $unit / 2))}]
    set wide [grow_y [size_x [shrink_y [size_x $metal_region -$half] $half] $half] $half]
    set found {}
    foreach turn {0 1} {
        set w [expr {$turn ? [transpose $wide] : $wide}]
        set m [combine or [expr {$turn ? [transpose $metal_region] : $metal_region}] $w 1]
        foreach gap [wide_gaps $m $w [expr {$space / $unit}] [expr {$run / $unit}]] {
            lassign $gap g x0 y0 x1 y1
            lappend found [expr {$turn ? [list $g $y0 $x0 $y1 $x1] : $gap}]
        }
    }
    if {![llength $found]} {
        return [list 0 [format "%s pass: no space under %.2f um beside %s wider than %.2f um over a run above %.1f um" $rule $space $metal $width $run]]
    }
    set lines [list [format "%s FAIL: %d spaces under %.2f um beside %s wider than %.2f um over a run above %.1f um" \
        $rule [llength $found] $space $metal $width $run]]
    foreach gap [lrange $found 0 9] {
        lassign $gap g x0 y0 x1 y1
        lappend lines [format "  %.3f um at (%.3f %.3f)-(%.3f %.3f), run %.3f um" [expr {$g * $unit}] [expr {$x0 * $unit}] \
            [expr {$y0 * $unit}] [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {max($x1 - $x0, $y1 - $y0) * $unit}]]
    }
    return [list 1 [join $lines \n]]
}

# Gaps across x narrower than space with a wide edge on either side, stacked while they
# overlap, and kept where the stack is taller than run: {gap x0 y0 x1 y1}.
proc wide_gaps {metal wide space run} {
    set open {}
    set done {}
    set w 0
    foreach slab $metal {
        lassign $slab ya yb intervals
        while {$w < [llength $wide] && [lindex $wide $w 1] <= $ya} { incr w }
        set edges [expr {$w < [llength $wide] && [lindex $wide $w 0] <= $ya ? [lindex $wide $w 2] : {}}]
        set here {}
        foreach {a b} [lrange $intervals 1 end-1] {
            if {$b - $a >= $space} continue
            if {[lsearch -exact -integer [lmap {p q} $edges {set q}] $a] < 0 && [lsearch -exact -integer [lmap {p q} $edges {set p}] $b] < 0} continue
            lappend here [list $a $b]
        }
        set still {}
        foreach stack $open {
            lassign $stack g x0 y0 x1 y1
            set joined 0
            if {$y1 == $ya} {
                foreach gap $here {
                    lassign $gap a b
                    if {$a < $x1 && $b > $x0} { set joined 1 }
                }
            }
            if {!$joined} { lappend done $stack } else { lappend still $stack }
        }
        set open {}
        foreach gap $here {
            lassign $gap a b
            set merged [list [expr {$b - $a}] $a $ya $b $yb]
            set rest {}
            foreach stack $still {
                lassign $stack g x0 y0 x1 y1
                if {$a < $x1 && $b > $x0} {
                    set merged [list [expr {min($g, $b - $a)}] [expr {min($x0, $a)}] [expr {min($y0, $ya)}] [expr {max($x1, $b)}] $yb]
                } else {
                    lappend rest $stack
                }
            }
            set still $rest
            lappend open $merged
        }
        lappend done {*}$still
    }
    lappend done {*}$open
    set out {}
    foreach stack $done {
        lassign $stack g x0 y0 x1 y1
        if {$y1 - $y0 > $run} { lappend out $stack }
    }
    return $out
}

# MAIN
proc main {argv} {
    global kit
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/kit_rules.tcl FILE.gds \[TOPCELL\]"
        return 2
    }
    lassign $argv path top
    if {[catch {read_gds $path} result]} {
        puts "kit_rules: cannot read: $result"
        return 2
    }
    lassign $result unit cells
    if {![dict size $cells]} {
        puts "kit_rules: cannot read: $path holds no cell"
        return 2
    }
    if {$top eq ""} {
        set used {}
        dict for {name cell} $cells { foreach ref [dict get $cell refs] { lappend used [dict get $ref name] } }
        set tops [lmap name [dict keys $cells] { expr {$name in $used ? [continue] : $name} }]
        if {[llength $tops] != 1} {
            puts "kit_rules: cannot read: $path has top cells [join $tops {, }]; name one"
            return 2
        }
        set top [lindex $tops 0]
    } elseif {![dict exists $cells $top]} {
        puts "kit_rules: cannot read: $path has no cell $top"
        return 2
    }
    set keys [list [join $kit(activ) /] [join $kit(psd) /] [join $kit(nwell) /]]
    foreach {metal layer} $kit(metals) { lappend keys [join $layer /] }
    if {[catch {flatten $cells $top $keys} boxes]} {
        puts "kit_rules: cannot read: $boxes"
        return 2
    }
    puts "kit_rules: $path, top cell $top"
    set failed 0
    lassign [check_lu $boxes $unit] bad text
    puts $text
    incr failed $bad
    foreach {rule metal width space run} $kit(wide) {
        lassign [check_wide $boxes $unit $rule $metal [join [dict get $kit(metals) $metal] /] $width $space $run] bad text
        puts $text
        incr failed $bad
    }
    puts "kit_rules: [expr {$failed ? "$failed rules broken" : "both rules hold"}]"
    return [expr {$failed ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [main $argv]
}
