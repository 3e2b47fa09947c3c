# ------------------------------------------------------------------------------
# pulses.test  --  gated clock pulses and enable latency
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts pulses.tcl]

set vdd 0.7
set ramp 4e-12

# Piecewise-linear clock from low, or from high when the first edge falls. Each
# edge is a {time direction} pair whose ramp is centred on time, so that it
# crosses half of vdd exactly there. Extra corners {time value} are merged in.
proc wave {edges stop {corners {}}} {
    set level [expr {[lindex $edges 0 1] == 1 ? 0.0 : $::vdd}]
    set points [list [list 0.0 $level]]
    foreach edge $edges {
        lassign $edge time direction
        set next [expr {$direction == 1 ? $::vdd : 0.0}]
        lappend points [list [expr {$time - $::ramp / 2}] $level] [list [expr {$time + $::ramp / 2}] $next]
        set level $next
    }
    lappend points [list $stop $level] {*}$corners
    set times {}
    set values {}
    foreach point [lsort -real -index 0 $points] {
        lappend times [lindex $point 0]
        lappend values [lindex $point 1]
    }
    return [list $times $values]
}

# values of a wave at the times of another, by linear interpolation
proc resample {wave times} {
    lassign $wave from values
    set result {}
    set k 0
    foreach time $times {
        while {$k < [llength $from] - 2 && [lindex $from $k+1] < $time} { incr k }
        set t0 [lindex $from $k]
        set t1 [lindex $from $k+1]
        set v0 [lindex $values $k]
        set v1 [lindex $values $k+1]
        lappend result [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v1}]
    }
    return $result
}

proc ps {value} { format %.3f [expr {$value * 1e12}] }

# ------------------------------------------------------------------------------
# Crossings and widths
# ------------------------------------------------------------------------------
test crossings-known {a triangle crosses at known times in both directions} -body {
    lmap crossing [pulses::crossings {0 10e-12 20e-12} {0 0.7 0} 0.35] {
        list [ps [lindex $crossing 0]] [lindex $crossing 1]
    }
} -result {{5.000 1} {15.000 -1}}

test crossings-time-order {a time that does not increase fails} -body {
    pulses::crossings {0 10e-12 10e-12} {0 0.7 0} 0.35
} -returnCodes error -match glob -result {time * does not follow *}

test crossings-garbled {a garbled value fails} -body {
    pulses::crossings {0 10e-12 20e-12} {0 abc 0} 0.35
} -returnCodes error -match glob -result {*}

test widths-known {high 40 ps and low 60 ps at a 100 ps period} -body {
    lassign [wave {{100e-12 1} {140e-12 -1} {200e-12 1} {240e-12 -1} {300e-12 1}} 400e-12] times values
    set result [pulses::widths $times $values $vdd 0]
    list [lmap pulse [dict get $result high] { ps [lindex $pulse 1] }] \
        [lmap pulse [dict get $result low] { ps [lindex $pulse 1] }] [llength [dict get $result runts]]
} -result {{40.000 40.000} {60.000 60.000} 0}

test widths-from {pulses before the start time are not measured} -body {
    lassign [wave {{100e-12 1} {110e-12 -1} {200e-12 1} {250e-12 -1} {300e-12 1}} 400e-12] times values
    set result [pulses::widths $times $values $vdd 150e-12]
    lmap pulse [dict get $result high] { ps [lindex $pulse 1] }
} -result {50.000}

# the shorter pulse first, then last
test widths-short-first {a 30 ps high pulse ahead of a 50 ps one is found} -body {
    lassign [wave {{100e-12 1} {130e-12 -1} {200e-12 1} {250e-12 -1}} 400e-12] times values
    set result [pulses::widths $times $values $vdd 0]
    ps [tcl::mathfunc::min {*}[lmap pulse [dict get $result high] { lindex $pulse 1 }]]
} -result {30.000}

test widths-short-last {a 30 ps high pulse after a 50 ps one is found} -body {
    lassign [wave {{100e-12 1} {150e-12 -1} {200e-12 1} {230e-12 -1}} 400e-12] times values
    set result [pulses::widths $times $values $vdd 0]
    ps [tcl::mathfunc::min {*}[lmap pulse [dict get $result high] { lindex $pulse 1 }]]
} -result {30.000}

