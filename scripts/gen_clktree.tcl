#!/usr/bin/env tclsh
# Types out cells/humtri_clktree.sch and .sym, matched clk and clkb chains and a balanced tree to 15 slices.

set root [file dirname [file dirname [file normalize [info script]]]]
set header "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# SIZES
# NMOS width, PMOS width (um) and fingers of each stage, all at L = 0.13 um.
array set size {
    receiver {3 6 3}
    split    {3 6 3}
    cross    {4 8 4}
    trunk    {9 18 9}
    predrive {8 16 8}
    clk      {12 26.4 12}
    clkb     {17 37.4 17}
    match    {5 11 5}
}

# Gates that one slice hangs on each phase (TL1, TL2 and the regenerative latch), for the sixteenth leaf.
set slice_clk_nmos 6
set slice_clkb_nmos 6.6
set slice_clkb_pmos 5.5

# Wire estimates of the star equivalent of the H-tree, 0.2 fF/um and 0.18 ohm/um.
set trunk_ohm 45
set trunk_root_fF 40
set trunk_end_fF 10
set leaf_ohm 16
set quarter_fF 20
set leaf_fF 5

# DRAWING HELPERS
set wires ""
set devices ""
set notes ""
set count 0

proc wire {x1 y1 x2 y2 {net ""}} {
    global wires
    set label [expr {$net eq "" ? "" : "lab=$net"}]
    append wires "N $x1 $y1 $x2 $y2 {$label}\n"
}

# A horizontal or vertical run broken at every point where something joins it.
proc run {points} {
    set points [lsort -real -unique $points]
    for {set k 1} {$k < [llength $points]} {incr k} {
        lappend pairs [lindex $points [expr {$k - 1}]] [lindex $points $k]
    }
    return $pairs
}
proc hline {y xs {net ""}} { foreach {a b} [run $xs] { wire $a $y $b $y $net } }
proc vline {x ys {net ""}} { foreach {a b} [run $ys] { wire $x $a $x $b $net } }

proc mos {type name x y w ng} {
    global devices
    append devices "C {sg13g2_pr/sg13_lv_$type.sym} $x $y 0 0 {name=$name l=0.13u w=${w}u ng=$ng m=1 model=sg13_lv_$type spiceprefix=X}\n"
}

proc sizes {stage} {
    global size
    lassign $size($stage) wn wp
    return $wn/$wp
}

proc note {x y text} {
    global notes
    append notes "T {$text} $x $y 0 0 0.2 0.2 {}\n"
}

# Rails of each row collect the x of every tie and are drawn once the row is complete.
proc tie {row rail x} {
    global rails
    lappend rails($row,$rail) $x
}

# Inverter centred at (x, y): input at (x-20, y), output at (x+20, y), rails at y-120 and y+120.
proc inverter {row name x y stage} {
    global size
    lassign $size($stage) wn wp ng
    mos pmos M${name}P $x [expr {$y - 50}] $wp $ng
    mos nmos M${name}N $x [expr {$y + 50}] $wn $ng
    vline [expr {$x - 20}] [list [expr {$y - 50}] $y [expr {$y + 50}]]
    vline [expr {$x + 20}] [list [expr {$y - 20}] $y [expr {$y + 20}]]
    vline [expr {$x + 20}] [list [expr {$y - 120}] [expr {$y - 80}]]
    vline [expr {$x + 20}] [list [expr {$y + 80}] [expr {$y + 120}]]
    wire [expr {$x + 20}] [expr {$y - 50}] [expr {$x + 40}] [expr {$y - 50}]
    wire [expr {$x + 40}] [expr {$y - 50}] [expr {$x + 40}] [expr {$y - 120}]
    wire [expr {$x + 20}] [expr {$y + 50}] [expr {$x + 40}] [expr {$y + 50}]
    wire [expr {$x + 40}] [expr {$y + 50}] [expr {$x + 40}] [expr {$y + 120}]
    foreach dx {20 40} {
        tie $row vdd [expr {$x + $dx}]
        tie $row vss [expr {$x + $dx}]
    }
}

