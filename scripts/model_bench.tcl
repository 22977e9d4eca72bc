#!/usr/bin/env tclsh
# Model bench: the macro's blocks characterised at the 15 taps, each slice trimmed by the logic's search,
# then the real-number model run with the logic (scripts/model_run.tcl) and compared.
#
# usage: model_bench.tcl                       run under signoff (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST set)
#        model_bench.tcl --score DIR           write the parameter files from the logs in DIR and print the figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts slice_decks.tcl]
set span_mv 30.0
set iterations 10
set spread_slices 30

proc fail {message} {
    puts stderr "model bench: $message"
    exit 2
}

# DECK PARTS
proc deck_head {title header netlist} {
    return "$title\n.include \"$header\"\n.include \"$netlist\"\n"
}

proc control_head {} {
    return "
.control
set num_threads=1
"
}

proc control_tail {} {
    return "* batch mode would run the analysis again after this block\nquit\n.endc\n.end\n"
}

# CLOCK DECK
# The clock tree with each slice's clock gates as its load, as in the clock tree bench, and clkout's
# buffer on clk8. Delays from the clk pin to the slices' edges and to clkout.
proc clock_deck {header netlist} {
    set text [deck_head "humtri model bench, clock tree" $header $netlist]
    append text "
vsup vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.2n 40p 40p 0.46n 1n)
rclk clks clkin 50
xtree clkin"
    for {set k 1} {$k <= 15} {incr k} { append text " clk$k" }
    for {set k 1} {$k <= 15} {incr k} { append text " clkb$k" }
    append text " vdd 0 humtri_clktree\n"
    for {set k 1} {$k <= 15} {incr k} {
        append text "xlc$k 0 clk$k 0 0 sg13_lv_nmos w=6u l=0.13u ng=1\n"
        append text "xlbn$k 0 clkb$k 0 0 sg13_lv_nmos w=6.6u l=0.13u ng=1\n"
        append text "xlbp$k vdd clkb$k vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1\n"
    }
    append text "xclkout clk8 clkout clkout_b vdd 0 humtri_dbuf\ncclkout clkout 0 20f\n"
    append text ".save v(clkin) v(clk8) v(clkout) v(vdd)\n"
    append text [control_head]
    append text "
tran 2p 3.4n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran pin_fall when v(clkin)=half fall=1 td=1.0n
meas tran slice_fall when v(clk8)=half fall=1 td=\$&pin_fall
meas tran clkout_fall when v(clkout)=half fall=1 td=\$&pin_fall
meas tran pin_rise when v(clkin)=half rise=1 td=1.0n
meas tran slice_rise when v(clk8)=half rise=1 td=\$&pin_rise
let slice_ps = 1e12 * (slice_fall - pin_fall)
let clkout_ps = 1e12 * (clkout_fall - pin_fall)
let slice_rise_ps = 1e12 * (slice_rise - pin_rise)
echo clock \$&slice_ps \$&clkout_ps \$&slice_rise_ps
"
    append text [control_tail]
    return $text
}

