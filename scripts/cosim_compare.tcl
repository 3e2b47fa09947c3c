#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cosim_compare.tcl  --  one short loop run, Icarus against Verilator
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] bench relock.tcl]

namespace eval cosimcompare {
    # control changes and trace values may move by this much between the two
    variable time_tolerance 2e-12
}

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
# Calibration of every ratio from a request in the bias wait, a step to N = 20
# and back with the preset, then the step N = 28 to 14 with the preset held off,
# all in fallback mode
proc cosimcompare::steps {} {
    set first [relockbench::request_time 14e-6]
    set second [relockbench::request_time [expr {$first + 2e-6}]]
    set third [relockbench::request_time [expr {$second + 2e-6}]]
    return [list [list $first 7 3 1] [list $second 3 7 1] [list $third 7 0 0]]
}

proc cosimcompare::run {fit folder controller} {
    set steps [steps]
    # the last dwell is measured up to its end, so the run goes a little past it
    set config [dict merge $fit [dict create folder $folder stop [expr {[relockbench::stop $steps] + 100e-9}] \
        max_step $relockbench::max_step scale {} events [relockbench::events $steps fallback] cycles 0 \
        controller $controller]]
    return [closedloop::run $config]
}

# ------------------------------------------------------------------------------
# Trace
# ------------------------------------------------------------------------------
# {time bits} at every change of one tag's vector, the last line of a time
# standing for it; lines before the first vector of known bits are dropped
proc cosimcompare::vectors {path tag} {
    set changes {}
    set number 0
    foreach line [split [closedloop::read_file $path] \n] {
        incr number
        if {$line eq ""} { continue }
        set fields [split $line " "]
        lassign $fields kind time bits
        if {[llength $fields] != 3 || $kind ni {in out} || ![string is digit -strict $time]
                || ![regexp {^[01xz]+$} $bits]} {
            error "$path line $number is garbled: $line"
        }
        if {$kind ne $tag} { continue }
        if {[llength $changes] == 0 && ![string is digit -strict $bits]} { continue }
        if {[llength $changes] > 0 && [lindex $changes end 0] == $time} {
            set changes [lrange $changes 0 end-1]
        }
        if {[llength $changes] == 0 || [lindex $changes end 1] ne $bits} {
            lappend changes [list $time $bits]
        }
    }
    if {[llength $changes] == 0} { error "$path holds no $tag vector of known bits" }
    return $changes
}

# {time level} changes of each bit of a vector, top bit first, from the
# changes of the whole vector
proc cosimcompare::bits {changes} {
    set width [string length [lindex $changes 0 1]]
    set result {}
    for {set bit 0} {$bit < $width} {incr bit} {
        set list {}
        foreach change $changes {
            set level [string index [lindex $change 1] $bit]
            if {[llength $list] == 0 || [lindex $list end 1] ne $level} {
                lappend list [list [lindex $change 0] $level]
            }
        }
        lappend result $list
    }
    return $result
}

# Two lists of {time value} changes: the count of each, the largest time
# difference and the first pair that differs in value or by more than the
# tolerance, empty where none does
proc cosimcompare::match {first second tolerance} {
    set worst 0.0
    set differs ""
    foreach one $first other $second {
        if {$one eq "" || $other eq ""} {
            if {$differs eq ""} { set differs [list $one $other] }
            break
        }
        set gap [expr {abs([lindex $one 0] - [lindex $other 0])}]
        set worst [expr {max($worst, double($gap))}]
        if {$differs eq "" && ([lindex $one 1] ne [lindex $other 1] || $gap > $tolerance)} {
            set differs [list $one $other]
        }
    }
    return [list [llength $first] [llength $second] $worst $differs]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc cosimcompare::main {arguments} {
    variable time_tolerance
    if {[llength $arguments] != 4 || [lindex $arguments 0] ne "-fit" || [lindex $arguments 2] ne "-out"} {
        error "usage: cosim_compare.tcl -fit FIT -out FOLDER"
    }
    lassign $arguments - path - out
    set fit [relockfit::read_fit $path]
    set out [file normalize $out]
    file mkdir $out
    set vmid [dict get $fit vmid]
    set steps [steps]

    set controller [closedloop::verilate [file join $out controller]]
    set measured [dict create]
    set failures 0
    foreach {name program} [list icarus icarus verilator $controller] {
        set folder [file join $out $name]
        set cpu [run $fit $folder $program]
        puts [format "%-9s ngspice_cpu_s = %.1f" $name $cpu]
        dict set measured $name [relockbench::measure $folder $steps $vmid]
        puts [join [relockbench::table $name [dict get $measured $name] $vmid] \n]
    }

    # Pin trace, bit by bit, in ps. Icarus takes a time of d_cosim down to
    # the ps below, so an input change can sit 1 ps earlier in its trace.
    foreach tag {in out} names [list $closedloop::inputs $closedloop::outputs] {
        set lists [lmap name {icarus verilator} { bits [vectors [file join $out $name ctrl_trace.txt] $tag] }]
        foreach node $names one [lindex $lists 0] other [lindex $lists 1] {
            lassign [match $one $other [expr {$time_tolerance * 1e12}]] count second worst differs
            if {$count != $second || $differs ne ""} {
                incr failures
                puts [format "trace %-9s changes %d and %d  first difference %s" $node $count $second \
                    [join $differs { against }]]
            } else {
                puts [format "trace %-9s changes %d  largest time difference %.0f ps" $node $count $worst]
            }
        }
    }

    # recorded controls in seconds
    set controls [lmap name {icarus verilator} {
        closedloop::events [file join $out $name controls.txt] $closedloop::recorded
    }]
    foreach node $closedloop::recorded {
        lassign [match [dict get [lindex $controls 0] $node] [dict get [lindex $controls 1] $node] \
            $time_tolerance] count other worst differs
        if {$count != $other || $differs ne ""} {
            incr failures
            puts [format "control %-9s changes %d and %d  first difference %s" $node $count $other \
                [join $differs { against }]]
        } else {
            puts [format "control %-9s changes %d  largest time difference %.3f ps" $node $count [expr {$worst * 1e12}]]
        }
    }

    # relock figures within the relock bench's 10 ps tolerance on the error
    foreach one [dict get $measured icarus] other [dict get $measured verilator] {
        foreach key {relock lock} {
            if {abs([dict get $one $key] - [dict get $other $key]) > 4e-9} { incr failures }
        }
        if {abs([dict get $one final] - [dict get $other final]) > 10e-12
                || [dict get $one slips] != [dict get $other slips]} {
            incr failures
        }
    }
    puts "failures = $failures"
    return $failures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {cosimcompare::main $argv} failures]} {
        puts stderr "cosim_compare: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}
