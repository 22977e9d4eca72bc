#!/usr/bin/env tclsh
# Selfcal bench: one slice with one mismatch draw, searched before and after the logic trims it.
#
# usage: selfcal.tcl                  run under signoff (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST set)
#        selfcal.tcl --score LOG      print the figures from an ngspice log of the bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts slice_decks.tcl]
# The searches span +-45 mV to 0.044 mV (the architecture asks for at least +-30 mV and 0.1 mV): in
# one of 30 draws of the drawn slice at slow the threshold at code 20 lay beyond -30 mV.
set span_mv 45.0
set iterations 11
set clk_cal_period 2.02n
set cal_stop 170n
set reversals 0

proc fail {message} {
    puts stderr "selfcal: $message"
    exit 2
}

# DECK
# Both decks hold the same devices in the same order, so one seed gives them one draw. The
# logic lives only in the calibration deck, because a d_cosim instance runs a single transient.
proc deck {header netlist with_logic tap} {
    global root clk_cal_period
    set text "humtri selfcal bench\n"
    # The netlist holds the slice as signoff gives it: extracted, or its schematic under --schematic.
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    # The threshold searches resolve 0.1 mV, so this bench keeps a tighter tolerance than the macro decks.
    append text ".options reltol=1e-4\n"
    if {$with_logic} {
        set cosim [open $root/benches/common/humtri_cal_cosim.inc]
        append text [string map [list {$ROOT/build/cosim/humtri_cal_cosim.vvp} ./humtri_cal_cosim.vvp] [read $cosim]]
        close $cosim
    }
    append text [slice_supplies][slice_clocks]
    append text "
* INPUT
* vx is the input less the tap, held for each search step.
vx x 0 0
bstim stim 0 v = v(tap$tap) + v(x)
rvin stim vin 50

* CONTROL
* mode 0 forces cal low and the trim code from vf4..vf0; mode 1 hands both to the logic.
* The calibration deck starts in mode 0, so its first point is the search deck's operating point.
vmode mode 0 [expr {$with_logic ? "pwl(0 0 2n 0 2.05n 1)" : "0"}]
vf4 f4 0 {vdd}
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0
bcal cal 0 v = v(mode) > 0.5 ? v(lcal) : 0
[trim_sources $tap]
* SLICE
xs vin tap$tap cal trim4 trim3 trim2 trim1 trim0 clk clkb vbn vbt dout vdd 0 humtri_slice
xld ld dout vbench 0 sg13g2_inv_1
cwd dout 0 10f
"
    if {$with_logic} {
        append text "
* LOGIC
* Every comparator input of the logic sees this one slice, so all fifteen searches follow it.
vcal clk_cal 0 pulse(0 {vdd} 0.37n 40p 40p {$clk_cal_period/2 - 40p} $clk_cal_period)
vrst rst_n 0 pwl(0 0 5n 0 5.04n {vdd})
xlogic clk clk_cal rst_n[string repeat " dout" 15] lcal"
        for {set bit 0} {$bit < 75} {incr bit} { append text " ltrim$bit" }
        append text " cal_done cal_fault"
        for {set bit 0} {$bit < 15} {incr bit} { append text " therm$bit" }
        append text " code0 code1 code2 code3 humtri_cal_logic params: vdd={vdd}\n"
    } else {
        append text "rlcal lcal 0 1meg\n"
        foreach bit [trim_bits $tap] { append text "rltrim$bit ltrim$bit 0 1meg\n" }
    }
    append text ".save v(dout) v(cal_done) v(cal_fault)"
    foreach bit [trim_bits $tap] { append text " v(ltrim$bit)" }
    append text " v(xs.pa_p) v(xs.pa_n) v(vdd)\n"
    return $text
}

# Comparator k takes trim[5k-1:5k-5], MSB first.
proc trim_bits {tap} {
    set top [expr {5 * $tap - 1}]
    return [list $top [expr {$top - 1}] [expr {$top - 2}] [expr {$top - 3}] [expr {$top - 4}]]
}

proc trim_sources {tap} {
    set text ""
    foreach bit [trim_bits $tap] position {4 3 2 1 0} {
        append text "btrim$position trim$position 0 v = v(mode) > 0.5 ? v(ltrim$bit) : v(f$position)\n"
    }
    return $text
}

# The draws are spread over the taps at both ends of the ladder and the middle, one tap a seed.
proc sample_tap {seed} {
    if {![string is integer -strict $seed]} { fail "seed '$seed' is not an integer" }
    return [lindex {1 8 15} [expr {$seed % 3}]]
}

proc start_block {signature} {
    return "
.control
set num_threads=1
op
let vdd_level = v(vdd)
set vdd_level = \"\$&vdd_level\"
let half_vdd = v(vdd) / 2
set half_vdd = \"\$&half_vdd\"
let signature = 1e6 * (v(xs.pa_p) - v(xs.pa_n))
echo draw $signature \$&signature
destroy all
"
}

proc calibration_deck {header netlist tap} {
    global cal_stop
    set at [expr {[string trimright $cal_stop n] - 1}]n
    set text [deck $header $netlist 1 $tap]
    # d_cosim runs one analysis only, so the draw signature comes from the transient's first point.
    append text "
.control
set num_threads=1
tran 20p $cal_stop
meas tran positive find v(xs.pa_p) at=0
meas tran negative find v(xs.pa_n) at=0
let signature = 1e6 * (positive - negative)
echo draw signature_start_uv \$&signature
meas tran supply find v(vdd) at=0
let half_vdd = supply / 2
meas tran done_level find v(cal_done) at=$at
meas tran fault_level find v(cal_fault) at=$at
let trimmed = 0
"
    foreach bit [trim_bits $tap] weight {16 8 4 2 1} {
        append text "meas tran bit$bit find v(ltrim$bit) at=$at\n"
        append text "if bit$bit > half_vdd\n  let trimmed = trimmed + $weight\nend\n"
    }
    append text "echo calibration tap $tap done \$&done_level fault \$&fault_level code \$&trimmed
* batch mode would run the analysis again after this block
quit
.endc
.end
"
    return $text
}

