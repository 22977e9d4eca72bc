# Deck parts and the ngspice runner shared by the command benches that simulate single slices
# (selfcal, model). The caller defines fail.

# SUPPLIES, REFERENCES AND BIAS
proc slice_supplies {} {
    return "
* SUPPLIES, REFERENCES AND BIAS
vsup vdd 0 {vdd}
vbench vbench 0 {vdd}
vrp refp 0 {vrefp}
rrp refp vrefp 10
vrn refn 0 {vrefn}
rrn refn vrefn 10
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 humtri_ladder
iib vbench ibias 20u
rib vbench ibias 1meg
cib vbench ibias 1p
xbias ibias vbn vbt vdd 0 tap7 tap9 humtri_bias
"
}

# CLOCKS
# The slice samples at the falling edges near k ns and updates dout after the rising edges near k + 0.5 ns.
proc slice_clocks {} {
    return "
* CLOCKS
vclk clksrc 0 pulse(0 {vdd} 0.48n 40p 40p 0.46n 1n)
rclk clksrc clk 50
vclkb clkbsrc 0 pulse({vdd} 0 0.48n 40p 40p 0.46n 1n)
rclkb clkbsrc clkb 50
cclk clk 0 20f
cclkb clkb 0 20f
"
}

# Sets the trim sources vf4..vf0 to a code; the control block holds the supply in vdd_level.
proc force_code {code} {
    set text ""
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1 ? "\$vdd_level" : "0"}]
        append text "alter vf$bit dc = $level\n"
    }
    return $text
}

# THRESHOLD SEARCH
# Bisection of vx over +-span for the input where dout turns to 1, after a check that the top of
# the span reads 1 and the bottom 0. State lives in shell variables, since each tran opens a new
# plot and vectors made with let stay behind in the old one. Leaves the threshold in volts in the
# shell variable threshold and echoes 'search LABEL top T bottom B threshold_mv X'. A centre names
# a shell variable, set by an earlier search, around which a narrower span is enough.
proc threshold_search {label span_mv iterations {centre ""} {offset_mv 0}} {
    set span [expr {$span_mv / 1000.0}]
    set shift [expr {$offset_mv / 1000.0}]
    if {$centre eq ""} {
        set bounds "set low = [expr {$shift - $span}]\nset high = [expr {$shift + $span}]\n"
    } else {
        set bounds "let bound = \$$centre + $shift - $span\nset low = \"\$&bound\"\n"
        append bounds "let bound = \$$centre + $shift + $span\nset high = \"\$&bound\"\n"
    }
    return "
$bounds
alter vx dc = \$high
tran 20p 4.6n
meas tran decision avg v(dout) from=4.0n to=4.5n
set top = \"\$&decision\"
alter vx dc = \$low
tran 20p 4.6n
meas tran decision avg v(dout) from=4.0n to=4.5n
set bottom = \"\$&decision\"
repeat $iterations
  let middle = (\$low + \$high) / 2
  set middle = \"\$&middle\"
  alter vx dc = \$middle
  tran 20p 4.6n
  meas tran decision avg v(dout) from=4.0n to=4.5n
  if decision gt \$half_vdd
    set high = \"\$middle\"
  else
    set low = \"\$middle\"
  end
end
let threshold = (\$low + \$high) / 2
set threshold = \"\$&threshold\"
let threshold_mv = 1000 * threshold
echo search $label top \$top bottom \$bottom threshold_mv \$&threshold_mv
destroy all
"
}

# RUNS
# Writes the deck into the run folder, runs ngspice there and returns its output. Lines that match
# one of the tolerated patterns are left out of the error scan; the caller counts them itself.
proc run_deck {dir name text {tolerated {}}} {
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $path >$log 2>@1}]
    cd $here
    if {$status} { fail "ngspice stopped with an error; see $log" }
    return [check_log $log $tolerated]
}

# Reads an ngspice log and returns it, or fails on an error line, a time step too small, an aborted
# simulation or a failed measure. Lines that match one of the tolerated patterns are not scanned.
proc check_log {log {tolerated {}}} {
    if {[catch {open $log} channel]} { fail "cannot read $log" }
    set output [read $channel]
    close $channel
    set checked $output
    foreach pattern $tolerated { regsub -all -line $pattern $checked "" checked }
    foreach pattern {{(?i)^\s*error} {Timestep too small} {simulation\(s\) aborted} {(?i)measure.*failed}} {
        if {[regexp -line $pattern $checked line]} { fail "ngspice: $line; see $log" }
    }
    return $output
}

# MISMATCH
# The draws need the kit's mismatch sections in place of the corner's nominal ones.
proc mismatch_header {header} {
    if {[catch {open $header} channel]} { fail "cannot read $header" }
    set text [read $channel]
    close $channel
    set count 0
    set out ""
    foreach line [split $text \n] {
        if {[regexp {^(\.lib\s+\S+/corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)$} $line -> head kind section]} {
            if {![string match *_mismatch $section]} { set section ${section}_mismatch }
            set line $head$section
            incr count
        }
        append out $line\n
    }
    if {$count < 2} { fail "the header names no MOS corner sections to draw mismatch from" }
    return $out
}
