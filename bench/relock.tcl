#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# relock.tcl  --  chained ratio steps on the model, both modes
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] model closed_loop.tcl]
source [file join [file dirname $here] scripts relock_time.tcl]
source [file join [file dirname $here] scripts relock_fit.tcl]

namespace eval relockbench {
    variable period      4e-9
    variable first_ratio 7
    variable modes       {fast fallback}

    # The first request waits for calibration of all eight ratios (about 10.6 us)
    # and the first lock. Every dwell runs past the monitor's 16 windows after
    # lock, so a centring step would show inside the step that caused it.
    variable first_request 14e-6
    variable dwell         2e-6
    variable open_dwell    8e-6
    variable open_ratio    0
    variable max_step      200e-12
}

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
# Requests fall half a cycle after a reference edge, so the next edge samples them.
# Each step is {time from to preset}; the last step runs without the preset.
proc relockbench::plan {} {
    variable period
    variable first_ratio
    variable first_request
    variable dwell
    variable open_ratio
    set tour [closedloop::ratio_tour $first_ratio]
    set steps {}
    set time [request_time $first_request]
    foreach from [lrange $tour 0 end-1] to [lrange $tour 1 end] {
        lappend steps [list $time $from $to 1]
        set time [request_time [expr {$time + $dwell}]]
    }
    lappend steps [list $time [lindex $tour end] $open_ratio 0]
    return $steps
}

# first request time at or after a time, half a cycle after a reference edge (the
# reference rises at 1 ns and every period after)
proc relockbench::request_time {time} {
    variable period
    set cycles [expr {ceil(($time - 1e-9 - $period / 2) / $period - 1e-6)}]
    return [expr {1e-9 + $period / 2 + $cycles * $period}]
}

proc relockbench::stop {steps} {
    variable open_dwell
    return [expr {[lindex $steps end 0] + $open_dwell}]
}

proc relockbench::events {steps mode} {
    variable period
    variable first_ratio
    set events [list {20e-9 rst_n 1} [list 0 ratio $first_ratio] [list 0 fast_mode [expr {$mode eq "fast"}]]]
    foreach step $steps {
        lassign $step time from to preset
        lappend events [list $time ratio $to] [list $time req 1] [list [expr {$time + $period}] req 0]
        if {!$preset} {
            lappend events [list [expr {$time - $period / 4}] preset_on 0]
        }
    }
    return $events
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
proc relockbench::simulate {fit mode folder steps} {
    variable max_step
    set blind [dict get $fit [expr {$mode eq "fast" ? "blind_fast" : "blind_fallback"}]]
    set config [dict merge $fit [dict create folder $folder blind $blind stop [stop $steps] max_step $max_step \
        scale {} events [events $steps $mode]]]
    foreach name {r1 c1 c2} {
        if {![dict exists $config $name]} { error "the model has no $name" }
    }
    return [closedloop::run $config]
}

# ref and fb edges of a run in the measurement's edge file
proc relockbench::edge_file {folder} {
    set path [file join $folder edges.txt]
    set handle [open $path w]
    foreach node {ref fb} {
        set changes [dict get [closedloop::events [file join $folder $node.txt] [list $node]] $node]
        foreach time [closedloop::rising $changes] {
            puts $handle [format "%s %.15e" $node $time]
        }
    }
    close $handle
    return $path
}

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
# One dict a step: its ratios, relock time, lock-flag time, vc1 at release and
# the phase error at the sampling edge
proc relockbench::measure {folder steps vmid} {
    variable period
    variable open_dwell
    set plan {}
    set count [llength $steps]
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $steps $index 0]
        set end [expr {$index + 1 < $count ? [lindex $steps $index+1 0] - $period / 2 : $time + $open_dwell}]
        lappend plan [list $time $end]
    }
    set path [edge_file $folder]
    set results [relock::steps $path $period $plan]
    set edges [relock::read_edges $path]
    set errors [relock::phase_errors [dict get $edges ref] [dict get $edges fb] $period]

    set controls [closedloop::events [file join $folder controls.txt] $closedloop::recorded]
    set lock [closedloop::rising [dict get $controls lock]]
    set released {}
    foreach change [dict get $controls vset] {
        if {[lindex $change 1] eq "0"} { lappend released [lindex $change 0] }
    }
    set samples [closedloop::analog [file join $folder analog.txt]]

    set measured {}
    foreach step $steps result $results window $plan {
        lassign $step time from to preset
        set sampled [dict get $result sampled]
        set end [lindex $window 1]
        set flag [first_after $lock $sampled $end]
        set release [first_after $released $sampled $end]
        if {$flag eq ""} { error "no lock flag after the step from N [ratio_n $from] to N [ratio_n $to]" }
        if {$release eq ""} { error "no release of vset after the step from N [ratio_n $from] to N [ratio_n $to]" }
        set peak 0.0
        foreach entry $errors {
            lassign $entry at error
            if {$at >= $sampled && $at <= $end} {
                set peak [expr {max($peak, abs($error - [dict get $result final]))}]
            }
        }
        lappend measured [dict merge $result [dict create from $from to $to preset $preset peak $peak \
            lock [expr {$flag - $sampled}] vc1 [closedloop::sample $samples 2 $release] \
            vctl [closedloop::sample $samples 1 $end]]]
    }
    return $measured
}