# Gate load alone: a PMOS and an NMOS with drain, source and bulk on their rails.
proc gate_load {row name x y wn wp ng} {
    mos pmos M${name}P $x [expr {$y - 50}] $wp $ng
    mos nmos M${name}N $x [expr {$y + 50}] $wn $ng
    vline [expr {$x - 20}] [list [expr {$y - 50}] $y [expr {$y + 50}]]
    vline [expr {$x + 20}] [list [expr {$y - 120}] [expr {$y - 80}] [expr {$y - 50}] [expr {$y - 20}]]
    vline [expr {$x + 20}] [list [expr {$y + 20}] [expr {$y + 50}] [expr {$y + 80}] [expr {$y + 120}]]
    tie $row vdd [expr {$x + 20}]
    tie $row vss [expr {$x + 20}]
}

# Capacitor hanging from (x, y) to the row's vss rail.
proc cap {row name x y value} {
    global devices rowy
    append devices "C {capa.sym} $x [expr {$y + 30}] 0 0 {name=$name m=1 value=$value footprint=1206 device=\"wire estimate\"}\n"
    set rail [expr {$rowy($row) + 120}]
    if {$y + 60 < $rail} { wire $x [expr {$y + 60}] $x $rail }
    tie $row vss $x
}

# Resistor from (x, y) down to (x, y+60).
proc res {name x y value} {
    global devices
    append devices "C {res.sym} $x [expr {$y + 30}] 0 0 {name=$name value=$value footprint=1206 device=\"wire estimate\" m=1}\n"
}

# Net name, placed on the end of a wire segment.
proc name_net {x y net} {
    global devices
    append devices "C {lab_wire.sym} $x $y 0 0 {name=n_$net sig_type=std_logic lab=$net}\n"
}

proc pin {kind name x y} {
    global pins
    set pins($name) "C {$kind.sym} $x $y 0 0 {name=p_$name lab=$name}\n"
}

# FRONT END
# Row A (y = 0) carries the clk chain, row B (y = 800) the clkb chain, and the cross pair sits between them.
set ya 0
set yx 400
set yb 800
array set rowy [list A $ya X $yx B $yb]
for {set q 1} {$q <= 4} {incr q} {
    set rowy(A$q) [expr {400 + 1000 * $q}]
    set rowy(B$q) [expr {800 + 1000 * $q}]
}

pin ipin clkin -160 $yb
inverter B RX1 0 $yb receiver
hline $yb {-160 -20}
hline $yb {20 120 580} clkin_b
vline 120 [list $ya $yb] clkin_b
hline $ya {120 220} clkin_b
name_net 120 $yb clkin_b
inverter A RX2 240 $ya receiver
lassign $size(receiver) wn wp ng
gate_load A RXD 400 $ya $wn $wp $ng
hline $ya {260 380 580} clkin_d
name_net 380 $ya clkin_d
note -160 [expr {$yb + 150}] "RX1 [sizes receiver] loads the 50 ohm pin by well under 1 ps.\nRX2 and the gate load RXD of its own size give clkin_b and\nclkin_d equal loads, so both chains start from alike edges,\none inverter apart."

inverter A SC 600 $ya split
inverter B SB 600 $yb split
inverter X XC 800 $yx cross
inverter X XB 1000 $yx cross
hline $yb {620 700 1080 1180} split_clkb
vline 700 [list $yx $yb] split_clkb
hline $yx {700 780} split_clkb
hline $yx {820 880} split_clk
vline 880 [list $ya $yx] split_clk
hline $ya {620 880 940 1180} split_clk
vline 940 [list $ya $yx] split_clk
hline $yx {940 980} split_clk
hline $yx {1020 1080} split_clkb
vline 1080 [list $yx $yb] split_clkb
name_net 940 $ya split_clk
name_net 700 $yb split_clkb
note 560 [expr {$ya - 200}] "SC and SB [sizes split] split the phases, clk one inversion behind clkb."
note 760 [expr {$yx + 150}] "XC and XB [sizes cross] are stronger than the split\ndrivers, so neither phase moves before the\nother does. This removes the inverter of\noffset between split_clk and split_clkb."