test widths-runt-low {a bump to 0.4 vdd that never reaches half is a runt} -body {
    lassign [wave {{100e-12 1} {150e-12 -1} {300e-12 1} {350e-12 -1}} 400e-12 \
        {{200e-12 0.0} {210e-12 0.28} {220e-12 0.0}}] times values
    set result [pulses::widths $times $values $vdd 0]
    list [lmap time [dict get $result runts] { ps $time }] [llength [dict get $result high]]
} -result {205.000 2}

test widths-runt-high {a dip to 0.6 vdd inside a high pulse is a runt} -body {
    lassign [wave {{100e-12 1} {250e-12 -1}} 400e-12 {{150e-12 0.7} {160e-12 0.42} {170e-12 0.7}}] times values
    set result [pulses::widths $times $values $vdd 0]
    list [llength [dict get $result runts]] [lmap pulse [dict get $result high] { ps [lindex $pulse 1] }]
} -result {1 150.000}

test widths-glitch {a glitch through half of vdd is a short pulse, not a runt} -body {
    lassign [wave {{100e-12 1} {150e-12 -1} {200e-12 1} {206e-12 -1} {300e-12 1} {350e-12 -1}} 400e-12] times values
    set result [pulses::widths $times $values $vdd 0]
    list [ps [tcl::mathfunc::min {*}[lmap pulse [dict get $result high] { lindex $pulse 1 }]]] \
        [llength [dict get $result runts]]
} -result {6.000 0}

test widths-supply {a garbled supply fails} -body {
    pulses::widths {0 1e-12} {0 0.7} x 0
} -returnCodes error -result {supply "x" is not a positive number}

# ------------------------------------------------------------------------------
# Edge shape
# ------------------------------------------------------------------------------
test shape-known {10 ps rise, 5 ps fall, 40 % duty at a 100 ps period} -body {
    set times {}
    set values {}
    for {set k 0} {$k < 5} {incr k} {
        set base [expr {$k * 100e-12}]
        lappend times [expr {$base + 0.0}] [expr {$base + 10e-12}] [expr {$base + 42.5e-12}] [expr {$base + 47.5e-12}]
        lappend values 0.0 0.7 0.7 0.0
    }
    set shape [pulses::shape $times $values $vdd 0]
    list [ps [dict get $shape rise]] [ps [dict get $shape fall]] [format %.4f [dict get $shape duty]] \
        [ps [dict get $shape period]] [dict get $shape top] [dict get $shape bottom]
} -result {6.000 3.000 0.4000 100.000 0.7 0.0}

# ------------------------------------------------------------------------------
# Grid and gaps
# ------------------------------------------------------------------------------
test gap-wrap {the gap across the period's end counts} -body {
    ps [pulses::largest_gap {10e-12 40e-12 90e-12} 100e-12]
} -result {50.000}

test gap-orders {unsorted phases give the same gap either way round} -body {
    list [ps [pulses::largest_gap {30e-12 95e-12 60e-12 65e-12} 100e-12]] \
        [ps [pulses::largest_gap {65e-12 60e-12 95e-12 30e-12} 100e-12]]
} -result {35.000 35.000}

test grid-known {edges 0.1 ps either side of 50 ps plus whole periods} -body {
    ps [pulses::grid {50.1e-12 149.9e-12 250.1e-12 349.9e-12} 100e-12]
} -result {50.000}

