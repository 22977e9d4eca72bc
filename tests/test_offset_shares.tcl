#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*
configure -tmpdir [exec mktemp -d]

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts offset_shares.tcl]
source $script
proc fail {message} { error $message }

# SYNTHETIC LOGS
# The log of one deck whose slices have the given thresholds (mV): each slice bisects +-48 mV in 7
# steps as the deck does, reading 1.08 V where the level is at or above its threshold, else 0.01 V.
proc search_log {targets} {
    set text ""
    for {set step 1} {$step <= 7} {incr step} {
        set k 0
        foreach target $targets {
            incr k
            if {$step == 1} { set level($k) 0.0 }
            set high [expr {$level($k) >= $target}]
            append text "step $step slice $k level [expr {$level($k) / 1000.0}] decision [expr {$high ? 1.08 : 0.01}]\n"
            set level($k) [expr {$level($k) + ($high ? -1 : 1) * 48.0 / 2 ** $step}]
        }
    }
    return "${text}done\n"
}

proc rounded {values} {
    set out {}
    foreach value $values { lappend out [format %.3f $value] }
    return $out
}

# THRESHOLDS
test known-1 {a typed log of one slice: the threshold is the middle of its last bracket} -body {
    set text "step 1 slice 1 level 0 decision 0.0101
step 2 slice 1 level 0.0240284 decision 1.10297
step 3 slice 1 level 0.0120142 decision 0.0102
step 4 slice 1 level 0.0180213 decision 1.1029
step 5 slice 1 level 0.0150177 decision 1.10
step 6 slice 1 level 0.013516 decision 0.0104
step 7 slice 1 level 0.0142669 decision 1.0998
done
"
    lassign [thresholds $text 1 7 48.0 1.08] values undecided
    list [rounded $values] $undecided
} -result {13.891 0}

test known-2 {three slices, each its own threshold, in slice order and with their signs} -body {
    lassign [thresholds [search_log {12.3 -7.9 0.2}] 3 7 48.0 1.08] values undecided
    list [rounded $values] $undecided
} -result {{12.375 -7.875 0.375} 0}

test known-3 {a threshold near the end of the span is still found} -body {
    rounded [lindex [thresholds [search_log {-46.9}] 1 7 48.0 1.08] 0]
} -result -46.875

test undecided-1 {an undecided read inside the bracket is taken as the threshold and counted} -body {
    set text [string map {"level 0.01275 decision 1.08" "level 0.01275 decision 0.51"} [search_log {12.3 -7.9}]]
    lassign [thresholds $text 2 7 48.0 1.08] values undecided
    list [rounded $values] $undecided
} -result {{12.750 -7.875} 1}

# BAD INPUT
test span-1 {a threshold beyond the span fails} -body {
    thresholds [search_log {50.0}] 1 7 48.0 1.08
} -returnCodes error -match glob -result {*outside*}

test order-1 {a 1 below a 0 fails} -body {
    thresholds [string map {"level 0.0135 decision 1.08" "level 0.0135 decision 0.01"} [search_log {12.3}]] 1 7 48.0 1.08
} -returnCodes error -match glob -result {*below a 0*}

test undecided-2 {an undecided read outside the bracket fails} -body {
    thresholds [string map {"level 0.024 decision 1.08" "level 0.024 decision 0.51"} [search_log {12.3}]] 1 7 48.0 1.08
} -returnCodes error -match glob -result {*outside its bracket*}

test missing-1 {a missing step fails} -body {
    thresholds [regsub -line {^step 4 slice 2 .*\n} [search_log {12.3 -7.9}] ""] 2 7 48.0 1.08
} -returnCodes error -match glob -result {slice 2: 6 steps*}

test missing-2 {a log that did not finish fails} -body {
    thresholds [string map {done ""} [search_log {12.3}]] 1 7 48.0 1.08
} -returnCodes error -match glob -result {*did not finish*}

test missing-3 {a slice too many fails} -body {
    thresholds [search_log {12.3 -7.9}] 1 7 48.0 1.08
} -returnCodes error -match glob -result {*more than 1 slices*}

test garbled-1 {a garbled level fails} -body {
    thresholds [string map {"level 0.024 " "level 0.02x4 "} [search_log {12.3}]] 1 7 48.0 1.08
} -returnCodes error -match glob -result {*not a number*}

test garbled-2 {a decision of nan fails} -body {
    thresholds [string map {"level 0.012 decision 0.01" "level 0.012 decision nan"} [search_log {12.3}]] 1 7 48.0 1.08
} -returnCodes error -match glob -result {*not a number*}

test wide-1 {a search with too few halvings fails} -body {
    thresholds [regsub -all -line {^step 7 .*\n} [search_log {12.3}] ""] 1 6 48.0 1.08
} -returnCodes error -match glob -result {*wider than 1 mV*}

