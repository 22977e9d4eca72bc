proc read_report {path what} {
    if {![file isfile $path] || ![file readable $path]} { error "$what is missing: $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc number {value what} {
    if {![regexp {^-?\d+(\.\d+)?$} $value]} { error "$what is not a number: '$value'" }
    return $value
}

# TIMING
# side is max (setup, recovery and max delay) or min (hold and removal). OpenSTA prints INF where no
# path is checked, which fails here.
proc worst_slack {text side} {
    if {![regexp -line "^worst slack $side (\\S+)\$" $text -> value]} {
        error "the timing report has no worst $side slack"
    }
    return [number $value "worst $side slack"]
}

proc worst_path {text side} {
    if {![regexp -line "^worst $side path (\\S+) to (\\S+)\$" $text -> from to]} {
        error "the timing report names no worst $side path"
    }
    return "$from to $to"
}

# Drivers that report_parasitic_annotation lists as unannotated, less the tree's dummy loads, which
# drive no net.
proc unannotated_drivers {text} {
    if {![regexp {Found (\d+) unannotated drivers\.\n(.*?)Found (\d+) partially unannotated drivers\.} \
              $text -> count listing partial]} {
        error "the timing report has no parasitic annotation summary"
    }
    set pins [regexp -all -inline {\S+} $listing]
    if {[llength $pins] != $count} { error "the annotation summary lists [llength $pins] of $count drivers" }
    set missing {}
    foreach pin $pins {
        if {![string match clkload* $pin]} { lappend missing $pin }
    }
    return [expr {[llength $missing] + $partial}]
}

# {corner slack ...} to {corner slack} of the lowest slack
proc worst_corner {slacks} {
    if {![dict size $slacks]} { error "no corner was timed" }
    set worst {}
    dict for {corner slack} $slacks {
        if {![llength $worst] || $slack < [lindex $worst 1]} { set worst [list $corner $slack] }
    }
    return $worst
}

# VIOLATIONS
proc route_violations {text} {
    if {[string first {[INFO DRT-0198] Complete detail routing.} $text] < 0} {
        error "the route log does not show detailed routing complete"
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $text]
    if {![llength $counts]} { error "the route log has no violation count" }
    return [number [lindex $counts end] "the router's violation count"]
}

# The last check_antennas of the route step.
proc antenna_violations {text} {
    set counts [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\S+) net violations\.$} $text]
    if {![llength $counts]} { error "the route log has no antenna check" }
    return [number [lindex $counts end] "the antenna count"]
}

# A KLayout report database to {rule count ...}. required names rules that the decks must have
# declared, so a deck that stopped early cannot pass as clean.
proc drc_markers {text required} {
    set sections {}
    foreach tag {categories items} {
        set first [string first "<$tag>" $text]
        set last [string last "</$tag>" $text]
        if {[string first <report-database> $text] < 0 || $first < 0 || $last < $first} {
            error "the DRC report is no KLayout report database"
        }
        dict set sections $tag [string range $text $first $last]
    }
    set declared {}
    foreach {- name} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} [dict get $sections categories]] {
        dict set declared [string trim $name '] 1
    }
    foreach rule $required {
        if {![dict exists $declared $rule]} { error "the DRC report does not declare rule $rule" }
    }
    set items [dict get $sections items]
    set markers {}
    set count 0
    foreach {- body} [regexp -all -inline {<item>((?:[^<]|<(?!/item>))*)</item>} $items] {
        if {![regexp {<category>([^<]*)</category>} $body -> rule]} { error "a DRC marker has no rule" }
        dict incr markers [string trim $rule ']
        incr count
    }
    if {[regexp -all {<item>} $items] != $count} { error "the DRC report has a broken marker" }
    return $markers
}

proc drc_completed {text deck} {
    set pattern [dict get {main {tables 'main' completed} maximal {maximum ruleSet completed}} $deck]
    if {[string first $pattern $text] < 0} { error "the $deck DRC deck did not complete" }
}

# PARASITICS
# {layer ohms ...} for each cut layer of a technology LEF.
proc cut_resistances {text} {
    set cuts {}
    set layer ""
    foreach line [split $text \n] {
        regsub {#.*} $line {} line
        if {$layer eq "" && [regexp {^\s*LAYER\s+(\w+)\s*$} $line -> name]} {
            set layer $name
            set cut 0
            set ohms ""
        } elseif {$layer ne ""} {
            if {[regexp {^\s*TYPE\s+CUT\s*;} $line]} { set cut 1 }
            regexp {^\s*RESISTANCE\s+([^\s;]+)\s*;} $line -> ohms
            if {[regexp "^\\s*END\\s+$layer\\s*\$" $line]} {
                if {$cut && $ohms eq ""} { error "cut layer $layer has no resistance" }
                if {$cut} { dict set cuts $layer [number $ohms "the resistance of $layer"] }
                set layer ""
            }
        }
    }
    if {![dict size $cuts]} { error "the technology LEF has no cut layer" }
    return $cuts
}

# The kit's extraction rules are nominal. Slow and fast take their capacitance 12% up and down.
proc scale_capacitance {spef factor} {
    if {[regexp -all -line {^\*C_UNIT 1 PF$} $spef] != 1} { error "the SPEF has no single *C_UNIT 1 PF" }
    regsub -line {^\*C_UNIT 1 PF$} $spef "*C_UNIT $factor PF" spef
    return $spef
}
