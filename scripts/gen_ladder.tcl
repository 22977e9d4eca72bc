#!/usr/bin/env tclsh
# Types out cells/humtri_ladder.sch and .sym: 16 equal rppd units between vrefp and vrefn.

set root [file dirname [file dirname [file normalize [info script]]]]
set header "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# SCHEMATIC
# Node k of the string sits at y = 100 (16 - k) on a column at x = 0, so vrefp (node 16) is
# at the top and vrefn (node 0) at the bottom. Unit k runs from node k down to node k-1.
proc y {k} { expr {100 * (16 - $k)} }
proc wire {x1 y1 x2 y2} { return "N $x1 $y1 $x2 $y2 {}\n" }

set text "T {written by scripts/gen_ladder.tcl,\nedit the script rather than this file} -700 -10 0 0 0.3 0.3 {}\n"
append text "T {cap_cmim 20 x 20 um (about 0.6 pF) at each end\nholds the reference against the comparators'\nkickback} -700 80 0 0 0.2 0.2 {}\n"
append text "T {Cw is a wire estimate, 25 um of Metal2\nto the slice plus its mux junctions} -700 170 0 0 0.2 0.2 {}\n"
append text "T {rppd units 16 um wide, 4.4 ohm of heads plus 20.6 ohm\nof body give 25 ohm a unit: the mid-scale tap sees\n100 ohm, so tap 8 is within 1.5 mV of rest half\na period after a full-scale step at slow, where\n50 ohm units left 5.6 mV} 740 20 0 0 0.2 0.2 {}\n"
set wires ""
set devices ""
set ports ""

# resistor string
for {set k 1} {$k <= 16} {incr k} {
    set top [y $k]
    append wires [wire 0 $top 0 [expr {$top + 20}]] [wire 0 [expr {$top + 80}] 0 [expr {$top + 100}]]
    append devices "C {sg13g2_pr/rppd.sym} 0 [expr {$top + 50}] 0 0 {name=R$k w=16e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}\n"
}

# taps out to the right, wire estimate to the left
for {set k 1} {$k < 16} {incr k} {
    set y [y $k]
    append wires [wire 0 $y 1100 $y] [wire 0 $y -120 $y] [wire -120 [expr {$y + 60}] -240 [expr {$y + 60}]]
    append devices "C {capa.sym} -120 [expr {$y + 30}] 0 0 {name=Cw$k m=1 value=8f footprint=1206 device=\"wire estimate\"}\n"
    append ports "C {iopin.sym} 1100 $y 0 0 {name=p_tap$k lab=tap$k}\n"
}

# reference decoupling at both ends
foreach {name k net} {C1 16 vrefp C2 0 vrefn} {
    set y [y $k]
    append wires [wire 0 $y 1100 $y] [wire 0 $y -120 $y] [wire -120 [expr {$y + 60}] -240 [expr {$y + 60}]]
    append devices "C {sg13g2_pr/cap_cmim.sym} -120 [expr {$y + 30}] 0 0 {name=$name model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}\n"
    set end($net) "C {iopin.sym} 1100 $y 0 0 {name=p_$net lab=$net}\n"
}

# vss bus down the left side
for {set k 16} {$k > 0} {incr k -1} {
    append wires [wire -240 [expr {[y $k] + 60}] -240 [expr {[y [expr {$k - 1}]] + 60}]]
}
append wires [wire -240 [expr {[y 0] + 60}] -700 [expr {[y 0] + 60}]]
set ports "$end(vrefp)$end(vrefn)$ports"
append ports "C {iopin.sym} -700 [expr {[y 0] + 60}] 0 1 {name=p_vss lab=vss}\n"

set out [open [file join $root cells humtri_ladder.sch] w]
puts -nonewline $out "$header$text$wires$devices$ports"
close $out

# SYMBOL
set ports [list vrefp vrefn]
for {set k 1} {$k < 16} {incr k} { lappend ports tap$k }
lappend ports vss
set sym "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
set height [expr {[llength $ports] * 20 + 20}]
append sym "L 4 -40 -20 40 -20 {}\nL 4 40 -20 40 $height {}\nL 4 40 $height -40 $height {}\nL 4 -40 $height -40 -20 {}\n"
set y 0
foreach port $ports {
    set side [expr {$port in {vrefp vrefn vss} ? -60 : 60}]
    set edge [expr {$side < 0 ? -40 : 40}]
    append sym "L 4 $side $y $edge $y {}\n"
    append sym "B 5 [expr {$side - 2.5}] [expr {$y - 2.5}] [expr {$side + 2.5}] [expr {$y + 2.5}] {name=$port dir=inout}\n"
    append sym "T {$port} [expr {$edge < 0 ? -35 : 5}] [expr {$y - 6}] 0 0 0.12 0.12 {}\n"
    incr y 20
}
append sym "T {@symname} -35 -40 0 0 0.2 0.2 {}\nT {@name} -35 -60 0 0 0.2 0.2 {}\n"
set out [open [file join $root cells humtri_ladder.sym] w]
puts -nonewline $out $sym
close $out