# SPREAD
test spread-1 {mean and sample standard deviation of unequal values} -body {
    rounded [spread {1.0 2.0 4.0}]
} -result {2.333 1.528 3.000}

test spread-2 {the same in the other order} -body {
    rounded [spread {4.0 2.0 1.0}]
} -result {2.333 1.528 3.000}

test spread-3 {negative values: only the spread about the mean counts} -body {
    rounded [spread {-9.0 -3.0}]
} -result {-6.000 4.243 2.000}

test spread-4 {one value has no spread} -body {
    spread {1.0}
} -returnCodes error -match glob -result {*at least two*}

test spread-5 {a garbled value fails} -body {
    spread {1.0 x}
} -returnCodes error -match glob -result {*not a number*}

# GROUPS
set slice ".subckt humtri_slice vin tap cal trim4 trim3 trim2 trim1 trim0 clk clkb vbn vbt dout vdd vss
Cw0 cal cal_i 2e-18
X1 vss vbn xpa_tail vss sg13_lv_nmos w=2u l=0.5u m=15
X2 pa_p t4b xdac_sink4 vss sg13_lv_nmos w=0.15u l=0.13u m=16
X4 pa_n vss vdd vdd sg13_lv_pmos w=1.8u l=0.13u m=1
X7 l1_n clkb l1_p vdd sg13_lv_pmos w=1.5u l=0.13u m=1
X8 inp cal_i vin vdd sg13_lv_pmos w=1.5u l=0.13u m=4
X11 t2b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
X13 pa_n inp xpa_tail vss sg13_lv_nmos w=4u l=0.13u m=4
X21 xtl1_s2 clkb xtl1_tail vss sg13_lv_nmos w=1u l=0.13u m=2
X23 xtl2_s2 clk xtl2_tail vss sg13_lv_nmos w=2u l=0.13u m=2
X30 vss vss vss vss sg13_lv_nmos w=4u l=0.13u m=2
X36 l1_p pa_n xtl1_s1 vss sg13_lv_nmos w=1u l=0.2u m=2
X38 dout rg_n vss vss sg13_lv_nmos w=0.7u l=0.13u m=1
X95 l1_p l1_n xtl1_s2 vss sg13_lv_nmos w=2.5u l=0.13u m=2
.ends humtri_slice
.subckt humtri_bias ibias vbn vbt vdd vss tapa tapb
XM3 rep_a tapa rep_tail vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
XR1 ibias vbn vss rppd w=0.5u l=10u m=1 b=0
.ends
.subckt humtri_ladder vrefp vrefn tap1 vss
XR1 tap1 vrefn vss rppd w=8e-6 l=1.27e-6 m=1 b=0
.ends humtri_ladder
"

test groups-1 {each device falls in its group by its nets} -body {
    set members [slice_groups $slice]
    set out {}
    foreach key {mux pa_pair pa_tail pa_loads dac tl1_pair tl1_cross tl1_tail tl1_loads tl2 latch buffers dummy} {
        lappend out $key [dict get $members $key]
    }
    set out
} -result {mux X8 pa_pair X13 pa_tail X1 pa_loads X4 dac X2 tl1_pair X36 tl1_cross X95 tl1_tail X21 tl1_loads X7 tl2 X23 latch X38 buffers X11 dummy X30}

test groups-2 {a device on nets of no group fails} -body {
    slice_groups [string map {"X38 dout rg_n" "X38 other rg_n"} $slice]
} -returnCodes error -match glob -result {no group for the device with drain other*}

test groups-3 {a group with no device fails} -body {
    slice_groups [regsub -line {^X23 .*\n} $slice ""]
} -returnCodes error -match glob -result {*'TL2 (all)'*}

test groups-4 {a hierarchical slice fails} -body {
    slice_groups [string map {"X95 l1_p l1_n xtl1_s2 vss sg13_lv_nmos" "xtl1 pa_p pa_n l1_p l1_n clk clkb vbn vdd vss humtri_tl1"} $slice]
} -returnCodes error -match glob -result {*not a flat MOS device*}

test netlist-1 {a group keeps its mismatch; the rest of the slice, the bias block and the ladder lose theirs} -body {
    set text [group_netlist $slice pa_pair [slice_groups $slice]]
    list [regexp -line {^X13 .* m=4$} $text] [regexp -line {^X1 .* m=15 mm_ok=0$} $text] \
         [regexp -line {^XM3 .* m=1 mm_ok=0$} $text] [regexp -line {^XR1 tap1 .* mm_ok=0$} $text] [regexp -all {mm_ok=0} $text]
} -result {1 1 1 1 15}

