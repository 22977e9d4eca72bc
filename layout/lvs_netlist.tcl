# LVS schematic of the slice: spice/humtri_slice.spice over the leaf netlists of
# `make netlists`, without their capacitors. Those are wire estimates, ideal elements
# that the drawn slice replaces with its own extracted wiring.
set root [file dirname [file dirname [file normalize [info script]]]]
set leaves {dbuf inmux preamp trimdac tl1 tl2 regen srlatch}
set out [file join $root build layout humtri_slice_lvs.spice]
file mkdir [file dirname $out]

set lines [list "* humtri_slice for LVS, written by layout/lvs_netlist.tcl"]
foreach file [concat [lmap leaf $leaves { file join $root build netlists humtri_$leaf.spice }] [list [file join $root spice humtri_slice.spice]]] {
    if {![file exists $file]} { puts stderr "missing $file (make netlists)"; exit 1 }
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^\s*c} $line]} continue
        lappend lines $line
    }
    close $channel
}
set channel [open $out w]
puts $channel [join $lines \n]
close $channel
puts "wrote [file join build layout humtri_slice_lvs.spice]"
