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

    # A request for the first ratio falls in the bias wait, so calibration ends
    # at the ratio that req sampled. After the steps, a code two bands slow is
    # centred by the monitor about 1.4 us after its request, and a bus write then
    # moves the present code one band faster; each leaves over 2 us to relock.
    variable bias_request  100e-9
    variable centre_dwell  4e-6
    variable write_dwell   2.5e-6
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

# Band changes of a running loop after the steps, from the model's own band table:
# a code whose lock point lies in the upper outer quarter is written for a ratio
# other than the present one and requested, and once the monitor has stepped it
# one band faster, that ratio's entry is written one band faster again.
proc relockbench::band_changes {model start} {
    variable period
    variable open_ratio
    variable centre_dwell
    variable write_dwell
    lassign [lindex [closedloop::outer_codes $model $open_ratio] 1] ratio code level
    set centred [expr {$code - 1}]
    set written [expr {$code - 2}]
    if {$written < 0} { error "the outer code $code of N [ratio_n $ratio] leaves no faster band to write" }
    set request [expr {$start + 2 * $period}]
    set rewrite [request_time [expr {$request + $centre_dwell}]]
    return [dict create ratio $ratio code $code level $level vdd [dict get $model vdd] centred $centred \
        written $written \
        write $start request $request rewrite $rewrite stop [expr {$rewrite + $write_dwell}]]
}

proc relockbench::change_events {changes} {
    variable period
    dict with changes {}
    set events {}
    foreach {time data} [list $write [expr {0x80 | $code}] $rewrite [expr {0x80 | $written}]] {
        lappend events [list $time we 1] [list $time addr $ratio] [list $time wdata $data] \
            [list [expr {$time + $period}] we 0]
    }
    lappend events [list $request ratio $ratio] [list $request req 1] [list [expr {$request + $period}] req 0]
    return $events
}

proc relockbench::events {steps mode} {
    variable period
    variable first_ratio
    variable bias_request
    set events [list {20e-9 rst_n 1} [list 0 ratio $first_ratio] [list 0 fast_mode [expr {$mode eq "fast"}]]]
    set time [request_time $bias_request]
    lappend events [list $time ratio $first_ratio] [list $time req 1] [list [expr {$time + $period}] req 0]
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
proc relockbench::simulate {fit mode folder steps changes controller} {
    variable max_step
    set events [concat [events $steps $mode] [change_events $changes]]
    set config [dict merge $fit [dict create folder $folder stop [dict get $changes stop] max_step $max_step \
        scale {} events $events cycles 1 controller $controller]]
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
            vctl [closedloop::sample $samples 1 $end] \
            slips [slipped [dict get $result first] [dict get $result final] $period]]]
    }
    return $measured
}

# Whole cycles that fb lost to ref from the sampling edge to the settled error,
# negative where fb gained. A move that ends near half a period cannot be told
# from a slip, so it fails.
proc relockbench::slipped {first final period} {
    foreach {name value} [list first $first final $final period $period] {
        if {![relock::is_number $value]} { error "$name \"$value\" is not a number" }
    }
    if {$period <= 0} { error "period $period is not positive" }
    set cycles [expr {($final - $first) / $period}]
    set whole [expr {round($cycles)}]
    if {abs($cycles - $whole) > 0.25} {
        error [format "the error moved by %.3f periods, not near a whole number" $cycles]
    }
    return [expr {int($whole)}]
}

# ------------------------------------------------------------------------------
# Detector mode and clock
# ------------------------------------------------------------------------------
# time from start to stop in which a node is not at its level, x counting as wrong
proc relockbench::time_off {changes level start stop} {
    set wrong 0.0
    set count [llength $changes]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $changes $index] from value
        set to [expr {$index + 1 < $count ? [lindex $changes $index+1 0] : $stop}]
        set from [expr {max($from, $start)}]
        set to [expr {min($to, $stop)}]
        if {$value ne $level && $to > $from} { set wrong [expr {$wrong + $to - $from}] }
    }
    if {$count == 0 || [lindex $changes 0 0] > $start} {
        set first [expr {$count ? min([lindex $changes 0 0], $stop) : $stop}]
        set wrong [expr {$wrong + max(0.0, $first - $start)}]
    }
    return $wrong
}

# {rise fall} intervals in which a node is high, the last closed at stop
proc relockbench::high_intervals {changes stop} {
    set intervals {}
    set rise ""
    foreach change $changes {
        lassign $change time level
        if {$level eq "1" && $rise eq ""} {
            set rise $time
        } elseif {$level ne "1" && $rise ne ""} {
            lappend intervals [list $rise $time]
            set rise ""
        }
    }
    if {$rise ne "" && $rise < $stop} { lappend intervals [list $rise $stop] }
    return $intervals
}

# {time p} at every change of the p bus
proc relockbench::p_levels {controls} {
    set times [lsort -real -unique [concat {*}[lmap name {p2 p1 p0} {
        lmap change [dict get $controls $name] { lindex $change 0 }
    }]]]
    set levels {}
    foreach time $times {
        set value [closedloop::bus $controls {p2 p1 p0} $time]
        if {[llength $levels] == 0 || [lindex $levels end 1] ne $value} { lappend levels [list $time $value] }
    }
    return $levels
}

# falls of a node from high within (from, to]
proc relockbench::falls {changes from to} {
    set count 0
    set previous ""
    foreach change $changes {
        lassign $change time level
        if {$previous eq "1" && $level ne "1" && $time > $from && $time <= $to} { incr count }
        set previous $level
    }
    return $count
}

