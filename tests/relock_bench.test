# ------------------------------------------------------------------------------
# relock_bench.test  --  chained ratio step plan and summary
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench relock.tcl]

# run folders go to the system's temporary folder, never into the project
set scratch {}
proc scratch_folder {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    lappend ::scratch $path
    return $path
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc ns {time} {
    format %.3f [expr {$time * 1e9}]
}

# 1 where a time is not half a cycle after a reference edge
proc off_grid {time} {
    set cycles [expr {($time - 3e-9) / 4e-9}]
    expr {abs($cycles - round($cycles)) > 1e-6}
}

proc step {preset relock lock args} {
    dict create preset $preset relock $relock lock $lock {*}$args
}

# ------------------------------------------------------------------------------
# Request times
# ------------------------------------------------------------------------------
test request-time-known {half a cycle after the next reference edge} -body {
    lmap time {0.0 2.9e-9 3.001e-9 14e-6 14.0031e-6} { ns [relockbench::request_time $time] }
} -result {3.000 3.000 7.000 14003.000 14007.000}

test request-time-on-point {a time already half a cycle after an edge stays} -body {
    lmap time [list 3e-9 7e-9 14.003e-6 [expr {3e-9 + 3500 * 4e-9}]] {
        expr {abs([relockbench::request_time $time] - $time) < 1e-18}
    }
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
test plan-steps {57 chained steps, the last to the open ratio without the preset} -body {
    set steps [relockbench::plan]
    set chained 1
    foreach previous [lrange $steps 0 end-1] next [lrange $steps 1 end] {
        if {[lindex $previous 2] != [lindex $next 1]} { set chained 0 }
    }
    list [llength $steps] [lrange [lindex $steps 0] 1 3] [lrange [lindex $steps end] 1 3] \
        [llength [lsearch -all -index 3 $steps 1]] $chained
} -result {57 {7 6 1} {7 0 0} 56 1}

test plan-times {the first request at 14.003 us, then one every dwell, each half a cycle after an edge} -body {
    set steps [relockbench::plan]
    set gaps [lsort -unique [lmap previous [lrange $steps 0 end-1] next [lrange $steps 1 end] {
        ns [expr {[lindex $next 0] - [lindex $previous 0]}]
    }]]
    set off [lmap step $steps { if {![off_grid [lindex $step 0]]} continue; lindex $step 0 }]
    list [ns [lindex $steps 0 0]] $gaps [llength $off] [ns [relockbench::stop $steps]]
} -result {14003.000 2000.000 0 134003.000}

test plan-pairs {the preset steps cover every ordered pair of ratios once} -body {
    set pairs [lmap step [lrange [relockbench::plan] 0 end-1] { lrange $step 1 2 }]
    list [llength [lsort -unique $pairs]] [llength [lmap pair $pairs {
        if {[lindex $pair 0] != [lindex $pair 1]} continue; set pair }]]
} -result {56 0}

# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------
test events-known {reset, start ratio and mode, a request in the bias wait, then a request a cycle long per step} -body {
    set events [relockbench::events {{2103e-9 7 6 1} {4103e-9 6 0 0}} fast]
    lmap event $events { lassign $event time pin value; list [ns $time] $pin $value }
} -result {{20.000 rst_n 1} {0.000 ratio 7} {0.000 fast_mode 1} {103.000 ratio 7} {103.000 req 1} {107.000 req 0}\
{2103.000 ratio 6} {2103.000 req 1} {2107.000 req 0} {4103.000 ratio 0} {4103.000 req 1} {4107.000 req 0}\
{4102.000 preset_on 0}}

test events-fallback {the fallback mode starts with fast_mode low} -body {
    lsearch -inline -index 1 [relockbench::events {{103e-9 7 6 1}} fallback] fast_mode
} -result {0 fast_mode 0}

test events-stimulus {the whole plan's events make a valid pin file} -body {
    close [file tempfile path]
    lappend scratch $path
    closedloop::stimulus $path [relockbench::events [relockbench::plan] fast]
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    # preset_on is the last column
    set open [lsearch -all -regexp $lines {0s$}]
    list [llength $lines] [llength $open] [lindex $lines end-2 0] [lindex $lines end end]
} -result {119 3 1.260020000000e-04 0s}

# ------------------------------------------------------------------------------
# Band changes of a running loop
# ------------------------------------------------------------------------------
# Band b runs at 7.1 - 0.25 b GHz with 4 GHz/V, so ratio r searches band 14 - 2 r
# and locks 100 mV above vmid (0.650 vdd) two bands slower.
proc steep_model {} {
    set table {}
    for {set band 0} {$band < 16} {incr band} { lappend table [list [expr {7.1e9 - 0.25e9 * $band}] 4e9] }
    dict create vdd 0.665 vmid 0.3325 table $table
}

test band-changes-known {an upper-quarter code of another ratio, centred one band, then written one band faster} -body {
    set changes [relockbench::band_changes [steep_model] [relockbench::stop [relockbench::plan]]]
    list [dict get $changes ratio] [dict get $changes code] [format %.4f [dict get $changes level]] \
        [dict get $changes centred] [dict get $changes written] \
        [lmap name {write request rewrite stop} { ns [dict get $changes $name] }] \
        [llength [lmap name {write request rewrite} { if {![off_grid [dict get $changes $name]]} continue }]]
} -result {2 12 0.4325 11 10 {134003.000 134011.000 138011.000 140511.000} 0}

test band-changes-events {the two writes carry the valid bit, the request a cycle long between them} -body {
    set events [relockbench::change_events [relockbench::band_changes [steep_model] 134003e-9]]
    lmap event [lsort -real -index 0 $events] { lassign $event time pin value; list [ns $time] $pin $value }
} -result {{134003.000 we 1} {134003.000 addr 2} {134003.000 wdata 140} {134007.000 we 0} {134011.000 ratio 2}\
{134011.000 req 1} {134015.000 req 0} {138011.000 we 1} {138011.000 addr 2} {138011.000 wdata 138} {138015.000 we 0}}

test band-changes-cost {the run grows by under 5 % past the last step's dwell} -body {
    set steps [relockbench::plan]
    set stop [relockbench::stop $steps]
    expr {([dict get [relockbench::band_changes [steep_model] $stop] stop] - $stop) / $stop < 0.05}
} -result 1

# ------------------------------------------------------------------------------
# Detector mode and clock
# ------------------------------------------------------------------------------
test time-off-known {time away from the level between start and stop, x and a late first row counting} -body {
    set changes {{0 1} {10e-9 0} {12e-9 1} {20e-9 x} {21e-9 1}}
    list [ns [relockbench::time_off $changes 1 1e-9 30e-9]] [ns [relockbench::time_off $changes 0 1e-9 30e-9]] \
        [ns [relockbench::time_off {{5e-9 1}} 1 1e-9 30e-9]] [ns [relockbench::time_off {} 1 1e-9 30e-9]]
} -result {3.000 27.000 4.000 29.000}

test high-intervals-known {rise to the next change, an x ends an interval, the last closes at stop} -body {
    list [relockbench::high_intervals {{0 0} {1e-9 1} {3e-9 0} {5e-9 1} {6e-9 x} {7e-9 1}} 9e-9] \
        [relockbench::high_intervals {{0 1} {2e-9 0}} 9e-9] [relockbench::high_intervals {{0 0}} 9e-9]
} -result {{{1e-9 3e-9} {5e-9 6e-9} {7e-9 9e-9}} {{0 2e-9}} {}}

test p-levels-known {the p bus from its bits, top bit first, one entry per change} -body {
    set controls [dict create p2 {{0 x} {1e-9 1}} p1 {{0 x} {1e-9 1} {5e-9 0}} p0 {{0 x} {1e-9 1} {5e-9 1}}]
    relockbench::p_levels $controls
} -result {{0 x} {1e-9 7} {5e-9 5}}

test falls-known {only falls from high inside the window count} -body {
    set changes {{0 0} {1e-9 1} {2e-9 0} {3e-9 1} {4e-9 x} {5e-9 0} {6e-9 1} {7e-9 0}}
    list [relockbench::falls $changes 0 10e-9] [relockbench::falls $changes 2e-9 6.5e-9] \
        [relockbench::falls $changes 7e-9 10e-9]
} -result {3 1 0}

test step-at-known {0 before the first request, 57 through the open step, then 58 and 59} -body {
    set steps [relockbench::plan]
    set changes [relockbench::band_changes [steep_model] [relockbench::stop $steps]]
    lmap time {1e-6 14.004e-6 16.002e-6 16.0031e-6 134.005e-6 134.011e-6 138.010e-6 138.011e-6 140e-6} {
        relockbench::step_at $steps $changes $time
    }
} -result {0 1 1 2 57 58 58 59 59}

# ------------------------------------------------------------------------------
# Edge file
# ------------------------------------------------------------------------------
test edge-file-known {rising ref and fb edges, ref first} -body {
    set folder [scratch_folder]
    write_text [file join $folder ref.txt] "\n**** Results Data ****\n\nTime or Step\nref\n\n\n\
        0.0e+00 0s\n1.0017e-09 1s\n3.0017e-09 0s\n5.0017e-09 1s\n"
    write_text [file join $folder fb.txt] "\n**** Results Data ****\n\nTime or Step\nfb\n\n\n\
        0.0e+00 1s\n1.2e-09 0s\n5.02e-09 1s\n"
    set handle [open [relockbench::edge_file $folder]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    lmap line $lines { lassign $line node time; list $node [format %.4f [expr {$time * 1e9}]] }
} -result {{ref 1.0017} {ref 5.0017} {fb 5.0200}}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------
test summary-worst {the preset step with the longest relock, in either order} -body {
    set short [step 1 1.2e-6 0.9e-6 to 1]
    set long [step 1 2.5e-6 0.4e-6 to 2]
    set open [step 0 5.0e-6 4.0e-6 to 0]
    set result {}
    foreach measured [list [list $short $long $open] [list $open $long $short]] {
        lassign [relockbench::summary $measured] worst lock last
        lappend result [list [dict get $worst to] [ns $lock] [dict get $last to]]
    }
    return $result
} -result {{2 900.000 0} {2 900.000 0}}

test summary-lock-flag {the lock flag is the largest over preset steps, not the open step's} -body {
    set measured [list [step 1 1e-6 0.3e-6] [step 0 1e-6 6e-6] [step 1 2e-6 0.7e-6] [step 1 1.5e-6 0.5e-6]]
    ns [lindex [relockbench::summary $measured] 1]
} -result {700.000}

test summary-missing {a run without an open step or without a preset step fails} -body {
    list [catch {relockbench::summary [list [step 1 1e-6 1e-6] [step 1 2e-6 1e-6]]} message] $message \
        [catch {relockbench::summary [list [step 0 1e-6 1e-6]]}] [catch {relockbench::summary {}}]
} -result {1 {the run holds no preset step or no open step} 1 1}

test first-after {the first time after the start and at or before the end} -body {
    set times {1e-6 2e-6 3e-6 4e-6}
    list [relockbench::first_after $times 2e-6 4e-6] [relockbench::first_after $times 2.5e-6 3e-6] \
        [relockbench::first_after $times 4e-6 9e-6] [relockbench::first_after $times 0.0 0.5e-6] \
        [relockbench::first_after {} 0.0 1.0]
} -result {3e-6 3e-6 {} {} {}}

test ratio-n {division ratio of a ratio code} -body {
    lmap ratio {0 3 7} { relockbench::ratio_n $ratio }
} -result {14 20 28}

# ------------------------------------------------------------------------------
# Cycles slipped
# ------------------------------------------------------------------------------
test slipped-known {whole periods from the sampling edge to the settled error, fb behind positive} -body {
    list [relockbench::slipped -3e-12 [expr {3 * 4e-9 + 2e-12}] 4e-9] \
        [relockbench::slipped 5e-12 [expr {-7 * 4e-9 - 4e-12}] 4e-9] \
        [relockbench::slipped 12e-9 [expr {12e-9 + 6 * 4e-9}] 4e-9] \
        [relockbench::slipped 12e-9 [expr {12e-9 + 6 * 4e-9}] 2e-9]
} -result {3 -7 6 12}

test slipped-none {a step that settles within a quarter period of its start slips nothing} -body {
    list [relockbench::slipped 1e-12 0.9e-9 4e-9] [relockbench::slipped 0.9e-9 1e-12 4e-9] \
        [relockbench::slipped 40e-9 [expr {40e-9 - 0.95e-9}] 4e-9]
} -result {0 0 0}

test slipped-half-period {a move near half a period fails} -body {
    list [catch {relockbench::slipped 0.0 [expr {2.5 * 4e-9}] 4e-9} message] $message \
        [catch {relockbench::slipped [expr {-1.4 * 4e-9}] 0.0 4e-9}]
} -result {1 {the error moved by 2.500 periods, not near a whole number} 1}

test slipped-garbled {a missing or garbled value, or a period that is not positive, fails} -body {
    list [catch {relockbench::slipped "" 1e-9 4e-9}] [catch {relockbench::slipped 0 nan 4e-9}] \
        [catch {relockbench::slipped 0 1e-9 0}] [catch {relockbench::slipped 0 1e-9 -4e-9}] \
        [catch {relockbench::slipped 0 1e-9 ps}]
} -result {1 1 1 1 1}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
test table-line {step number, ratios, times, vc1, largest error, final error nearest zero and cycles slipped} -body {
    set vmid 0.3325
    set measured [list \
        [step 1 1.234e-6 0.567e-6 from 7 to 0 vc1 [expr {$vmid + 12.34e-3}] peak 25.5e-12 \
            final [expr {12e-9 + 12.5e-12}] slips 0] \
        [step 0 4.5e-6 3.25e-6 from 0 to 3 vc1 [expr {$vmid - 5.6e-3}] peak 130e-12 final 11.9e-9 slips -5]]
    set lines [relockbench::table fast $measured $vmid]
    set result [list [llength $lines]]
    foreach line $lines {
        lappend result [lindex $line 0] [string match "* no preset *" $line] \
            [lmap word [split $line] { if {![string is double -strict $word]} continue; set word }]
    }
    return $result
} -result {2 fast 0 {1 28 14 1.234 0.567 +12.34 25.5 +12.50 +0} fast 1 {2 14 20 4.500 3.250 -5.60 130.0 -100.00 -5}}

file delete -force {*}$scratch

cleanupTests