test netlist-2 {the bias group keeps the bias block's devices, its resistor too, and nothing of the slice} -body {
    set text [group_netlist $slice bias [slice_groups $slice]]
    list [regexp -line {^XM3 .* m=1$} $text] [regexp -line {^XR1 ibias .* b=0$} $text] [regexp -line {^X13 .* mm_ok=0$} $text]
} -result {1 1 1}

test netlist-3 {the group all leaves the netlist as it is} -body {
    expr {[group_netlist $slice all [slice_groups $slice]] eq $slice}
} -result 1

# DECK
test deck-1 {the deck holds its slices on their tap, the halvings in mV and the reads after each sample} -body {
    set text [deck /header.spice /netlist.spice pa_pair 15 2 1.08]
    regexp -line {^vsteps steps 0 pwl\((.*)\)$} $text -> pwl
    set heights {}
    foreach {time value} $pwl { if {$value != 0 && $value ni $heights} { lappend heights $value } }
    list [regexp -all -line {^xs_\d+ vin_\d+ tap15 low high low low low low } $text] $heights \
         [regexp -all -line {^xbias_\d+ ibias_\d+ vbn_\d+ vbt_\d+ vdd 0 tap7 tap9 humtri_bias$} $text] \
         [regexp -line {^meas tran level find v\(x_2\) at=6.000n$} $text] [regexp -line {^meas tran decision find v\(dout_2\) at=7.450n$} $text] \
         [regexp -line {^tran 20p 22.500n$} $text]
} -result {2 {24 12 6 3 1.5 0.75} 2 1 1 1}

# NOTE
test table-1 {shares are variances over that of all at tap 8} -body {
    set results [dict create]
    foreach key [deck_groups] { foreach tap {1 8 15} { dict set results $key $tap {0.0 1.0 15} } }
    dict set results all 8 {0.0 10.0 15}
    dict set results pa_pair 8 {0.0 6.0 15}
    lassign [note_table $results] table shares
    list [regexp -line {^preamplifier pair +1\.00 +6\.00 +1\.00 +36\.0$} $table] [format %.1f $shares]
} -result {1 48.0}

# RUN PARTICULARS
test run-1 {the particulars of a run read back as they were written, values with spaces too} -body {
    set run [dict create]
    foreach key $run_keys { dict set run $key "$key value" }
    dict set run label {humtri_slice, extracted by the project}
    set path [makeFile "" run.txt]
    write_run $path $run
    expr {[read_run $path] eq $run}
} -result 1

test run-2 {particulars without a key fail} -body {
    read_run [makeFile "commit abc1234\ndate 2026-12-25\n" run.txt]
} -returnCodes error -match glob -result {*no state*}

test run-3 {a garbled line fails} -body {
    read_run [makeFile "commit abc 1234\n" run.txt]
} -returnCodes error -match glob -result {*not a key and a value*}

# COMMAND LINE
test score-1 {the score of a run folder prints each group and tap} -body {
    set dir [makeDirectory run]
    makeFile 1.08 vdd.txt $dir
    makeFile [search_log {12.3 -7.9 0.2}] all_tap8.log $dir
    set ::env(OFFSET_SHARES_GROUPS) all
    set ::env(OFFSET_SHARES_TAPS) 8
    set ::env(OFFSET_SHARES_SLICES) 3
    exec tclsh $script --score $dir
} -result "all                                    tap  8: sigma  10.18 mV, mean   1.62 mV, 3 draws\nsigma_all_tap8_mv = 10.183\nundecided_reads = 0"

test score-2 {a missing log fails} -body {
    set ::env(OFFSET_SHARES_TAPS) 1
    exec tclsh $script --score [makeDirectory run]
} -returnCodes error -match glob -result {*cannot read*all_tap1.log*}

test score-3 {a garbled log fails} -body {
    set dir [makeDirectory garbled]
    makeFile 1.08 vdd.txt $dir
    makeFile [string map {"decision 1.08" "decision 1,08"} [search_log {12.3 -7.9 0.2}]] all_tap8.log $dir
    set ::env(OFFSET_SHARES_TAPS) 8
    exec tclsh $script --score $dir
} -returnCodes error -match glob -result {*not a number*}

test note-1 {a note from a folder without particulars fails} -body {
    set ::env(OFFSET_SHARES_TAPS) 8
    exec tclsh $script --note [makeDirectory run]
} -returnCodes error -match glob -result {*cannot read*run.txt*}

test option-1 {an unknown option fails} -body {
    exec tclsh $script --plot
} -returnCodes error -match glob -result {*unknown option --plot*}

test score-4 {a run without signoff's variables fails} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    exec tclsh $script
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

cleanupTests