# FRONT END DECK
# The 15 slices on the ladder, fed from one 50 ohm source as in the macro, held at trim code 16 with
# clk high, so TL1 tracks. For each slice in turn the source sits on its tap: the small-signal gain and
# bandwidth from the source to the preamplifier's outputs, and their integrated noise.
proc front_deck {header netlist} {
    set text [deck_head "humtri model bench, front end of the 15 slices" $header $netlist]
    append text [slice_supplies]
    append text "
vclk clk 0 {vdd}
vclkb clkb 0 0
vcal cal 0 0
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vsrc src 0 dc 0.9 ac 1
rvin src vin 50
"
    for {set k 1} {$k <= 15} {incr k} {
        append text "xs$k vin tap$k cal trim4 trim3 trim2 trim1 trim0 clk clkb vbn vbt dout$k vdd 0 humtri_slice\n"
        append text "xld$k ld$k dout$k vbench 0 sg13g2_inv_1\n"
    }
    append text [control_head]
    append text "op\n"
    for {set k 1} {$k <= 15} {incr k} {
        append text "let tap$k = v(tap$k)\nset tap$k = \"\$&tap$k\"\necho tap $k \$tap$k\n"
    }
    append text "destroy all\n"
    for {set k 1} {$k <= 15} {incr k} {
        append text "
alter vsrc dc = \$tap$k
ac dec 20 1e7 1e11
let gain = mag(v(xs$k.pa_p) - v(xs$k.pa_n))
let gain_dc = gain\[0\]
let corner = gain_dc / sqrt(2)
meas ac bandwidth_hz when gain=corner fall=1
echo bandwidth $k \$&gain_dc \$&bandwidth_hz
set gain_dc = \"\$&gain_dc\"
destroy all
* KLU gives wrong .noise results, so the noise runs on the default solver.
option sparse
noise v(xs$k.pa_p, xs$k.pa_n) vsrc dec 10 1e6 1e11
let output_noise = onoise_total
echo noise $k \$&output_noise \$gain_dc
destroy all
option klu
"
    }
    append text [control_tail]
    return $text
}

# Sets the trim sources to the code held in the shell variable code.
proc apply_code {} {
    set text "let code = \$code\n"
    foreach {bit weight} {4 16 3 8 2 4 1 2 0 1} {
        append text "let level = \$vdd_level * (floor(code / $weight) - 2 * floor(code / [expr {2 * $weight}]))\n"
        append text "set level = \"\$&level\"\nalter vf$bit dc = \$level\n"
    }
    return $text
}

