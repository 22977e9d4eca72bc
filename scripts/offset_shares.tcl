#!/usr/bin/env tclsh
# Offset shares bench: each device group's share of the comparator's offset spread before trim.
# For each group, a copy of the netlist keeps the kit's mismatch on that group's devices only
# (mm_ok=0 on every other device), and decks of many slices at taps 1, 8 and 15, each slice its own
# mismatch draw with its own bias block, find every slice's threshold at trim code 16 by a bisection
# that runs inside one transient while the slices are clocked. The group "all" keeps every device's
# mismatch on.
#
# usage: offset_shares.tcl                run under signoff (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
#                                         SIGNOFF_CORNER and SIGNOFF_VDD set); writes doc/offset_shares.rst
#        offset_shares.tcl --score DIR    print the figures from the logs that a run left in DIR
#        offset_shares.tcl --note DIR     the same, and write doc/offset_shares.rst again from DIR
#
# OFFSET_SHARES_GROUPS, OFFSET_SHARES_TAPS and OFFSET_SHARES_SLICES narrow a run while working on
# the bench; a narrowed run writes no note.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts slice_decks.tcl]

# Each slice's threshold is searched over +-span_mv in 7 halvings, to a bracket of 0.75 mV.
set span_mv 48.0
set iterations 7
# Slices in each deck, each its own draw, and ngspice runs at once. 20 slices a deck took 109 CPU s
# at slow, which over 42 decks is 76 min; 15 keeps the run near 60 min.
set slices 15
set parallel 3
set taps {1 8 15}
# The seed of every deck when signoff passes none: one seed and one device order give the decks of
# one group at the three taps the same draws.
set default_seed 11
# TIMING OF THE SEARCH
# The slices sample at the falling edges of slice_clocks, at whole ns. The first level (0) is read at
# the third sample after the operating point, as the threshold searches of scripts/slice_decks.tcl
# read. Each later level is set 0.55 ns before the first of its samples and read at the second, so the
# read never follows a change of level directly: read at the first sample after a change, 20 draws
# at tap 8 gave 8.24 mV against 8.81 mV, with thresholds up to 2.6 mV apart, and three undecided
# reads. dout is read 1.45 ns after its sample (0.95 ns after the rising edge that releases it), and
# the level then moves over 60 ps.
set first_sample_ns 3.0
set cycles_per_step 3
set read_after_ns 1.45

# GROUPS
# Key, name in the note, and the rules that claim a device of the extracted slice for the group: a
# rule holds when the device's drain or source is on one of its channel nets and its gate on one of
# its gate nets (glob patterns). The first group with a rule that holds takes the device. "dummy"
# takes devices whose drain, gate and source are one net: they carry no signal, and are off in every
# group's deck and on in the deck "all". The bias block's devices are all of humtri_bias.
set groups {
    dummy     "dummies"                              {}
    buffers   "digital buffers"                      {{{cal_i cal_ib t[0-4] t[0-4]b} *}}
    mux       "input mux"                            {{{inp inn} *}}
    dac       "trim DAC (sinks and switches)"        {{xdac_* *}}
    pa_pair   "preamplifier pair"                    {{xpa_tail {inp inn}}}
    pa_tail   "preamplifier tail"                    {{xpa_tail *}}
    pa_loads  "preamplifier loads"                   {{{pa_p pa_n} *}}
    tl1_pair  "TL1 input pair"                       {{xtl1_s1 {pa_p pa_n}}}
    tl1_cross "TL1 cross pair"                       {{xtl1_s2 {l1_p l1_n}}}
    tl1_tail  "TL1 tail and clock switches"          {{{xtl1_tail xtl1_s1 xtl1_s2} *}}
    tl1_loads "TL1 loads and reset switch"           {{{l1_p l1_n} *}}
    tl2       "TL2 (all)"                            {{{l2_p l2_n xtl2_*} *}}
    latch     "regenerative latch and output latch"  {{{rg_p rg_n xrg_* xsr_* dout doutb} *}}
    bias      "bias block (replica pair and mirrors)" {}
    all       "all"                                  {}
}

# The groups that get a deck, in the order of the chain, as the note lists them.
proc deck_groups {} {
    return {mux pa_pair pa_loads pa_tail dac tl1_pair tl1_cross tl1_loads tl1_tail tl2 latch buffers bias all}
}

proc group_name {key} {
    foreach {name_key name rules} $::groups { if {$name_key eq $key} { return $name } }
    fail "no group $key"
}