test grid-off {an oscillator at the wrong period fails} -body {
    pulses::grid {50e-12 160e-12 270e-12 380e-12} 100e-12
} -returnCodes error -match glob -result {the oscillator edge at * off the 100.000 ps grid}

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------
# Oscillator at 100 ps, falling at 50 ps plus whole periods. Four enable cycles,
# each 130 ps high, rising at phases 60, 95, 30 and 65 ps and falling at 90, 25,
# 60 and 95 ps. Each enable rise gives a burst of two 50 ps pulses starting 180,
# 230, 170 and 250 ps later, so the clock stops 200, 250, 190 and 270 ps after
# the enable falls. short names a burst whose first high pulse is 30 ps instead.
set period 100e-12
proc scenario {short {rises {1010e-12 1545e-12 2080e-12 2615e-12}} {latencies {180e-12 230e-12 170e-12 250e-12}}} {
    set stop 3200e-12
    set input {}
    for {set k 0} {$k < 32} {incr k} {
        lappend input [list [expr {$k * 100e-12 + 2e-12}] 1] [list [expr {$k * 100e-12 + 50e-12}] -1]
    }
    set enable {}
    set clock {}
    set index 0
    foreach rise $rises latency $latencies {
        incr index
        lappend enable [list $rise 1] [list [expr {$rise + 130e-12}] -1]
        set start [expr {$rise + $latency}]
        set first [expr {$index == $short ? 30e-12 : 50e-12}]
        lappend clock [list $start 1] [list [expr {$start + $first}] -1] \
            [list [expr {$start + 100e-12}] 1] [list [expr {$start + 150e-12}] -1]
    }
    set waves [list [wave $clock $stop] [wave $enable $stop] [wave $input $stop]]
    set times [lsort -real -unique [concat {*}[lmap wave $waves { lindex $wave 0 }]]]
    return [list $times {*}[lmap wave $waves { resample $wave $times }]]
}

proc sweep {short args} {
    lassign [scenario $short {*}$args] times clock enable input
    pulses::sweep $times $clock $enable $input $::vdd $::period
}

test sweep-latency {latencies in periods from the enable's edges} -body {
    set result [sweep 0]
    lmap name {on_min on_max off_min off_max bursts rises} { format %.3f [dict get $result $name] }
} -result {1.700 2.500 1.900 2.700 4.000 4.000}

test sweep-step {largest phase gap of the rises and of the falls} -body {
    ps [dict get [sweep 0] step]
} -result {35.000}

test sweep-short-first {a 30 ps pulse in the first burst is the shortest} -body {
    set result [sweep 1]
    list [ps [dict get $result high_min]] [ps [dict get $result low_min]] [dict get $result shortest_kind] \
        [ps [dict get $result shortest_at]] [ps [dict get $result shortest_phase]]
} -result {30.000 50.000 high 1190.000 90.000}

test sweep-short-last {a 30 ps pulse in the last burst is the shortest} -body {
    set result [sweep 4]
    list [ps [dict get $result high_min]] [dict get $result shortest_kind] [ps [dict get $result shortest_phase]]
} -result {30.000 high 95.000}

test sweep-missing-burst {an enable rise that starts no clock fails} -body {
    lassign [scenario 0] times clock enable input
    set clock [lmap time $times value $clock { expr {$time > 1700e-12 && $time < 2000e-12 ? 0.0 : $value} }]
    pulses::sweep $times $clock $enable $input $vdd $period
} -returnCodes error -result {3 clock bursts for 4 enable rises}

test sweep-alternate {enable edges that do not alternate fail} -body {
    lassign [scenario 0] times clock enable input
    pulses::sweep $times $clock [lmap value $enable { expr {0.7 - $value} }] $input $vdd $period
} -returnCodes error -match glob -result {enable edges do not alternate*}

test sweep-few-edges {fewer than four enable edges fail} -body {
    lassign [scenario 0] times clock enable input
    set enable [lmap time $times value $enable { expr {$time > 1500e-12 ? 0.0 : $value} }]
    pulses::sweep $times $clock $enable $input $vdd $period
} -returnCodes error -result {2 enable edges, four or more needed}

test sweep-stopped {an oscillator that stops before an enable edge fails} -body {
    lassign [scenario 0] times clock enable input
    set input [lmap time $times value $input { expr {$time > 2300e-12 ? 0.7 : $value} }]
    pulses::sweep $times $clock $enable $input $vdd $period
} -returnCodes error -match glob -result {no oscillator edge in the period before*}

test sweep-period {the wrong period fails on the oscillator's grid} -body {
    lassign [scenario 0] times clock enable input
    pulses::sweep $times $clock $enable $input $vdd 200e-12
} -returnCodes error -match glob -result {the oscillator edge at * off the 200.000 ps grid}

cleanupTests