# SLICE DECK
# One slice at tap k on the ladder: the preamplifier's balance point at every trim code (DC), the
# thresholds at codes 16 and 15 (bisection), the decision delay, the logic's search on the transistors
# (cal high, 8 decisions a bit, majority as in the logic) and the threshold after trim.
proc slice_deck {header netlist tap} {
    set text [deck_head "humtri model bench, slice at tap $tap" $header $netlist]
    append text ".options reltol=1e-4\n"
    append text [slice_supplies]
    append text "[slice_clocks]
* INPUT
* vx is the held input less the tap; vsel adds the delay run's overdrives (delta) around the threshold:
* 30 mV of alternating sign for the samples at 1 to 3 ns, then 1 mV up to 7 ns, each set 0.57 ns ahead.
vx x 0 0
vsel sel 0 0
vdelta delta 0 pwl(0 -0.030 0.43n -0.030 0.46n 0.030 1.43n 0.030 1.46n -0.030 2.43n -0.030 2.46n 0.030
+ 3.43n 0.030 3.46n -0.001 4.43n -0.001 4.46n 0.001 5.43n 0.001 5.46n -0.001 6.43n -0.001 6.46n 0.001)
bstim stim 0 v = v(tap$tap) + v(x) + v(sel) * v(delta)
rvin stim vin 50

* CONTROL
vcal cal 0 0
vf4 f4 0 {vdd}
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0

xs vin tap$tap cal f4 f3 f2 f1 f0 clk clkb vbn vbt dout vdd 0 humtri_slice
xld ld dout vbench 0 sg13g2_inv_1
cwd dout 0 10f
.save v(dout) v(clk) v(vdd) v(xs.pa_p) v(xs.pa_n) v(tap$tap)
"
    append text [control_head]
    append text "
op
let vdd_level = v(vdd)
set vdd_level = \"\$&vdd_level\"
let half_vdd = v(vdd) / 2
set half_vdd = \"\$&half_vdd\"
let tap_v = v(tap$tap)
echo tap $tap \$&tap_v
destroy all

* BALANCE AT EVERY CODE
"
    for {set code 0} {$code < 32} {incr code} {
        append text [force_code $code]
        append text "dc vx -0.04 0.04 1m\nmeas dc balance when v(xs.pa_p)=v(xs.pa_n)\n"
        append text "let balance_mv = 1000 * balance\necho balance $tap $code \$&balance_mv\ndestroy all\n"
    }
    append text "\n* THRESHOLD AT CODE 16\n[force_code 16][threshold_search "$tap code16" $::span_mv $::iterations]"
    append text "
* DECISION DELAY
alter vx dc = \$threshold
alter vsel dc = 1
tran 10p 8.8n
meas tran supply find v(vdd) at=0.2n
let half = supply / 2
"
    foreach {sample edge} {2 fall 3 rise 4 fall 5 rise 6 fall 7 rise} {
        append text "meas tran clock$sample when v(clk)=half rise=1 td=${sample}.3n\n"
        append text "meas tran dout$sample when v(dout)=half $edge=1 td=${sample}.3n\n"
        append text "let delay$sample = 1e12 * (dout$sample - clock$sample)\n"
    }
    append text "echo delay $tap large \$&delay2 \$&delay3 small \$&delay4 \$&delay5 \$&delay6 \$&delay7
destroy all
alter vsel dc = 0
alter vx dc = 0

* THRESHOLD AT CODE 15
* The model's trim step is the threshold's, searched a step above the threshold at code 16.
set code16_threshold = \"\$threshold\"
[force_code 15][threshold_search "$tap code15" 3.0 7 code16_threshold 1.5]
* SEARCH ON THE TRANSISTORS
* As the logic searches: with cal high, each bit is set, three cycles pass, and the bit is cleared
* when more than 4 of the next 8 decisions read 1.
alter vcal dc = \$vdd_level
set code = 16
"
    foreach weight {16 8 4 2 1} {
        append text [apply_code]
        append text "tran 20p 11.1n\nmeas tran supply find v(vdd) at=0.2n\nlet ones = 0\n"
        for {set vote 3} {$vote < 11} {incr vote} {
            append text "meas tran read$vote find v(dout) at=${vote}.99n\nlet ones = ones + (read$vote gt supply / 2)\n"
        }
        append text "echo vote $tap $weight \$code \$&ones\nlet code = \$code\n"
        append text "if ones gt 4\n  let code = code - $weight\nend\n"
        if {$weight > 1} { append text "let code = code + [expr {$weight / 2}]\n" }
        append text "set code = \"\$&code\"\ndestroy all\n"
    }
    append text "
* THRESHOLD AFTER TRIM
alter vcal dc = 0
echo trimmed $tap code \$code
[apply_code]"
    append text [threshold_search "$tap trimmed" 8.0 8]
    append text [control_tail]
    return $text
}

# MISMATCH SPREAD DECK
# The spread of the offset at code 16: thirty chains of mux, preamplifier, trim DAC and TL1 at tap 8,
# each its own mismatch draw, held at DC with clk high so TL1 tracks. A chain's offset is the input
# where TL1's outputs cross. This leaves out TL1's latch pair, TL2 and the regenerative latch, and any
# offset that only the clocked transient shows, so it reads low: 7.75 mV at slow against the 9.88 mV
# of the selfcal bench's 30 draws. With TL2 tracking too it read 13.3 mV, because TL1's gain while it
# tracks is far below its gain once it has latched.
proc spread_deck {header netlist} {
    global spread_slices
    set text [deck_head "humtri model bench, offset spread under mismatch" $header $netlist]
    append text [slice_supplies]
    append text "
vclk clk 0 {vdd}
vclkb clkb 0 0
vcali cali 0 0
vcalb calb 0 {vdd}
vb4 b4 0 {vdd}
vb4b b4b 0 0
vlow low 0 0
vhigh high 0 {vdd}
vx x 0 0
bstim vin 0 v = v(tap8) + v(x)
"
    for {set k 1} {$k <= $spread_slices} {incr k} {
        append text "xm$k vin tap8 cali calb inp$k inn$k vdd 0 humtri_inmux\n"
        append text "xp$k inp$k inn$k pap$k pan$k vbn vdd 0 humtri_preamp\n"
        append text "xd$k pap$k pan$k b4 low low low low b4b high high high high vbt 0 humtri_trimdac\n"
        append text "xt$k pap$k pan$k l1p$k l1n$k clk clkb vbn vdd 0 humtri_tl1\n"
    }
    append text ".save"
    for {set k 1} {$k <= $spread_slices} {incr k} { append text " v(l1p$k) v(l1n$k)" }
    append text "\n[control_head]dc vx -0.06 0.06 0.25m\n"
    for {set k 1} {$k <= $spread_slices} {incr k} {
        append text "meas dc cross$k when v(l1p$k)=v(l1n$k)\nlet cross_mv = 1000 * cross$k\necho spread $k \$&cross_mv\n"
    }
    append text [control_tail]
    return $text
}