proc search_deck {header netlist code tap} {
    set text [deck $header $netlist 0 $tap][start_block signature_end_uv]
    # Codes 12 and 20 sit about four steps either side of code 16, and the trimmed code within
    # a step or two of the tap, so their searches start from narrower spans.
    append text [force_code 16][threshold_search code16 $::span_mv $::iterations]
    append text "set code16_threshold = \"\$threshold\"\n"
    append text [force_code 12][threshold_search code12 5.0 7 code16_threshold 6.0]
    append text [force_code 20][threshold_search code20 5.0 7 code16_threshold -6.0]
    append text [force_code $code][threshold_search trimmed 8.0 8]
    append text "* batch mode would run the analysis again after this block\nquit\n.endc\n.end\n"
    return $text
}

# SCORE
# Reads the echo lines of the deck and returns the figures, or fails on anything missing or odd.
proc score {log_text} {
    global span_mv
    foreach name {code16 code12 code20 trimmed} {
        if {![regexp -line "^search $name top (\\S+) bottom (\\S+) threshold_mv (\\S+)\$" $log_text -> top bottom threshold]} {
            fail "no search result for $name"
        }
        foreach value [list $top $bottom $threshold] {
            if {![string is double -strict $value]} { fail "search $name: '$value' is not a number" }
        }
        if {$top < 0.5 || $bottom > 0.5} { fail "search $name: the threshold lies outside +-$span_mv mV" }
        set thresholds($name) $threshold
    }
    if {![regexp -line {^calibration tap (\S+) done (\S+) fault (\S+) code (\S+)$} $log_text -> tap done fault code]} {
        fail "no calibration result"
    }
    if {$tap ni {1 8 15}} { fail "calibration at tap '$tap', which the bench never uses" }
    foreach value [list $done $fault $code] {
        if {![string is double -strict $value]} { fail "calibration: '$value' is not a number" }
    }
    if {$done < 0.5} { fail "cal_done never rose" }
    if {![regexp -line {^draw signature_start_uv (\S+)$} $log_text -> start] ||
        ![regexp -line {^draw signature_end_uv (\S+)$} $log_text -> end]} {
        fail "no draw signature"
    }
    if {![string is double -strict $start] || ![string is double -strict $end]} { fail "draw signature is not a number" }
    # The searches and the calibration share one draw only if the preamplifier's output offset agrees within 20 uV.
    if {abs($start - $end) > 20.0} { fail "the two decks saw different draws: $start uV then $end uV" }

    set code [expr {int(round($code))}]
    # The step is the mean over codes 12 to 20, because a single code step carries the DAC's mismatch.
    set step [expr {($thresholds(code12) - $thresholds(code20)) / 8.0}]
    if {$step <= 0} { fail "a higher code did not lower the threshold (step $step mV)" }
    set before $thresholds(code16)
    return [list \
        tap $tap \
        offset_before_trim_mv [format %.4f [expr {abs($before)}]] \
        offset_before_trim_steps [format %.4f [expr {$before / $step}]] \
        residual_offset_mv [format %.4f [expr {abs($thresholds(trimmed))}]] \
        trim_end_margin [expr {min($code, 31 - $code)}] \
        trim_code $code \
        trim_step_mv [format %.4f $step] \
        threshold_code16_mv [format %.4f $thresholds(code16)] \
        threshold_trimmed_mv [format %.4f $thresholds(trimmed)] \
        cal_fault [expr {$fault > 0.5}] \
        draw_signature_uv [format %.3f $start]]
}

proc simulate {name text} {
    # ngspice lowers the case of sim_args, so the logic is linked into the run folder under a plain name.
    set logic [file join $::env(SIGNOFF_DIR) humtri_cal_cosim.vvp]
    if {![file exists $logic]} { file link -symbolic $logic [file join $::root build cosim humtri_cal_cosim.vvp] }
    # The Icarus shim reports a rollback of the analog time step behind an event it has already taken
    # as an error. The logic then sees that event a few ps late, so these lines are counted, not fatal.
    set reversal {^Error: time reversal \(\S+\) in Icarus Shim VPI!$}
    set output [run_deck $::env(SIGNOFF_DIR) $name $text [list $reversal]]
    incr ::reversals [regexp -all -line $reversal $output]
    return $output
}

proc main {} {
    global argv
    if {[lindex $argv 0] eq "--score"} {
        if {[catch {open [lindex $argv 1]} channel]} { fail "cannot read [lindex $argv 1]" }
        set text [read $channel]
        close $channel
    } else {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![info exists ::env($name)]} { fail "$name is not set" }
        }
        if {![info exists ::env(SIGNOFF_SEED)]} { fail "SIGNOFF_SEED is not set" }
        set tap [sample_tap $::env(SIGNOFF_SEED)]
        set first [simulate calibration [calibration_deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $tap]]
        if {![regexp -line {^calibration tap \S+ done \S+ fault \S+ code (\S+)$} $first -> code] || ![string is double -strict $code]} {
            fail "no calibration result"
        }
        set code [expr {int(round($code))}]
        set text $first[simulate search [search_deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $code $tap]]
    }
    foreach {name value} [score $text] { puts "$name = $value" }
    puts "cosim_time_reversals = $::reversals"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} { main }