proc fail {message} {
    puts stderr "offset shares: $message"
    exit 2
}

proc net_in {net patterns} {
    foreach pattern $patterns { if {[string match $pattern $net]} { return 1 } }
    return 0
}

# Returns the group key of a MOS device of the slice from its drain, gate and source nets.
proc classify {drain gate source} {
    if {$drain eq $gate && $gate eq $source} { return dummy }
    foreach {key name rules} $::groups {
        foreach rule $rules {
            lassign $rule channel gates
            if {([net_in $drain $channel] || [net_in $source $channel]) && [net_in $gate $gates]} { return $key }
        }
    }
    fail "no group for the device with drain $drain, gate $gate and source $source"
}

# DEVICES
# Kit devices that draw mismatch, and take mm_ok.
set kit_devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos rppd rsil rhigh cap_cmim cap_rfcmim}

# Returns a dict from each group key to the instance names of its devices in the slice, from the
# netlist text. The slice must be flat MOS devices (the extracted netlist), each claimed by a group,
# and every group of a deck but bias and all must hold a device.
proc slice_groups {text} {
    set inside 0
    set found 0
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+humtri_slice\s} $line]} { set inside 1; set found 1; continue }
        if {!$inside} { continue }
        if {[regexp -nocase {^\.ends} $line]} { set inside 0; continue }
        if {![regexp -nocase {^x} $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        set model [lindex $fields 5]
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
            fail "the slice holds [lindex $fields 0], not a flat MOS device; the bench needs the extracted slice"
        }
        lassign $fields name drain gate source
        dict lappend result [classify $drain $gate $source] $name
    }
    if {!$found} { fail "the netlist holds no subcircuit humtri_slice" }
    foreach key [deck_groups] {
        if {$key in {bias all}} { continue }
        if {![dict exists $result $key]} { fail "no device of the slice falls in the group '[group_name $key]'" }
    }
    return $result
}

# Returns the netlist text with mm_ok=0 on every kit device outside the group: in the slice every
# device not claimed by it, in humtri_bias every device unless the group is bias, and elsewhere (the
# ladder, the loads) every device unless the group is all.
proc group_netlist {text group members} {
    if {$group eq "all"} { return $text }
    set keep [expr {[dict exists $members $group] ? [dict get $members $group] : {}}]
    set cell ""
    set out ""
    set changed 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set cell [string tolower $name]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell ""
        } elseif {[regexp -nocase {^x} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            set model ""
            foreach field [lrange $fields 1 end] {
                if {[string first = $field] >= 0} { break }
                set model [string tolower $field]
            }
            if {$model in $::kit_devices} {
                set on [expr {($cell eq "humtri_slice" && [lindex $fields 0] in $keep) ||
                              ($cell eq "humtri_bias" && $group eq "bias")}]
                if {!$on} {
                    if {![regsub -nocase {(\s)mm_ok=\S+} $line {\1mm_ok=0} line]} { append line " mm_ok=0" }
                    incr changed
                }
            }
        }
        append out $line\n
    }
    if {$changed == 0} { fail "no device took mm_ok=0 for the group $group" }
    return [string range $out 0 end-1]
}

