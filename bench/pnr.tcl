#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# pnr.tcl  --  controller place and route with sign-off timing
# ------------------------------------------------------------------------------
namespace eval pnr {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable design  lasova_ctrl
    variable corners {slow fast}
    variable cores   1
}

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
proc pnr::read_text {path} {
    if {![file isfile $path]} { error "no report $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# nanoseconds in one time unit of an OpenSTA report, from report_units
proc pnr::time_scale {text} {
    set units [regexp -all -inline -line {^\s*time\s+1(fs|ps|ns|us)\s*$} $text]
    if {[llength $units] != 2} { error "the timing report gives no single time unit" }
    return [dict get {fs 1e-6 ps 1e-3 ns 1.0 us 1e3} [lindex $units 1]]
}

# worst setup (max) or hold (min) slack of one corner's report, in ns
proc pnr::worst_slack {text side} {
    set found [regexp -all -inline -line "^worst slack $side (\\S+)\\s*\$" $text]
    if {[llength $found] != 2} { error "the timing report has no single worst $side slack" }
    set value [lindex $found 1]
    if {![string is double -strict $value] || ![regexp {^-?[0-9.]+(e[-+]?[0-9]+)?$} $value]} {
        error "worst $side slack '$value' is not a number"
    }

    # OpenSTA gives a huge slack where no path is constrained
    if {abs($value) >= 1e20} { error "worst $side slack '$value': no path is constrained" }
    return [expr {$value * [time_scale $text]}]
}

# A register without a clock or an endpoint without a constraint has no slack,
# so the worst slack would read high. Any such warning voids the report.
proc pnr::unchecked {text} {
    return [regexp -all -inline -line {^Warning: There (?:is|are) \d+ .*$} $text]
}

proc pnr::worst {values} {
    if {[llength $values] == 0} { error "no slack to compare" }
    return [tcl::mathfunc::min {*}$values]
}

# setup and hold slack both at or above zero
proc pnr::timing_closed {setup hold} {
    foreach value [list $setup $hold] {
        if {![string is double -strict $value]} { error "slack '$value' is not a number" }
    }
    return [expr {$setup >= 0 && $hold >= 0}]
}

# violations left after the detailed router's last iteration
proc pnr::route_violations {text} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $text]
    if {[llength $counts] == 0} { error "the routing log has no violation count" }
    return [lindex $counts end]
}

proc pnr::gate_failures {text} {
    set found [regexp -all -inline -line {^failures = (\d+)\s*$} $text]
    if {[llength $found] != 2} { error "the gate-level run printed no single failure count" }
    return [lindex $found 1]
}

# folder of the model that the gate-level run fitted at ss
proc pnr::fit_source {text} {
    set found [regexp -all -inline -line {^model fitted at ss in (\S+)\s*$} $text]
    if {[llength $found] != 2} { error "the gate-level run names no single fit" }
    return [lindex $found 1]
}

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
proc pnr::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set tail [lrange [split [string trim [read_text $log]] \n] end-5 end]
        error "[file tail [lindex $args 0]] failed ($log):\n[join $tail \n]"
    }
}

# A calling make hands its command-line variables down (CORNER=tt among them),
# which would override the flow's own, so the flow's make starts without them.
proc pnr::flow_make {flow_home work args} {
    variable root
    variable cores
    return [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=[file join $work flow] NUM_CORES=$cores {*}$args]
}

# the Liberty files of one flow corner, as the flow's own make reads them
proc pnr::liberty {flow_home work corner} {
    set name [string toupper $corner]_LIB_FILES
    set output [exec {*}[flow_make $flow_home $work -s print-$name] 2>@1]
    if {![regexp -line "^$name: (.+)\$" $output -> files] || [llength $files] == 0} {
        error "the flow names no Liberty for corner $corner"
    }
    return $files
}

