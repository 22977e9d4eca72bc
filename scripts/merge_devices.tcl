#!/usr/bin/env tclsh
# Parallel MOS devices of an extracted netlist merged into one instance each.
#
# usage: merge_devices.tcl IN OUT
#
# Magic writes every finger and every unit of the drawn slice as its own instance, 249 for the
# slice, where the schematic has 98 with m. ngspice evaluates each instance, so the macro decks
# would run about twice as long for the same circuit. Instances of one model with the same gate,
# bulk, width and length, whose drain and source join the same two nets, are one device with m
# equal to their count; the diffusion areas and perimeters are the group's means, taken with each
# instance's drain on the group's drain net, so the total junction area and perimeter on every
# net stay as extracted. Every other line (wiring capacitors, resistors, other cells) is copied
# as it is. The output says that it is generated and by what.

proc fail {message} {
    puts stderr "merge_devices: $message"
    exit 2
}

proc mos_model {name} { regexp {^sg13_(lv|hv)_(n|p)mos$} $name }

# One netlist line in, its instance fields out: a dict with nets, model and parameters.
proc parse_mos {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6} { fail "too few fields in a device line: $line" }
    lassign $fields name d g s b model
    set params [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z_0-9]*)=(\S+)$} $field -> key value]} {
            fail "unparsed parameter '$field' in: $line"
        }
        dict set params [string tolower $key] $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} { fail "no $key in: $line" }
    }
    return [dict create name $name d $d g $g s $s b $b model $model params $params]
}

# A SPICE number with an optional scale suffix, as Magic writes it.
proc value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        fail "unparsed number '$text'"
    }
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

if {[llength $argv] != 2} { fail "usage: merge_devices.tcl IN OUT" }
lassign $argv in out
if {![file readable $in]} { fail "cannot read $in" }
set channel [open $in]
set text [read $channel]
close $channel

# Continuation lines joined first, so that each instance is one line.
set lines {}
foreach line [split $text \n] {
    if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
        lset lines end "[lindex $lines end] $rest"
    } else {
        lappend lines $line
    }
}

set subckts 0
set ends 0
set order {}
set groups [dict create]
set body {}
set devices 0
foreach line $lines {
    set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
    if {$first eq ".subckt"} { incr subckts }
    if {$first eq ".ends"} {
        incr ends
        # The merged devices go just before the .ends of their subcircuit.
        foreach key $order {
            set members [dict get $groups $key]
            lassign $key model g b dnet snet w l
            set count 0.0
            set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
            foreach member $members {
                set params [dict get $member params]
                set m [expr {[dict exists $params m] ? [value [dict get $params m]] : 1.0}]
                set count [expr {$count + $m}]
                # ad belongs to the drain as the instance has it; turn it to the group's drain net.
                set swapped [expr {[dict get $member d] ne $dnet}]
                foreach {key_d key_s} {ad as pd ps} {
                    set vd [value [dict get $params $key_d]]
                    set vs [value [dict get $params $key_s]]
                    if {$swapped} { lassign [list $vs $vd] vd vs }
                    dict set sums $key_d [expr {[dict get $sums $key_d] + $m * $vd}]
                    dict set sums $key_s [expr {[dict get $sums $key_s] + $m * $vs}]
                }
            }
            set name [dict get [lindex $members 0] name]
            set rounded [expr {round($count)}]
            if {abs($count - $rounded) > 1e-9} { fail "a fractional m in the group of $name" }
            set fields [list $name $dnet $g $snet $b $model w=$w l=$l]
            foreach key {ad as pd ps} {
                lappend fields [format "%s=%.6g" $key [expr {[dict get $sums $key] / $count}]]
            }
            set first_params [dict get [lindex $members 0] params]
            if {[dict exists $first_params pre_layout]} {
                set flag [dict get $first_params pre_layout]
                foreach member $members {
                    set params [dict get $member params]
                    if {![dict exists $params pre_layout] || [dict get $params pre_layout] ne $flag} {
                        fail "pre_layout differs within the group of $name"
                    }
                }
                lappend fields pre_layout=$flag
            }
            lappend fields m=$rounded
            lappend body [join $fields " "]
        }
        set order {}
        set groups [dict create]
        lappend body $line
        continue
    }
    if {[regexp -nocase {^x} $first]} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] >= 6 && [mos_model [lindex $fields 5]]} {
            set device [parse_mos $line]
            incr devices
            set params [dict get $device params]
            foreach key [dict keys $params] {
                if {$key ni {w l ad as pd ps m pre_layout}} { fail "parameter '$key' not merged, in: $line" }
            }
            # Drain and source in a fixed order, so that a turned instance joins its group.
            set pair [lsort [list [dict get $device d] [dict get $device s]]]
            set key [list [dict get $device model] [dict get $device g] [dict get $device b] \
                         {*}$pair [dict get $params w] [dict get $params l]]
            if {![dict exists $groups $key]} { lappend order $key }
            dict lappend groups $key $device
            continue
        }
    }
    lappend body $line
}
if {$subckts != 1 || $ends != 1} { fail "$in holds $subckts .subckt and $ends .ends lines, not one of each" }
if {$devices == 0} { fail "no MOS device in $in" }

set channel [open $out w]
puts $channel "* generated by scripts/merge_devices.tcl from $in: parallel MOS devices merged, do not edit"
puts $channel [join $body \n]
close $channel
set merged [llength [regexp -all -inline -line {^\S+ .* m=[0-9]+$} [join $body \n]]]
puts "merge_devices: $devices MOS instances in [file tail $in], $merged after merging, in [file tail $out]"