# DECK
# The supplies, ladder and references of scripts/slice_decks.tcl, with the bias block's lines
# repeated for each slice; the clock sources of slice_clocks, each slice's clocks through their own
# 50 ohm and 20 fF. Each slice's input is its tap plus its own level, through its own 50 ohm; cal
# low, trim code 16, dout loaded by sg13g2_inv_1 and 10 fF as in the selfcal deck.
# A slice's level is the voltage on 1 pF, which starts at 0. After each read a current pulse of
# 50 ps of charge moves it by the step's half-width, down where dout reads 1 and up where it reads 0:
# the bisection of scripts/slice_decks.tcl, on all slices at once, in one transient.
proc deck {header netlist group tap count vdd} {
    global iterations span_mv
    set shared ""
    set bias {}
    foreach line [split [slice_supplies] \n] {
        if {[regexp {^(iib|rib|cib|xbias)\s} $line]} { lappend bias $line } else { append shared $line\n }
    }
    if {[llength $bias] != 4} { fail "slice_supplies no longer holds the bias block's four lines" }
    set clocks ""
    foreach line [split [slice_clocks] \n] { if {[regexp {^vclkb?\s} $line]} { append clocks $line\n } }
    if {[regexp -all -line {^vclk} $clocks] != 2} { fail "slice_clocks no longer holds the two clock sources" }

    # v(steps) is the change of level in mV, held for 50 ps of charge (10 ps edges, 40 ps flat).
    set pwl "0 0"
    for {set step 1} {$step < $iterations} {incr step} {
        set read [read_time $step]
        set delta [expr {$span_mv / 2.0 ** $step}]
        append pwl [format " %.3fn 0 %.3fn %.6g %.3fn %.6g %.3fn 0" \
            $read [expr {$read + 0.01}] $delta [expr {$read + 0.05}] $delta [expr {$read + 0.06}]]
    }

    # The deck runs at reltol 1e-3: with 1e-4, 20 draws at tap 8 gave the same thresholds within
    # 0.01 mV, for 1.7 times the CPU time.
    set text "humtri offset shares, group $group, tap $tap\n.include \"$header\"\n.include \"$netlist\"\n.options reltol=1e-3\n"
    append text "$shared\n* CLOCKS\n$clocks\n* CONTROL AND SEARCH\nvlow low 0 0\nvhigh high 0 {vdd}\nvsteps steps 0 pwl($pwl)\n"
    for {set k 1} {$k <= $count} {incr k} {
        append text "\n* SLICE $k\n"
        foreach line $bias {
            regsub {^(\S+)} $line "\\1_$k" line
            regsub -all {\m(ibias|vbn|vbt)\M} $line "\\1_$k" line
            append text $line\n
        }
        append text "rclk_$k clksrc clk_$k 50\ncclk_$k clk_$k 0 20f\nrclkb_$k clkbsrc clkb_$k 50\ncclkb_$k clkb_$k 0 20f\n"
        # 2e-5 A for each mV of v(steps), over 50 ps, moves 1 pF by that many mV.
        append text "bsearch_$k 0 x_$k i = 2e-5 * v(steps) * (v(dout_$k) > [expr {$vdd / 2.0}] ? -1 : 1)\ncx_$k x_$k 0 1p\n"
        append text "bstim_$k stim_$k 0 v = v(tap$tap) + v(x_$k)\nrvin_$k stim_$k vin_$k 50\n"
        append text "xs_$k vin_$k tap$tap low high low low low low clk_$k clkb_$k vbn_$k vbt_$k dout_$k vdd 0 humtri_slice\n"
        append text "xld_$k ld_$k dout_$k vbench 0 sg13g2_inv_1\ncwd_$k dout_$k 0 10f\n"
    }
    append text "\n.save"
    for {set k 1} {$k <= $count} {incr k} { append text " v(x_$k) v(dout_$k)" }
    append text "\n\n.control\nset num_threads=1\ntran 20p [format %.3f [expr {[read_time $iterations] + 0.05}]]n\n"
    for {set step 1} {$step <= $iterations} {incr step} {
        set sample [format %.3f [sample_time $step]]
        set read [format %.3f [read_time $step]]
        for {set k 1} {$k <= $count} {incr k} {
            append text "meas tran level find v(x_$k) at=${sample}n\nmeas tran decision find v(dout_$k) at=${read}n\n"
            append text "echo step $step slice $k level \$&level decision \$&decision\n"
        }
    }
    append text "echo done\n* batch mode would run the analysis again after this block\nquit\n.endc\n.end\n"
    return $text
}

# The sample that a step reads, and the time of its read, in ns.
proc sample_time {step} {
    return [expr {$::first_sample_ns + ($step - 1) * $::cycles_per_step}]
}

proc read_time {step} {
    return [expr {[sample_time $step] + $::read_after_ns}]
}

# SCORE
proc number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail "$what: '$value' is not a number"
    }
    return $value
}