# RUNS
proc simulate {name text} {
    return [run_deck $::env(SIGNOFF_DIR) $name $text]
}

# SCORE
proc number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail "$what: '$value' is not a number"
    }
    return $value
}

# Reads the logs and returns a dict of the characterisation, or fails on anything missing or odd.
proc parse {clock_log front_log spread_log slice_logs} {
    global span_mv spread_slices
    set result [dict create]

    if {![regexp -line {^clock (\S+) (\S+) (\S+)$} $clock_log -> slice clkout rise]} { fail "no clock delays" }
    foreach value [list $slice $clkout $rise] {
        if {[number $value "clock"] <= 0 || $value >= 1000} { fail "a clock delay of $value ps" }
    }
    dict set result clock [list $slice $clkout]

    for {set k 1} {$k <= 15} {incr k} {
        if {![regexp -line "^tap $k (\\S+)\$" $front_log -> tap]} { fail "front end: no tap $k" }
        dict set result tap $k [number $tap "tap $k"]
        if {![regexp -line "^bandwidth $k (\\S+) (\\S+)\$" $front_log -> gain bandwidth]} { fail "no bandwidth of slice $k" }
        if {![regexp -line "^noise $k (\\S+) (\\S+)\$" $front_log -> noise gain_again]} { fail "no noise of slice $k" }
        foreach value [list $gain $bandwidth $noise] { number $value "front end of slice $k" }
        if {$gain <= 0.1 || $noise <= 0} { fail "slice $k: gain $gain or noise $noise out of range" }
        dict set result gain $k $gain
        dict set result bandwidth $k [expr {$bandwidth / 1e9}]
        dict set result noise $k [expr {1000.0 * $noise / $gain}]
    }

    set draws {}
    for {set k 1} {$k <= $spread_slices} {incr k} {
        if {![regexp -line "^spread $k (\\S+)\$" $spread_log -> offset]} { fail "no offset for draw $k" }
        lappend draws [number $offset "draw $k"]
    }
    set mean [expr {[tcl::mathop::+ {*}$draws] / double([llength $draws])}]
    set square 0.0
    foreach value $draws { set square [expr {$square + ($value - $mean) ** 2}] }
    dict set result spread [expr {sqrt($square / ([llength $draws] - 1))}]
    dict set result draws $draws

    for {set k 1} {$k <= 15} {incr k} {
        set log [lindex $slice_logs [expr {$k - 1}]]
        if {![regexp -line "^tap $k (\\S+)\$" $log -> tap]} { fail "slice $k: no tap" }
        dict set result slice_tap $k [number $tap "slice $k tap"]
        set balance {}
        for {set code 0} {$code < 32} {incr code} {
            if {![regexp -line "^balance $k $code (\\S+)\$" $log -> value]} { fail "slice $k: no balance at code $code" }
            lappend balance [number $value "slice $k balance at code $code"]
        }
        for {set code 1} {$code < 32} {incr code} {
            if {[lindex $balance $code] >= [lindex $balance [expr {$code - 1}]]} {
                fail "slice $k: the balance point does not fall from code [expr {$code - 1}] to $code"
            }
        }
        foreach name {code16 code15 trimmed} {
            if {![regexp -line "^search $k $name top (\\S+) bottom (\\S+) threshold_mv (\\S+)\$" $log -> top bottom threshold]} {
                fail "slice $k: no search result for $name"
            }
            foreach value [list $top $bottom $threshold] { number $value "slice $k search $name" }
            if {$top < 0.5 || $bottom > 0.5} { fail "slice $k: the $name threshold lies outside +-$span_mv mV" }
            dict set result $name $k $threshold
        }

        # The DC balance gives the shape of the DAC's 32 levels and the clocked threshold their scale.
        set middle [lindex $balance 16]
        set dc_step [expr {[lindex $balance 15] - $middle}]
        set step [expr {[dict get $result code15 $k] - [dict get $result code16 $k]}]
        if {$step <= 0} { fail "slice $k: the threshold did not rise from code 16 to 15 ($step mV)" }
        set shift {}
        foreach value $balance { lappend shift [expr {($value - $middle) * $step / $dc_step}] }
        dict set result shift $k $shift
        dict set result dc_step $k $dc_step
        if {![regexp -line "^delay $k large (\\S+) (\\S+) small (\\S+) (\\S+) (\\S+) (\\S+)\$" $log -> l1 l2 s1 s2 s3 s4]} {
            fail "slice $k: no delays"
        }
        foreach value [list $l1 $l2 $s1 $s2 $s3 $s4] {
            number $value "slice $k delay"
            if {$value <= 0 || $value > 1000} { fail "slice $k: a delay of $value ps" }
        }
        set large [expr {max($l1, $l2)}]
        set small [expr {max($s1, $s2, $s3, $s4)}]
        dict set result delay $k [list $large [expr {max(0.0, ($small - $large) / log(30.0))}]]
        if {![regexp -line "^trimmed $k code (\\S+)\$" $log -> code]} { fail "slice $k: no trimmed code" }
        set code [expr {int(round([number $code "slice $k code"]))}]
        if {$code < 0 || $code > 31} { fail "slice $k: code $code" }
        dict set result code $k $code
        set votes [regexp -all -line "^vote $k \\d+ \\S+ \\S+\$" $log]
        if {$votes != 5} { fail "slice $k: $votes search steps instead of 5" }
    }
    return $result
}