# One corner in its own OpenSTA session, read as sign-off reads it. The
# parasitics are the flow's final extraction with the platform's rcx rules.
# set_load in the SDC is timed only once the parasitics are read again. The
# 5 % derate is applied again after the SDC, so the figure does not depend
# on the SDC's own.
proc pnr::timing {flow_home work results corner} {
    variable root
    set lines {}
    foreach file [liberty $flow_home $work $corner] { lappend lines [list read_liberty $file] }
    lappend lines \
        [list read_db [file join $results 6_final.odb]] \
        [list read_spef [file join $results 6_final.spef]] \
        {set ::clock_tree_built 1} \
        [list source [file join $root flow constraint.sdc]] \
        [list read_spef [file join $results 6_final.spef]] \
        {set_timing_derate -early 0.95} \
        {set_timing_derate -late 1.05} \
        report_units \
        {check_setup -verbose} \
        {report_worst_slack -max -digits 4} \
        {report_worst_slack -min -digits 4} \
        {report_checks -path_delay max -group_path_count 3 -digits 4} \
        {report_checks -path_delay min -group_path_count 3 -digits 4}
    set script [file join $work sta_$corner.tcl]
    set handle [open $script w]
    puts $handle [join $lines \n]
    close $handle

    set report [file join $work sta_$corner.rpt]
    run $report openroad -no_init -no_splash -threads 1 -exit $script
    set text [read_text $report]
    set warnings [unchecked $text]
    if {[llength $warnings] > 0} { error "$corner corner: [join $warnings {, }]" }
    return [list [worst_slack $text max] [worst_slack $text min]]
}

# The netlist that signoff gives this bench holds no cells, so the gate-level
# run gets none of signoff's variables but its folder, and takes the filter
# from the netlist that its fit read.
proc pnr::gate_command {folder netlist} {
    variable root
    set cleared {}
    foreach name [lsort [array names ::env SIGNOFF_*]] { lappend cleared -u $name }
    return [list env {*}$cleared SIGNOFF_DIR=$folder tclsh [file join $root bench logic.tcl] -netlist $netlist]
}

proc pnr::gate_run {work netlist} {
    set folder [file join $work gatesim]
    file mkdir $folder
    set log [file join $work gatesim.log]
    set status [catch {exec {*}[gate_command $folder $netlist] >& $log} message]
    set text [expr {[file exists $log] ? [read_text $log] : ""}]
    if {[catch {gate_failures $text} count]} {
        error "gate-level logic bench: $count ($log)"
    }
    if {$status && $count == 0} { error "gate-level logic bench stopped: $message ($log)" }
    if {[catch {fit_source $text} source]} { error "gate-level logic bench: $source ($log)" }
    puts "gate-level model fitted at ss in $source"
    return $count
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc pnr::main {} {
    variable root
    variable design
    variable corners
    foreach tool {make openroad yosys klayout} {
        if {[auto_execok $tool] eq ""} { error "$tool is not installed" }
    }
    set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    if {![file isfile [file join $flow_home Makefile]]} { error "no OpenROAD flow at $flow_home" }

    set work [file join $root build pnr]
    if {[info exists ::env(SIGNOFF_DIR)]} { set work $::env(SIGNOFF_DIR) }
    set work [file normalize $work]
    file delete -force [file join $work flow]
    file mkdir $work
    set results [file join $work flow results asap7 $design base]
    set logs [file join $work flow logs asap7 $design base]

    run [file join $work flow.log] {*}[flow_make $flow_home $work finish]

    set setup {}
    set hold {}
    foreach corner $corners {
        lassign [timing $flow_home $work $results $corner] corner_setup corner_hold
        puts [format "setup_slack_%s_ns = %.4f" $corner $corner_setup]
        puts [format "hold_slack_%s_ns = %.4f" $corner $corner_hold]
        lappend setup $corner_setup
        lappend hold $corner_hold
    }
    set setup [worst $setup]
    set hold [worst $hold]
    puts [format "setup_slack_ns = %.4f" $setup]
    puts [format "hold_slack_ns = %.4f" $hold]
    puts [format "drc_errors = %d" [route_violations [read_text [file join $logs 5_2_route.log]]]]
    puts "netlist: [file join $results 6_final.v]"

    # A netlist with negative slack is not signed off whatever its gate-level
    # run gives, so that run and its fit at ss are skipped, and gate_failures,
    # left unprinted, fails its row.
    if {![timing_closed $setup $hold]} {
        puts stderr [format "pnr: no gate-level run, since the worst slack is %.4f ns setup and %.4f ns hold" \
            $setup $hold]
        return
    }
    puts [format "gate_failures = %d" [gate_run $work [file join $results 6_final.v]]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {pnr::main} message]} {
        puts stderr "pnr: $message"
        exit 1
    }
}