# Reads the echo lines of one deck's log and returns each slice's threshold in mV (input less tap
# where dout turns to 1), in slice order, and the number of undecided reads. Each slice must have a
# level and a read of dout at every step, and every level read as 0 must lie below every level read
# as 1. A read within a quarter of the supply from its middle is undecided: a decision that slow
# comes only with the input at the threshold, so its level must lie between the 0s and the 1s and is
# taken as the threshold. Otherwise the threshold is the middle of the bracket, which must close to
# 1 mV and touch neither end of the span.
proc thresholds {log_text count steps span_mv vdd} {
    if {![regexp -line {^done$} $log_text]} { fail "the deck did not finish its search" }
    set result {}
    set undecided 0
    for {set k 1} {$k <= $count} {incr k} {
        set low [expr {-$span_mv}]
        set high $span_mv
        set near {}
        set seen 0
        foreach {- step level decision} [regexp -all -inline -line "^step (\\S+) slice $k level (\\S+) decision (\\S+)\$" $log_text] {
            number $level "slice $k, step $step level"
            number $decision "slice $k, step $step decision"
            set level [expr {1000.0 * $level}]
            if {$decision > 0.75 * $vdd} {
                if {$level <= $low} { fail "slice $k: a 1 at $level mV below a 0 at $low mV" }
                set high [expr {min($high, $level)}]
            } elseif {$decision < 0.25 * $vdd} {
                if {$level >= $high} { fail "slice $k: a 0 at $level mV above a 1 at $high mV" }
                set low [expr {max($low, $level)}]
            } else {
                lappend near $level
            }
            incr seen
        }
        if {$seen != $steps} { fail "slice $k: $seen steps in the log, not $steps" }
        if {[llength $near]} {
            foreach level $near {
                if {$level <= $low || $level >= $high} {
                    fail "slice $k: an undecided read at $level mV outside its bracket from $low to $high mV"
                }
            }
            incr undecided [llength $near]
            lappend result [expr {[tcl::mathop::+ {*}$near] / double([llength $near])}]
            continue
        }
        if {$high - $low > 1.0} { fail "slice $k: the bracket from $low to $high mV is wider than 1 mV" }
        if {$low <= -$span_mv || $high >= $span_mv} { fail "slice $k: the threshold lies outside +-$span_mv mV" }
        lappend result [expr {($low + $high) / 2.0}]
    }
    if {[regexp -line "^step \\S+ slice ([expr {$count + 1}]) " $log_text]} { fail "the log holds more than $count slices" }
    return [list $result $undecided]
}