proc format_list {values format} {
    set out {}
    foreach value $values { lappend out [format $format $value] }
    return [join $out " "]
}

# The model's parameter file, and the transistors' trimmed thresholds that the model run compares.
proc write_parameters {result path corner source} {
    set lines [list "# humtri model parameters, generated by scripts/model_bench.tcl from $source" \
                    "# noise is an estimate from .noise of the front end, since devices are silent in transient"]
    lappend lines "corner $corner"
    lappend lines "vrefp $::env(SIGNOFF_VREFP)" "vrefn $::env(SIGNOFF_VREFN)"
    lappend lines "clock [format_list [dict get $result clock] %.2f]"
    lappend lines "spread [format %.4f [dict get $result spread]]"
    set span [expr {$::env(SIGNOFF_VREFP) - $::env(SIGNOFF_VREFN)}]
    for {set k 1} {$k <= 15} {incr k} {
        set tap [dict get $result slice_tap $k]
        lappend lines "tap $k [format %.6f [expr {($tap - $::env(SIGNOFF_VREFN)) / $span}]]"
        lappend lines "offset $k [format %.4f [dict get $result code16 $k]]"
        lappend lines "shift $k [format_list [dict get $result shift $k] %.4f]"
        lappend lines "noise $k [format %.4f [dict get $result noise $k]]"
        lassign [dict get $result delay $k] large tau
        lappend lines "delay $k [format %.1f $large] [format %.1f $tau] 30"
        lappend lines "bandwidth $k [format %.3f [dict get $result bandwidth $k]]"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc write_transistors {result path} {
    set lines {}
    for {set k 1} {$k <= 15} {incr k} {
        set threshold [expr {[dict get $result slice_tap $k] + [dict get $result trimmed $k] / 1000.0}]
        lappend lines "trimmed $k [dict get $result code $k] [format %.6f $threshold]"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Figures of the transistors, printed beside the model's.
proc transistor_figures {result} {
    set residual 0.0
    set margin 31
    set steps {}
    set dc_steps {}
    set systematic {}
    for {set k 1} {$k <= 15} {incr k} {
        set residual [expr {max($residual, abs([dict get $result trimmed $k]))}]
        set code [dict get $result code $k]
        set margin [expr {min($margin, $code, 31 - $code)}]
        set shift [dict get $result shift $k]
        set step [expr {[lindex $shift 15] - [lindex $shift 16]}]
        lappend steps $step
        lappend dc_steps [dict get $result dc_step $k]
        lappend systematic [expr {abs([dict get $result code16 $k]) / $step}]
    }
    set noise {}
    set bandwidth {}
    set delay {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend noise [dict get $result noise $k]
        lappend bandwidth [dict get $result bandwidth $k]
        lappend delay [lindex [dict get $result delay $k] 0]
    }
    return [list \
        transistor_residual_mv [format %.3f $residual] \
        transistor_trim_margin $margin \
        trim_step_min_mv [format %.3f [tcl::mathfunc::min {*}$steps]] \
        trim_step_max_mv [format %.3f [tcl::mathfunc::max {*}$steps]] \
        trim_step_dc_min_mv [format %.3f [tcl::mathfunc::min {*}$dc_steps]] \
        trim_step_dc_max_mv [format %.3f [tcl::mathfunc::max {*}$dc_steps]] \
        offset_code16_max_steps [format %.3f [tcl::mathfunc::max {*}$systematic]] \
        offset_spread_mv [format %.3f [dict get $result spread]] \
        noise_max_mv [format %.4f [tcl::mathfunc::max {*}$noise]] \
        bandwidth_min_ghz [format %.3f [tcl::mathfunc::min {*}$bandwidth]] \
        delay_max_ps [format %.1f [tcl::mathfunc::max {*}$delay]] \
        clock_slice_ps [format %.1f [lindex [dict get $result clock] 0]]]
}

proc read_file {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

proc main {} {
    global argv root
    if {[lindex $argv 0] eq "--score"} {
        set ::env(SIGNOFF_DIR) [lindex $argv 1]
    } else {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VREFP SIGNOFF_VREFN} {
            if {![info exists ::env($name)]} { fail "$name is not set" }
        }
        set header $::env(SIGNOFF_HEADER)
        set netlist $::env(SIGNOFF_NETLIST)
        simulate clock [clock_deck $header $netlist]
        simulate front [front_deck $header $netlist]
        set channel [open [file join $::env(SIGNOFF_DIR) mismatch_header.spice] w]
        puts -nonewline $channel [mismatch_header $header]
        close $channel
        simulate spread [spread_deck [file join $::env(SIGNOFF_DIR) mismatch_header.spice] $netlist]
        for {set k 1} {$k <= 15} {incr k} { simulate slice$k [slice_deck $header $netlist $k] }
    }
    set dir $::env(SIGNOFF_DIR)
    set slice_logs {}
    for {set k 1} {$k <= 15} {incr k} { lappend slice_logs [read_file [file join $dir slice$k.log]] }
    set result [parse [read_file [file join $dir clock.log]] [read_file [file join $dir front.log]] \
                      [read_file [file join $dir spread.log]] $slice_logs]

    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]
    set parameters [file join $dir parameters.par]
    set transistors [file join $dir transistors.txt]
    write_parameters $result $parameters $corner "the model bench at $corner"
    write_transistors $result $transistors
    foreach {name value} [transistor_figures $result] { puts "$name = $value" }

    if {[catch {exec tclsh [file join $root scripts model_run.tcl] $parameters [file join $dir model] \
                    --transistors $transistors 2>@1} output]} {
        puts stderr $output
        fail "the model run failed"
    }
    set figures 0
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            puts "$name = [number $value $name]"
            incr figures
        } else {
            puts "model run: $line"
        }
    }
    if {$figures == 0} { fail "the model run printed no figures" }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} { main }