# step in force at a time: 0 before the first request, then 1 to 57 for the ratio
# steps, 58 for the centring and 59 for the write
proc relockbench::step_at {steps changes time} {
    set index 0
    foreach start [concat [lmap step $steps { lindex $step 0 }] [dict get $changes request] \
            [dict get $changes rewrite]] {
        if {$start > $time} { break }
        incr index
    }
    return $index
}

# pc_en against the mode, clk_en and the clock, and the bands around the changes
proc relockbench::check {folder mode steps changes} {
    set controls [closedloop::events [file join $folder controls.txt] $closedloop::recorded]
    set ref [closedloop::rising [dict get [closedloop::events [file join $folder ref.txt] ref] ref]]
    if {[llength $ref] == 0} { error "no reference edge in $folder" }
    set stop [dict get $changes stop]
    set wrong [time_off [dict get $controls pc_en] [expr {$mode eq "fast" ? 1 : 0}] [lindex $ref 0] $stop]

    set enabled [high_intervals [dict get $controls clk_en] $stop]
    set clock [relock::clock_periods [file join $folder cycles.raw] $enabled [p_levels $controls]]

    set bands {}
    foreach time [list [expr {[dict get $changes rewrite] - 4e-9}] $stop] {
        lappend bands [closedloop::bus $controls {band3 band2 band1 band0} $time]
    }
    if {[lindex $bands 0] != [dict get $changes centred]} {
        error "$mode: band [lindex $bands 0] before the write at N [ratio_n [dict get $changes ratio]],\
            not the centred band [dict get $changes centred]"
    }
    set falls {}
    foreach {from to} [list [dict get $changes request] [dict get $changes rewrite] \
            [dict get $changes rewrite] $stop] {
        lappend falls [falls [dict get $controls clk_en] $from $to]
    }
    return [dict merge $clock [dict create wrong $wrong bands $bands falls $falls \
        step [step_at $steps $changes [dict get $clock end]]]]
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
            vc1 at release %+7.2f mV from vmid  largest error %8.1f ps  final %+8.2f ps  slipped %+3d" \
            $mode $index [ratio_n [dict get $step from]] [ratio_n [dict get $step to]] \
            [expr {[dict get $step preset] ? "preset" : "no preset"}] \
            [expr {[dict get $step relock] * 1e6}] [expr {[dict get $step lock] * 1e6}] \
            [expr {([dict get $step vc1] - $vmid) * 1e3}] [expr {[dict get $step peak] * 1e12}] \
            [expr {([dict get $step final] - $period * round([dict get $step final] / $period)) * 1e12}] \
            [dict get $step slips]]
    }
    return $lines
}

# the centring and the write, with the bands seen before the write and at the end
proc relockbench::change_line {mode changes checked} {
    lassign [dict get $checked bands] centred last
    lassign [dict get $checked falls] centring writing
    format "%-8s step 58  N %2d code %2d at %.3f vdd  band %2d before the write  clk_en fell %d times\
        step 59  code %2d written  band %2d at the end  clk_en fell %d times" \
        $mode [ratio_n [dict get $changes ratio]] [dict get $changes code] \
        [expr {[dict get $changes level] / [dict get $changes vdd]}] $centred $centring \
        [dict get $changes written] $last $writing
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
    lassign [runs $fit $chosen $::env(SIGNOFF_DIR)] lines figures
    puts [join $lines \n]
    puts [join $figures \n]
}

# both closed-loop runs on a fitted model, and the figures of the fit and the runs
proc relockbench::runs {fit chosen base} {
    set vmid [dict get $fit vmid]
    set cpu [dict get $fit cpu]

    # the model's blocks as measured at this corner
    set figures [relockfit::figures $fit]

    set steps [plan]
    set changes [band_changes $fit [stop $steps]]
    set lines {}
    set wrong 0.0
    set least ""
    set controller [closedloop::verilate [file join $base controller]]
    foreach mode $chosen {
        set folder [file join $base $mode]
        set cpu [expr {$cpu + [simulate $fit $mode $folder $steps $changes $controller]}]
        set measured [measure $folder $steps $vmid]
        lappend lines {*}[table $mode $measured $vmid]
        set checked [check $folder $mode $steps $changes]
        lappend lines [change_line $mode $changes $checked]
        set wrong [expr {$wrong + [dict get $checked wrong]}]
        if {$least eq "" || [dict get $checked least] < $least} { set least [dict get $checked least] }
        lappend figures \
            [format "%s_pc_en_wrong_ns = %.3f" $mode [expr {[dict get $checked wrong] * 1e9}]] \
            [format "%s_clk_period_min_pct = %.3f" $mode [dict get $checked least]] \
            [format "%s_clk_period_min_us = %.4f" $mode [expr {[dict get $checked end] * 1e6}]] \
            [format "%s_clk_period_min_step = %d" $mode [dict get $checked step]] \
            [format "%s_clk_en_intervals = %d" $mode [dict get $checked intervals]] \
            [format "%s_clk_periods = %d" $mode [dict get $checked periods]]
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
            [format "%s_no_preset_slips = %d" $mode [dict get $open slips]] \
            [format "%s_us = %.3f" $mode [expr {[dict get $worst relock] * 1e6}]]
    }
    lappend figures [format "pc_en_wrong_ns = %.3f" [expr {$wrong * 1e9}]] \
        [format "clk_period_min_pct = %.3f" $least] \
        [format "ngspice_cpu_s = %.1f" $cpu]
    return [list $lines $figures]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {relockbench::main} message]} {
        puts stderr "relock: $message"
        exit 1
    }
}