inverter A TC 1200 $ya trunk
inverter B TB 1200 $yb trunk
cap A CTC 1320 $ya ${trunk_root_fF}f
cap B CTB 1320 $yb ${trunk_root_fF}f
set bus_clk 1500
set bus_clkb 1440
hline $ya [list 1220 1320 $bus_clk] trunk_clk
hline $yb [list 1220 1320 $bus_clkb] trunk_clkb
name_net 1320 $ya trunk_clk
name_net 1320 $yb trunk_clkb
note 1160 -200 "TC and TB [sizes trunk] drive 80 fF of trunk and four predrivers."

# QUARTERS
# Quarter q drives slices 4q+1 to 4q+4 in rows at y = 1400 + 1000 q (clk) and 400 lower (clkb).
set taps_clk [list $ya]
set taps_clkb [list $yb]
for {set q 0} {$q < 4} {incr q} {
    set quarter [expr {$q + 1}]
    foreach phase {clk clkb} row [list A$quarter B$quarter] y [list [expr {1400 + 1000 * $q}] [expr {1800 + 1000 * $q}]] {
        set tag [expr {$phase eq "clk" ? "C" : "B"}]
        set bus [set bus_$phase]
        set top [expr {$y - 60}]
        lappend taps_$phase $top
        hline $top [list $bus 1640] trunk_$phase
        res RT$tag$quarter 1640 $top ${trunk_ohm}
        cap $row CT$tag$quarter 1720 $y ${trunk_end_fF}f
        hline $y {1640 1720 1880} branch_$phase$quarter
        name_net 1880 $y branch_$phase$quarter
        inverter $row P$tag$quarter 1900 $y predrive
        if {$phase eq "clk"} {
            lassign $size(match) wn wp ng
            gate_load $row D$tag$quarter 2060 $y $wn $wp $ng
            hline $y {1920 2040 2180} drive_$phase$quarter
            name_net 2180 $y drive_$phase$quarter
        } else {
            hline $y {1920 2180} drive_$phase$quarter
            name_net 2180 $y drive_$phase$quarter
        }
        inverter $row Q$tag$quarter 2200 $y $phase
        cap $row CQ$tag$quarter 2320 $y ${quarter_fF}f
        set line {2220 2320}
        for {set j 0} {$j < 4} {incr j} {
            set slice [expr {4 * $q + $j + 1}]
            set x [expr {2440 + 240 * $j}]
            lappend line $x
            res RL$tag$slice $x $y ${leaf_ohm}
            set port [expr {$y + 60}]
            hline $port [list $x [expr {$x + 60}] [expr {$x + 120}]] $phase$slice
            cap $row CL$tag$slice [expr {$x + 60}] $port ${leaf_fF}f
            if {$slice < 16} {
                pin opin $phase$slice [expr {$x + 120}] $port
                continue
            }
            # The sixteenth leaf carries the gates of one slice and no port.
            set gate [expr {$x + 160}]
            hline $port [list [expr {$x + 120}] $gate] $phase$slice
            name_net [expr {$x + 120}] $port $phase$slice
            set nmos_w [expr {$phase eq "clk" ? $slice_clk_nmos : $slice_clkb_nmos}]
            mos nmos ML${tag}N [expr {$x + 180}] $port $nmos_w 1
            vline [expr {$x + 200}] [list [expr {$port - 30}] $port [expr {$port + 30}] [expr {$y + 120}]]
            tie $row vss [expr {$x + 200}]
            if {$phase eq "clkb"} {
                mos pmos ML${tag}P [expr {$x + 180}] [expr {$y - 40}] $slice_clkb_pmos 1
                vline $gate [list [expr {$y - 40}] $port] $phase$slice
                vline [expr {$x + 200}] [list [expr {$y - 120}] [expr {$y - 70}] [expr {$y - 40}] [expr {$y - 10}]]
                tie $row vdd [expr {$x + 200}]
            }
        }
        hline $y $line quarter_$phase$quarter
        name_net 2320 $y quarter_$phase$quarter
        set extent($row) [expr {$slice < 16 ? 3280 : 3400}]
    }
}
vline $bus_clk $taps_clk trunk_clk
vline $bus_clkb $taps_clkb trunk_clkb