# Returns the mean, the sample standard deviation (n - 1) and the count of a list of values.
proc spread {values} {
    set count [llength $values]
    if {$count < 2} { fail "a spread needs at least two values, not $count" }
    foreach value $values { number $value "a threshold" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set square 0.0
    foreach value $values { set square [expr {$square + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($square / ($count - 1))}] $count]
}

# RUNS
# Runs the decks in the run folder, at most parallel at once, and returns when all have ended. After
# a run that fails no other starts, and the bench fails once the runs under way have ended.
proc run_decks {dir names} {
    global parallel
    set queue $names
    set ::running 0
    set ::failures {}
    while 1 {
        while {[llength $queue] && $::running < $parallel && ![llength $::failures]} {
            set queue [lassign $queue name]
            set command "cd \"\$1\" && ngspice -b \"\$2.sp\" >\"\$2.log\" 2>&1 </dev/null; echo status \$?"
            set channel [open |[list sh -c $command sh $dir $name] r]
            fconfigure $channel -blocking 0
            set ::output($channel) ""
            fileevent $channel readable [list deck_ended $channel $name]
            incr ::running
        }
        if {$::running == 0} { break }
        vwait ::running
    }
    if {[llength $::failures]} { fail "ngspice failed in [join $::failures {, }]; see the logs in $dir" }
    foreach name $names { check_log [file join $dir $name.log] }
}

proc deck_ended {channel name} {
    append ::output($channel) [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set closed [catch {close $channel}]
    if {$closed || ![regexp {status 0\s*$} $::output($channel)]} { lappend ::failures $name }
    unset ::output($channel)
    incr ::running -1
}

# The CPU seconds of the ngspice runs that this process has waited for, from /proc.
proc children_cpu_s {} {
    if {[catch {open /proc/self/stat} channel]} { fail "cannot read /proc/self/stat" }
    set stat [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $stat [expr {[string last ) $stat] + 1}] end]]
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

# NOTE
proc git_line {args} {
    global root
    if {[catch {exec git -C $root {*}$args} output]} { fail "git $args: $output" }
    return [string trim $output]
}

# Returns the table of the note, in reStructuredText: a row for each group, with its sigma at each
# tap and its share of the variance of "all" at tap 8, and the sum of the groups' shares.
proc note_table {results} {
    global taps
    set total [lindex [dict get $results all 8] 1]
    set rows {}
    set shares 0.0
    foreach key [deck_groups] {
        set row [list [group_name $key]]
        foreach tap $taps { lappend row [format %.2f [lindex [dict get $results $key $tap] 1]] }
        set share [expr {100.0 * ([lindex [dict get $results $key 8] 1] / $total) ** 2}]
        if {$key ne "all"} { set shares [expr {$shares + $share}] }
        lappend row [format %.1f $share]
        lappend rows $row
    }
    set head [list group "tap 1 (mV)" "tap 8 (mV)" "tap 15 (mV)" "share at tap 8 (%)"]
    set widths {}
    foreach cell $head { lappend widths [string length $cell] }
    foreach row $rows {
        for {set index 0} {$index < [llength $row]} {incr index} {
            lset widths $index [expr {max([lindex $widths $index], [string length [lindex $row $index]])}]
        }
    }
    set rule ""
    foreach width $widths { append rule "[string repeat = $width] " }
    set rule [string trimright $rule]
    set table "$rule\n"
    foreach row [concat [list $head] [list {}] $rows] {
        if {$row eq {}} { append table "$rule\n"; continue }
        set line ""
        foreach cell $row width $widths { append line [format "%-*s " $width $cell] }
        append table "[string trimright $line]\n"
    }
    append table $rule
    return [list $table $shares]
}

# Writes the engineering note from the results (a dict from group and tap to {mean sigma count
# undecided}) and the run's particulars.
proc write_note {path results run} {
    global taps
    lassign [note_table $results] table shares
    lassign [dict get $results all 8] mean sigma count
    set error [expr {100.0 / sqrt(2.0 * ([dict get $run slices] - 1))}]
    set text "Offset spread by device group
=============================

Each device group's share of the comparator's offset spread before trim, at trim code 16. This
note is written by \`make offset-shares\` (the command bench \`offsets\` of signoff/humtri.toml,
scripts/offset_shares.tcl), and every figure in its table comes from the run below.

The run
-------

- Commit [dict get $run commit], [dict get $run state], run on [dict get $run date].
- Corner [dict get $run corner] ([dict get $run process], [dict get $run vdd] V, [dict get $run temp] C, passives [dict get $run res]),
  with the kit's mismatch sections in place of the corner's nominal ones.
- The slice as signoff gave it (\"[dict get $run label]\", the merged extraction that signoff/humtri.toml names):
  [dict get $run devices] MOS devices in the groups below, and [dict get $run dummies] dummies whose terminals are all on one net.
- [dict get $run decks] decks of [dict get $run slices] slices, one for each group at each of taps 1, 8 and 15,
  seed [dict get $run seed] in every deck.
- [dict get $run cpu_min] CPU minutes of ngspice, [dict get $run wall_min] minutes of wall time, up to [dict get $run parallel] runs at once.
- [dict get $run undecided] of [dict get $run reads] reads of dout were undecided (see below).
- This note was [dict get $run writer].

Sigma is the sample standard deviation of a deck's thresholds, the input less the tap where dout
turns to 1. The share is the group's variance over the variance of \"all\" at tap 8, which is
[format %.2f $sigma] mV (mean [format %.2f $mean] mV, $count draws).

$table

The groups' shares add up to [format %.0f $shares]% of the variance of \"all\". A sigma from [dict get $run slices] draws
is uncertain by about [format %.0f $error]% (one standard error), so a share is uncertain by about
twice that, and shares of a few percent do not differ from zero. Thresholds are resolved to a
bracket of 0.75 mV, so a sigma under about 0.4 mV is not resolved: draws within one bracket read
as one threshold.

What was run
------------

For each group, a copy of the netlist keeps the kit's mismatch on that group's devices and turns
it off (\`mm_ok=0\`) on every other device: the rest of the slice, the bias blocks, the ladder and
the dout loads. The group \"all\" keeps every device's mismatch on. Each deck holds [dict get $run slices] slices,
each its own draw with its own bias block, so the replica pair's draws are independent too, on
one ladder. Each slice's input is its tap plus a level of its own, through its own 50 ohm; cal is
low, the trim code is 16, the clock is 1 GHz (slice_clocks of scripts/slice_decks.tcl) with each
slice's clocks through their own 50 ohm, and each dout drives an sg13g2_inv_1.

The slices run clocked through one transient, in which each slice bisects its own level,
$::iterations halvings over +-[format %g $::span_mv] mV: the first level (0) is read at the third sample after
the operating point, and each later level is set 0.55 ns before the first of its samples and read
at the second, 1.45 ns after it. The threshold is the middle of the last bracket of 0.75 mV. The
bench fails if a bracket stays wider than 1 mV or touches an end of the span, or if a level read
as 0 lies above one read as 1. A read of dout within a quarter of the supply from its middle is
undecided; a decision that slow comes only with the input at the threshold, so its level, which
must lie inside the bracket, is taken as the threshold.

The three taps of one group hold the same draws (one seed, one device order), so their
differences come from the taps' operating points. A device with \`mm_ok=0\` takes no random
numbers, so each group's deck holds draws of its own, not those of the deck \"all\", and the
groups' shares add up to 100% only within their uncertainty.

The selfcal bench's figure of 9.88 mV (30 draws at tap 8) comes from searches that read the
third sample after an operating point. On 20 draws of the group \"all\" at tap 8 (seed 11, the
design of commit 7c220e4), decks run outside this bench while it was written gave 9.76 mV with
that search, 8.69 mV with the same search read at the thirteenth sample, and 8.81 mV with the
search of this bench, whose thresholds agreed with those of the thirteenth sample within 0.8 mV
(about one bracket) at every draw: between the third and the thirteenth sample most thresholds
moved toward zero. The figures here are those of the clocked slice, after that settling.

Groups
------

The bench finds each group by the nets of its devices in the extracted slice: the input mux (a
drain or source on inp or inn), the preamplifier pair (on xpa_tail, gate on inp or inn), its tail
(the rest on xpa_tail), its loads (the rest on pa_p or pa_n), the trim DAC (on an xdac_ net: the
unit sinks and their switches), TL1's input pair (on xtl1_s1, gate on pa_p or pa_n), its cross
pair (on xtl1_s2, gate on l1_p or l1_n), its tail and clock switches (the rest on xtl1_tail,
xtl1_s1 or xtl1_s2), its loads and reset switch (the rest on l1_p or l1_n), TL2 (on l2_p, l2_n or
an xtl2_ net), the regenerative and output latches (on rg_p, rg_n, dout, doutb or an xrg_ or xsr_
net), the digital buffers (on cal_i, cal_ib or a buffered trim bit), and the bias block (every
device of humtri_bias, its rppd resistor too). Dummies, whose drain, gate and source are one net,
carry no signal; they are off in every group's deck and on in the deck \"all\".

What was not run
----------------

- The typical and fast corners, and the crossings: slow only.
- Thresholds after trim, and any trim code but 16.
- Noise: ngspice devices make no noise in transient.
- The clock tree and the macro's other slices: each slice has ideal clocks through 50 ohm, and
  its input comes through 50 ohm from its tap.
- The schematic slice: the groups are read from the extracted netlist's nets.
- Pairs of groups together: the table gives no interactions between groups.
"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# MAIN
proc env_list {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

proc read_text {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

# The particulars of a run, which the run writes to run.txt in its folder, one key and value a line.
set run_keys {commit date state corner process vdd temp res label devices dummies seed parallel cpu_min wall_min}

proc write_run {path run} {
    set channel [open $path w]
    foreach key $::run_keys { puts $channel [list $key [dict get $run $key]] }
    close $channel
}

proc read_run {path} {
    set run [dict create]
    foreach line [split [string trim [read_text $path]] \n] {
        if {[catch {llength $line} length] || $length != 2} { fail "$path: the line '$line' is not a key and a value" }
        dict set run {*}$line
    }
    foreach key $::run_keys { if {![dict exists $run $key]} { fail "$path: no $key" } }
    return $run
}

proc git_state {} {
    set dirty [git_line status --porcelain --untracked-files=no]
    if {$dirty eq ""} { return "with no uncommitted changes to tracked files" }
    return "with uncommitted changes to [llength [split $dirty \n]] tracked files"
}

proc main {} {
    global argv root taps slices iterations span_mv parallel default_seed
    set selected [env_list OFFSET_SHARES_GROUPS [deck_groups]]
    set taps [env_list OFFSET_SHARES_TAPS $taps]
    set slices [env_list OFFSET_SHARES_SLICES $slices]
    foreach key $selected { group_name $key }
    if {![string is integer -strict $slices] || $slices < 2} { fail "'$slices' slices a deck" }
    # A full run holds every group at the three taps, with at least 15 draws in each deck.
    set narrowed [expr {$selected ne [deck_groups] || $taps ne {1 8 15} || $slices < 15}]

    set mode [lindex $argv 0]
    if {$mode in {--score --note}} {
        set dir [lindex $argv 1]
        if {$dir eq ""} { fail "usage: offset_shares.tcl $mode DIR" }
    } elseif {$mode ne ""} {
        fail "unknown option $mode"
    } else {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
            if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
        }
        set dir $::env(SIGNOFF_DIR)
        set vdd [number $::env(SIGNOFF_VDD) SIGNOFF_VDD]
        set seed [env_list SIGNOFF_SEED $default_seed]
        set started [clock milliseconds]
        set cpu_before [children_cpu_s]

        set header [mismatch_header $::env(SIGNOFF_HEADER)]
        if {![regsub -line {^(\.option.*\s)seed=\S+} $header "\\1seed=$seed" header]} { append header ".option seed=$seed\n" }
        set path [file join $dir mismatch_header.spice]
        set channel [open $path w]
        puts -nonewline $channel $header
        close $channel

        set netlist [read_text $::env(SIGNOFF_NETLIST)]
        set members [slice_groups $netlist]
        set decks {}
        foreach key $selected {
            set copy [file join $dir netlist_$key.spice]
            set channel [open $copy w]
            puts -nonewline $channel [group_netlist $netlist $key $members]
            close $channel
            foreach tap $taps {
                set channel [open [file join $dir ${key}_tap$tap.sp] w]
                puts -nonewline $channel [deck $path $copy $key $tap $slices $vdd]
                close $channel
                lappend decks ${key}_tap$tap
            }
        }
        set channel [open [file join $dir vdd.txt] w]
        puts $channel $vdd
        close $channel
        run_decks $dir $decks

        set devices 0
        dict for {key devices_of} $members { if {$key ne "dummy"} { incr devices [llength $devices_of] } }
        if {![regexp -line {^\* (humtri_slice, .*)$} $netlist -> label]} { set label "humtri_slice" }
        write_run [file join $dir run.txt] [dict create \
            commit [git_line rev-parse --short HEAD] date [clock format [clock seconds] -format %Y-%m-%d] state [git_state] \
            corner $::env(SIGNOFF_CORNER) process [env_list SIGNOFF_PROCESS unknown] vdd $vdd \
            temp [env_list SIGNOFF_TEMP unknown] res [env_list SIGNOFF_RES unknown] label $label devices $devices \
            dummies [expr {[dict exists $members dummy] ? [llength [dict get $members dummy]] : 0}] seed $seed \
            parallel $parallel cpu_min [format %.1f [expr {([children_cpu_s] - $cpu_before) / 60.0}]] \
            wall_min [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]]]
    }

    set vdd [number [string trim [read_text [file join $dir vdd.txt]]] "vdd.txt"]
    set results [dict create]
    set undecided 0
    set count 0
    foreach key $selected {
        foreach tap $taps {
            lassign [thresholds [read_text [file join $dir ${key}_tap$tap.log]] $slices $iterations $span_mv $vdd] values slow
            lassign [spread $values] mean sigma draws
            dict set results $key $tap [list $mean $sigma $draws]
            incr undecided $slow
            incr count
            puts [format "%-38s tap %2d: sigma %6.2f mV, mean %6.2f mV, %d draws" [group_name $key] $tap $sigma $mean $draws]
        }
    }
    # Figures for signoff's table.
    if {[dict exists $results all]} {
        foreach tap $taps { puts "sigma_all_tap${tap}_mv = [format %.3f [lindex [dict get $results all $tap] 1]]" }
    }
    puts "undecided_reads = $undecided"
    if {$mode eq "--score"} { return }

    set run [read_run [file join $dir run.txt]]
    puts [format "ngspice CPU time: %.1f min, wall time %.1f min" [dict get $run cpu_min] [dict get $run wall_min]]
    if {$narrowed} {
        puts "a narrowed run: doc/offset_shares.rst left as it was"
        return
    }
    if {$mode eq "--note"} {
        set writer "rewritten from the run's folder by \`scripts/offset_shares.tcl --note\` of commit\
            [git_line rev-parse --short HEAD] ([git_state]) on [clock format [clock seconds] -format %Y-%m-%d]"
    } else {
        set writer "written by the run"
    }
    dict set run writer $writer
    dict set run decks $count
    dict set run slices $slices
    dict set run undecided $undecided
    dict set run reads [expr {$count * $slices * $iterations}]
    write_note [file join $root doc offset_shares.rst] $results $run
    puts "wrote doc/offset_shares.rst"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} { main }
