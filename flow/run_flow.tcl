#!/usr/bin/env tclsh
set started [clock seconds]
set here [file dirname [file normalize [info script]]]
source [file join $here report.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

proc step {name log args} {
    puts "$name, log in $log"
    if {[catch {exec {*}$args >& $log} message]} {
        fail "$name stopped ([lindex [split $message \n] end]); see $log"
    }
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SETTINGS
set run [file normalize [setting SIGNOFF_DIR]]
set flow_home [setting FLOW_HOME]
set python [setting PYTHON_EXE]
set pdk [setting PDK_ROOT]
set cores 2
if {[info exists ::env(NUM_CORES)]} { set cores $::env(NUM_CORES) }
if {![string is integer -strict $cores] || $cores < 1} { fail "NUM_CORES is not a count of cores: '$cores'" }

set platform $flow_home/platforms/ihp-sg13g2
set work $run/orfs
set results $work/results/ihp-sg13g2/humtri_cal/base
set logs $work/logs/ihp-sg13g2/humtri_cal/base
set timing $run/timing
set drc $run/drc
set sdc $here/humtri_cal/constraint.sdc
set corners {
    slow {liberty sg13g2_stdcell_slow_1p08V_125C.lib capacitance 1.12}
    fast {liberty sg13g2_stdcell_fast_1p32V_m40C.lib capacitance 0.88}
}

file mkdir $run
foreach folder [list $work $timing $drc] { file delete -force $folder }
file mkdir $timing
cd $run

# ORFS
step "ORFS from synthesis to the routed GDS" $run/orfs.log \
    make -f $flow_home/Makefile DESIGN_CONFIG=$here/humtri_cal/config.mk WORK_HOME=$work NUM_CORES=$cores
foreach file {6_final.odb 6_final.gds} {
    if {![file isfile $results/$file]} { fail "ORFS wrote no $file; see $run/orfs.log" }
}

# PARASITICS
set ::env(HUMTRI_ODB) $results/6_final.odb
set ::env(HUMTRI_CUTS) [cut_resistances [read_report $platform/lef/sg13g2_tech.lef "the technology LEF"]]
set ::env(HUMTRI_RCX) $platform/rcx_patterns.rules
set ::env(HUMTRI_SPEF) $timing/nominal.spef
set ::env(HUMTRI_SDC) $sdc
step "OpenRCX extraction of the final layout" $timing/extract.log \
    openroad -exit -no_init -threads $cores $here/extract.tcl
set nominal [read_report $timing/nominal.spef "the extracted SPEF"]
if {[string first *D_NET $nominal] < 0} { fail "the extraction found no routed net; see $timing/extract.log" }

# TIMING
set setup {}
set hold {}
set paths {}
foreach {corner values} $corners {
    set spef $timing/$corner.spef
    write_file $spef [scale_capacitance $nominal [dict get $values capacitance]]
    set ::env(HUMTRI_SPEF) $spef
    set ::env(HUMTRI_LIBERTY) $platform/lib/[dict get $values liberty]
    set ::env(HUMTRI_CORNER) $corner
    step "OpenSTA at $corner" $timing/$corner.log openroad -exit -no_init -threads $cores $here/timing.tcl
    if {[catch {
        set text [read_report $timing/$corner.log "the $corner timing report"]
        if {[set missing [unannotated_drivers $text]]} { error "$missing drivers have no parasitics" }
        dict set setup $corner [worst_slack $text max]
        dict set hold $corner [worst_slack $text min]
        dict set paths $corner max [worst_path $text max]
        dict set paths $corner min [worst_path $text min]
    } message]} {
        fail "$corner timing: $message; see $timing/$corner.log"
    }
}

# KLAYOUT DRC
# The kit's main deck and its extra rules (maximal), without density, which is judged on the chip.
# The flow draws each pin on IHP's pin purpose over drawn metal, and the Pin rules check that; its
# GDS has no shape on datatype 16 to copy. run_drc.py exits with 1 on markers too, so its reports
# decide. KLayout runs on one thread: with two it crashed (signal 11) after the extra rules had
# finished, under signoff, and left no merged report.
puts "KLayout DRC of the final GDS, log in $run/drc.log"
catch {
    exec $python $pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=$results/6_final.gds \
        --topcell=humtri_cal --run_dir=$drc --no_density --mp=1 --density_thr=1 >& $run/drc.log
}
if {[catch {
    drc_completed [read_report [lindex [glob -nocomplain $drc/*_main.log] 0] "the main deck's log"] main
    drc_completed [read_report [lindex [glob -nocomplain $drc/*_sg13g2_maximal.log] 0] "the extra rules' log"] maximal
    set markers [drc_markers [read_report [lindex [glob -nocomplain $drc/*_full.lyrdb] 0] "the DRC report"] \
        {Act.a Cnt.c M1.b TM2.a Pin.e LU.a LBE.f}]
} message]} {
    fail "KLayout DRC: $message; see $run/drc.log"
}

# ROUTING
if {[catch {
    set route_log [read_report $logs/5_2_route.log "the route log"]
    set router [route_violations $route_log]
    set antennas [antenna_violations $route_log]
} message]} {
    fail "routing: $message"
}

# FIGURES
set klayout 0
dict for {rule count} $markers { incr klayout $count }
set violations [expr {$router + $klayout + $antennas}]
lassign [worst_corner $setup] setup_corner setup_slack
lassign [worst_corner $hold] hold_corner hold_slack

foreach {corner -} $corners {
    puts "$corner setup slack [dict get $setup $corner] ns, worst path [dict get $paths $corner max]"
    puts "$corner hold slack [dict get $hold $corner] ns, worst path [dict get $paths $corner min]"
}
puts "router violations $router"
puts "KLayout DRC markers $klayout[expr {$klayout ? " ([join [dict keys $markers] {, }])" : ""}]"
puts "antenna violations $antennas"
puts "run time [expr {[clock seconds] - $started}] s"
puts "violations = $violations"
puts "setup_slack_ns = $setup_slack"
puts "hold_slack_ns = $hold_slack"