note 1600 1020 "The H-tree is drawn as its star equivalent, which is exact while every leaf carries the same load.\nWire estimates at 0.2 fF/um and 0.18 ohm/um (shielded Metal3, 0.5 um wide):\nRT, every quarter 150 um from the root, 45 ohm and 20 fF a path, half at each end\nRL, every slice 62.5 um from its quarter driver, 16 ohm and 10 fF a path, half at each end."
note 1860 [expr {1400 + 150}] "PC and PB [sizes predrive] give the quarter drivers sharp edges.\nThe gate load DC matches QB's extra gate, so every\nstage above the quarter drivers is loaded alike."
note 2160 [expr {1400 - 220}] "QC [sizes clk] and QB [sizes clkb] each drive four slices and 40 fF of wire with\nedges under 40 ps at slow. A slice hangs $slice_clk_nmos um of NMOS gate on clk, and\n$slice_clkb_nmos um of NMOS and $slice_clkb_pmos um of PMOS gate on clkb. PMOS at 2.2 times NMOS\nmakes both phases rise a little ahead of their fall, so clkb rises\nbefore clk falls at every corner."
note 3120 [expr {4800 + 150}] "The sixteenth leaf carries the gates\nthat a slice hangs on clkb."
note 3120 [expr {4400 + 150}] "The sixteenth leaf carries the gates\nthat a slice hangs on clk."

# RAILS
set extent(A) 1360
set extent(X) 1100
set extent(B) 1360
foreach key [lsort [array names rails]] {
    lassign [split $key ,] row rail
    set y [expr {$rowy($row) + ($rail eq "vdd" ? -120 : 120)}]
    set start [expr {$row eq "X" ? 680 : [string length $row] == 1 ? -200 : 1600}]
    hline $y [concat $start $rails($key) $extent($row)]
    incr count
    append devices "C {lab_pin.sym} $start $y 0 0 {name=l$count sig_type=std_logic lab=$rail}\n"
}

# PORTS
pin iopin vdd -200 -400
pin iopin vss -200 5200
set ports clkin
for {set k 1} {$k <= 15} {incr k} { lappend ports clk$k }
for {set k 1} {$k <= 15} {incr k} { lappend ports clkb$k }
lappend ports vdd vss
set pintext ""
foreach port $ports { append pintext $pins($port) }

set title "T {written by scripts/gen_clktree.tcl,\nedit the script rather than this file} -200 -600 0 0 0.3 0.3 {}\n"
set out [open [file join $root cells humtri_clktree.sch] w]
puts -nonewline $out "$header$title$notes$wires$devices$pintext"
close $out

# SYMBOL
set sym "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
append sym "L 4 -60 -310 60 -310 {}\nL 4 60 -310 60 310 {}\nL 4 60 310 -60 310 {}\nL 4 -60 310 -60 -310 {}\n"
append sym "L 4 -80 -290 -60 -290 {}\n"
set outputs [lrange $ports 1 end-2]
set y -290
foreach port $outputs {
    append sym "L 4 60 $y 80 $y {}\n"
    incr y 20
}
append sym "L 4 0 -310 0 -330 {}\nL 4 0 310 0 330 {}\n"
append sym "B 5 -82.5 -292.5 -77.5 -287.5 {name=clkin dir=in}\n"
set y -290
foreach port $outputs {
    append sym "B 5 77.5 [expr {$y - 2.5}] 82.5 [expr {$y + 2.5}] {name=$port dir=out}\n"
    incr y 20
}
append sym "B 5 -2.5 -332.5 2.5 -327.5 {name=vdd dir=inout}\nB 5 -2.5 327.5 2.5 332.5 {name=vss dir=inout}\n"
append sym "T {@symname} -50 295 0 0 0.15 0.15 {}\nT {@name} -50 -325 0 0 0.2 0.2 {}\n"
append sym "T {clkin} -55 -296 0 0 0.12 0.12 {}\n"
set y -296
foreach port $outputs {
    append sym "T {$port} 55 $y 0 1 0.12 0.12 {}\n"
    incr y 20
}
set out [open [file join $root cells humtri_clktree.sym] w]
puts -nonewline $out $sym
close $out
