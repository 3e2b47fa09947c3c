# ------------------------------------------------------------------------------
# bandwidth.test  --  measurement steps of the model bench
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench model.tcl]

proc case {name} {
    file join $::root tests cases bandwidth $name
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------
test corner-header {vdd, rfac and cfac come from the header} -body {
    bandwidth::corner [case header_ss.spice] {SIGNOFF_VDD 0.665 SIGNOFF_RFAC 1.2}
} -result {vdd 0.665 rfac 1.2 cfac 1.2}

test corner-disagrees {a header that differs from signoff's variables is refused} -body {
    bandwidth::corner [case header_ss.spice] {SIGNOFF_RFAC 1.0}
} -returnCodes error -result {the header's rfac (1.2) differs from SIGNOFF_RFAC (1.0)}

test corner-missing {a header without rfac is refused} -body {
    bandwidth::corner [case header_no_rfac.spice]
} -returnCodes error -result {the header sets no rfac}

test corner-no-file {a missing header is refused} -body {
    bandwidth::corner [case no_header.spice]
} -returnCodes error -match glob -result {no file *}

test rfac-values {the corner's own factor comes first and is not repeated} -body {
    list [bandwidth::rfac_values 1.0] [bandwidth::rfac_values 1.2] [bandwidth::rfac_values 0.8]
} -result {{1.0 0.8 1.2} {1.2 0.8} {0.8 1.2}}

# ------------------------------------------------------------------------------
# Oscillator segments
# ------------------------------------------------------------------------------
test steps-levels {smooth steps add the jump between levels at each time} -body {
    bandwidth::steps {0 1 1 0} {0 1e-9 2e-9 3e-9} 9p
} -result {0 + 1*0.5*(1 + tanh((time - 1.000000e-09)/9p)) + -1*0.5*(1 + tanh((time - 3.000000e-09)/9p))}

# The default of 1 ps is what relock_fit rewrites. The vctl steps between
# segments must not leak into the step.
test osc-deck-step {the oscillator run steps at the bench's ceiling} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
} -body {
    set segments {{3 0.31 1.4e-10} {3 0.35 1.3e-10} {3 0.39 1.2e-10}}
    lassign [bandwidth::osc_deck $segments 1.0 1.0 2 $bandwidth::osc_step] coarse
    lassign [bandwidth::osc_deck $segments 1.0 1.0 2] fine
    list $bandwidth::osc_step [regexp -all -line {^tran 1p \S+ 0 1\.8p uic$} $coarse] \
        [regexp -all -line {^tran 1p \S+ 0 1p uic$} $fine] [regexp -all -line {^tran } $coarse]
} -cleanup {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    array set ::env $saved
} -result {1.8p 1 1 1}

set windows {{2.0e-9 2.9e-9} {3.1e-9 3.9e-9}}

test frequencies-two-cycles {two periods over the timed edges} -body {
    lmap value [bandwidth::frequencies [read_text [case osc_run.txt]] $windows 4e-9 2] { format %.6g $value }
} -result {5e+09 8e+09}

test frequencies-one-cycle {one period over the same edges is half the frequency} -body {
    lmap value [bandwidth::frequencies [read_text [case osc_run.txt]] $windows 4e-9 1] { format %.6g $value }
} -result {2.5e+09 4e+09}

test frequencies-missing {a failed measure is an error, not a stale value} -body {
    set text [regsub -line {^tb_1 .*$} [read_text [case osc_run.txt]] {}]
    bandwidth::frequencies $text $windows 4e-9 2
} -returnCodes error -result {segment 1: measure tb_1 is missing}

test frequencies-outside {an edge after the segment's end is an error} -body {
    bandwidth::frequencies [read_text [case osc_run.txt]] {{2.0e-9 2.4e-9} {3.1e-9 3.9e-9}} 4e-9 2
} -returnCodes error -match glob -result {segment 0: edges at * lie outside *}

test frequencies-short-run {a run that stopped early is an error} -body {
    bandwidth::frequencies [read_text [case osc_run.txt]] $windows 5e-9 2
} -returnCodes error -match glob -result {the oscillator run ended before*}

test frequencies-garbled {a garbled measure is an error} -body {
    set text [string map {2.500000e-09 2.5e-O9} [read_text [case osc_run.txt]]]
    bandwidth::frequencies $text $windows 4e-9 2
} -returnCodes error -result {garbled measure tb_0 = 2.5e-O9}

# ------------------------------------------------------------------------------
# Band choice and gain
# ------------------------------------------------------------------------------
# Bands 1 and 2 hold 7.25 GHz on either side of vmid (ln 7.25/7.5 = -0.0339,
# ln 7.25/7.0 = 0.0351). Equal slopes favour band 1; a steeper slope above
# vmid moves band 2's lock point nearer and favours it.
set table {8e9 7.5e9 7e9 6.5e9}

test pick-equal-slopes {the band whose lock point is nearer vmid} -body {
    lassign [bandwidth::pick 7.25e9 0.35 $table 0.6 0.6 0.175 0.525] band level
    list $band [format %.4f $level]
} -result {1 0.2935}

test pick-steeper-above {a steeper slope above vmid picks the band above} -body {
    lassign [bandwidth::pick 7.25e9 0.35 $table 0.5 0.7 0.175 0.525] band level
    list $band [format %.4f $level]
} -result {2 0.4001}

test pick-steeper-below {the same slopes the other way pick the band below} -body {
    lassign [bandwidth::pick 7.25e9 0.35 $table 0.7 0.5 0.175 0.525] band level
    list $band [format %.4f $level]
} -result {1 0.3016}

test pick-outside {a target that no band holds inside the window is an error} -body {
    bandwidth::pick 12e9 0.35 $table 0.6 0.6 0.175 0.525
} -returnCodes error -result {no band holds 12.0000 GHz inside the control window}

test lock-point {control voltage and gain from two points} -body {
    lassign [bandwidth::lock_point 7e9 0.33 6.9e9 0.37 7.1e9] level gain
    list [format %.4f $level] [format %.4g $gain]
} -result {0.3500 5e+09}

test lock-point-order {points given high first are refused} -body {
    bandwidth::lock_point 7e9 0.37 7.1e9 0.33 6.9e9
} -returnCodes error -result {the gain points are not in order of vctl}

test lock-point-falling {a gain that is not positive is refused} -body {
    bandwidth::lock_point 7e9 0.33 7.1e9 0.37 6.9e9
} -returnCodes error -match glob -result {the oscillator gain is not positive*}

test log-slopes {slopes below, above and across vmid} -body {
    lmap value [bandwidth::log_slopes 0.04 [expr {6e9 * exp(-0.02)}] 6e9 [expr {6e9 * exp(0.03)}]] {
        format %.4f $value
    }
} -result {0.5000 0.7500 0.6250}

test log-slopes-falling {a frequency that falls with vctl is refused} -body {
    bandwidth::log_slopes 0.04 6.1e9 6e9 6.2e9
} -returnCodes error -result {the oscillator does not speed up with vctl}

# ------------------------------------------------------------------------------
# Pump currents
# ------------------------------------------------------------------------------
# 0.56 x 0.735 V is 205.8 steps of 2 mV, so the sweep runs 206 steps and stops
# half a step beyond: 0.1617 + 206.5 x 0.002 = 0.5747 V.
test pump-deck-span {the pump sweep reaches the window's top at ff} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
} -body {
    set deck [bandwidth::pump_deck {0.8 1.2} 0.8 0.735]
    list [llength [regexp -all -inline -line {^dc vforce 0.161700 0.574700 2e-3$} $deck]] \
        [llength [regexp -all -inline -line {^alterparam rfac = 1.2$} $deck]]
} -cleanup {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    array set ::env $saved
} -result {6 1}

test sweep-read {a two-column sweep} -body {
    lassign [bandwidth::read_sweep [case sweep_up.txt]] levels currents
    list $levels $currents
} -result {{1.70000000e-01 1.72000000e-01 1.74000000e-01} {5.00000000e-05 5.10000000e-05 5.30000000e-05}}

test sweep-garbled {a garbled current is an error} -body {
    bandwidth::read_sweep [case sweep_garbled.txt]
} -returnCodes error -match glob -result {*unreadable line*}

test sweep-nan {a current of nan is an error} -body {
    set path [makeFile " 1.7e-01  5.0e-05\n 1.72e-01  nan\n" sweep_nan.txt]
    bandwidth::read_sweep $path
} -cleanup {
    removeFile sweep_nan.txt
} -returnCodes error -match glob -result {*unreadable line*}

test sweep-falling {a sweep whose vctl does not rise is an error} -body {
    bandwidth::read_sweep [case sweep_falling.txt]
} -returnCodes error -match glob -result {*vctl does not rise*}

test sweep-missing {a missing sweep is an error} -body {
    bandwidth::read_sweep [case sweep_none.txt]
} -returnCodes error -match glob -result {no sweep file*}

test covers-window {a sweep over the asked span passes, a shorter one fails} -body {
    set sweep [bandwidth::read_sweep [case sweep_up.txt]]
    list [llength [bandwidth::covers $sweep 0.170 0.174 2e-3]] \
        [catch {bandwidth::covers $sweep 0.170 0.178 2e-3} message] $message
} -result {2 1 {the sweep spans 0.1700 to 0.1740 V, not 0.1700 to 0.1780 V}}

test interpolate-between {linear between two points} -body {
    format %.6g [bandwidth::interpolate [bandwidth::read_sweep [case sweep_up.txt]] 0.173]
} -result {5.2e-05}

test interpolate-outside {a level outside the sweep is an error} -body {
    bandwidth::interpolate [bandwidth::read_sweep [case sweep_up.txt]] 0.18
} -returnCodes error -result {vctl 0.1800 V lies outside the sweep}

test pump-currents {up and down currents, each less the idle current} -body {
    set sweeps [lmap name {up dn idle} { bandwidth::read_sweep [case sweep_$name.txt] }]
    lmap value [bandwidth::pump_currents {*}$sweeps 0.173] { format %.5g $value }
} -result {5.175e-05 4.975e-05}

test pump-currents-swapped {up and down swapped give no current and an error} -body {
    set sweeps [lmap name {dn up idle} { bandwidth::read_sweep [case sweep_$name.txt] }]
    bandwidth::pump_currents {*}$sweeps 0.173
} -returnCodes error -match glob -result {the pump gives no current*}

# ------------------------------------------------------------------------------
# Loop gain over the box
# ------------------------------------------------------------------------------
set point {band 4 vctl 0.35 kvco 4e9}
set points [dict create]
set currents [dict create]
foreach key {0.80 1.00 1.20} {
    dict set points $key 28 $point
    dict set currents $key 28 {50e-6 40e-6}
}
set filter {r1 9.1e3 c1 15e-12 c2 0.5e-12}

test evaluate-count {five box points and two pump sides a ratio} -body {
    llength [bandwidth::evaluate $points $currents {vdd 0.7 rfac 1.0 cfac 1.0} $filter]
} -result 10

test evaluate-scaling {a box point scales the given R1 by rfac and the given capacitors by cfac} -body {
    set results [bandwidth::evaluate $points $currents {vdd 0.7 rfac 1.0 cfac 1.0} $filter]
    set entry [lsearch -inline -index 0 [lmap item $results {
        list "[dict get $item rfac] [dict get $item cfac] [dict get $item side]" $item
    }] {1.2 0.8 dn}]
    set loop [dict create icp 40e-6 kvco 4e9 ratio 28 period 4e-9 r1 [expr {9.1e3 * 1.2}] \
        c1 [expr {15e-12 * 0.8}] c2 [expr {0.5e-12 * 0.8}]]
    set item [lindex $entry 1]
    list [near [dict get $item bw] [loopgain::bandwidth $loop]] [near [dict get $item pm] [loopgain::margin $loop]]
} -result {1 1}

test evaluate-sides {the up side with more current has more bandwidth} -body {
    set results [bandwidth::evaluate $points $currents {vdd 0.7 rfac 1.0 cfac 1.0} $filter]
    set up [lindex $results 0]
    set dn [lindex $results 1]
    list [dict get $up side] [dict get $dn side] [expr {[dict get $up bw] > [dict get $dn bw]}]
} -result {up dn 1}

test evaluate-missing {a box factor without oscillator points is an error} -body {
    bandwidth::evaluate [dict remove $points 0.80] $currents {vdd 0.7 rfac 1.0 cfac 1.0} $filter
} -returnCodes error -result {no oscillator points at rfac 0.8}

test forced-gain {Kvco set for 7 GHz and scaled to each ratio} -body {
    set forced [bandwidth::forced [dict create 1.00 {14 {vctl 0.3 kvco 1e9} 28 {vctl 0.4 kvco 2e9}}] 5e9]
    list [format %.4g [dict get $forced 1.00 14 kvco]] [format %.4g [dict get $forced 1.00 28 kvco]] \
        [dict get $forced 1.00 28 vctl]
} -result {2.5e+09 5e+09 0.4}

set results [list \
    {ratio 14 rfac 0.8 cfac 0.8 side up bw 12e6 pm 55} \
    {ratio 28 rfac 1.2 cfac 1.2 side dn bw 6e6 pm 61} \
    {ratio 20 rfac 1.0 cfac 1.2 side up bw 9e6 pm 52}]

test extremes-order {least and most bandwidth and least margin} -body {
    lmap entry [bandwidth::extremes $results] { dict get $entry ratio }
} -result {28 14 20}

test extremes-reversed {the same picks from the reversed list} -body {
    lmap entry [bandwidth::extremes [lreverse $results]] { dict get $entry ratio }
} -result {28 14 20}

test extremes-empty {no results is an error} -body {
    bandwidth::extremes {}
} -returnCodes error -result {no loop-gain results}

cleanupTests