proc relockbench::first_after {times from to} {
    foreach time $times {
        if {$time > $from && $time <= $to} { return $time }
    }
    return ""
}

proc relockbench::ratio_n {ratio} { return [expr {14 + 2 * $ratio}] }

# worst preset step and the step without the preset
proc relockbench::summary {measured} {
    set worst {}
    set lock 0.0
    set vc1 0.0
    foreach step $measured {
        if {![dict get $step preset]} { set open $step; continue }
        if {$worst eq "" || [dict get $step relock] > [dict get $worst relock]} { set worst $step }
        set lock [expr {max($lock, [dict get $step lock])}]
    }
    if {$worst eq "" || ![info exists open]} { error "the run holds no preset step or no open step" }
    return [list $worst $lock $open]
}

# The phase error is counted from the first reference edge of the run, so the
# final value carries whole periods from calibration; the table gives the
# largest error from the final value and the final value within one period.
proc relockbench::table {mode measured vmid} {
    variable period
    set lines {}
    set index 0
    foreach step $measured {
        incr index
        lappend lines [format "%-8s step %2d  N %2d -> %2d  %-9s relock %6.3f us  lock flag %6.3f us\
            vc1 at release %+7.2f mV from vmid  largest error %8.1f ps  final %+8.2f ps" \
            $mode $index [ratio_n [dict get $step from]] [ratio_n [dict get $step to]] \
            [expr {[dict get $step preset] ? "preset" : "no preset"}] \
            [expr {[dict get $step relock] * 1e6}] [expr {[dict get $step lock] * 1e6}] \
            [expr {([dict get $step vc1] - $vmid) * 1e3}] [expr {[dict get $step peak] * 1e12}] \
            [expr {([dict get $step final] - $period * round([dict get $step final] / $period)) * 1e12}]]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc relockbench::main {} {
    variable modes
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} { error "$name is not set: run this bench through signoff" }
    }
    set chosen $modes
    if {[info exists ::env(LASOVA_MODE)] && $::env(LASOVA_MODE) ne ""} {
        if {$::env(LASOVA_MODE) ni $modes} { error "unknown mode $::env(LASOVA_MODE)" }
        set chosen [list $::env(LASOVA_MODE)]
    }
    set fit [relockfit::measure [file join $::env(SIGNOFF_DIR) blocks]]
    set vmid [dict get $fit vmid]
    set cpu [dict get $fit cpu]

    # the model's blocks as measured at this corner
    set figures [relockfit::figures $fit]

    set steps [plan]
    set lines {}
    foreach mode $chosen {
        set folder [file join $::env(SIGNOFF_DIR) $mode]
        set cpu [expr {$cpu + [simulate $fit $mode $folder $steps]}]
        set measured [measure $folder $steps $vmid]
        lappend lines {*}[table $mode $measured $vmid]
        lassign [summary $measured] worst lock open
        set vc1 0.0
        foreach step $measured {
            if {[dict get $step preset]} { set vc1 [expr {max($vc1, abs([dict get $step vc1] - $vmid))}] }
        }
        lappend figures \
            [format "%s_worst_from_n = %d" $mode [ratio_n [dict get $worst from]]] \
            [format "%s_worst_to_n = %d" $mode [ratio_n [dict get $worst to]]] \
            [format "%s_lock_flag_max_us = %.3f" $mode [expr {$lock * 1e6}]] \
            [format "%s_vc1_error_max_mv = %.2f" $mode [expr {$vc1 * 1e3}]] \
            [format "%s_no_preset_us = %.3f" $mode [expr {[dict get $open relock] * 1e6}]] \
            [format "%s_no_preset_lock_us = %.3f" $mode [expr {[dict get $open lock] * 1e6}]] \
            [format "%s_us = %.3f" $mode [expr {[dict get $worst relock] * 1e6}]]
    }
    lappend figures [format "ngspice_cpu_s = %.1f" $cpu]
    puts [join $lines \n]
    puts [join $figures \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {relockbench::main} message]} {
        puts stderr "relock: $message"
        exit 1
    }
}
