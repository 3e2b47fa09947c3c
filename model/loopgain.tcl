#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# loopgain.tcl  --  open-loop bandwidth and phase margin
# ------------------------------------------------------------------------------
# G(s) = Icp Z(s) Kvco exp(-s T/2) / (N s), with Kvco in Hz/V and Z the filter
# R1 in series with C1, both across C2.

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts values.tcl]

namespace eval loopgain {
    variable pi [expr {acos(-1.0)}]
    variable required {icp kvco ratio r1 c1 c2 period}
    variable values_file [file join [file dirname [file dirname [file normalize [info script]]]] \
        spice loop_values.sp]
}

# design values of pump and filter, with the reference period
proc loopgain::nominal {{path ""}} {
    variable values_file
    if {$path eq ""} { set path $values_file }
    set given [values::numbers $path {loop_icp loop_r1 loop_c1 loop_c2}]
    set loop [dict create]
    foreach name {icp r1 c1 c2} {
        dict set loop $name [dict get $given loop_$name]
    }
    dict set loop period 4e-9
    dict set loop fref 250e6
    return $loop
}

# every parameter present, known and positive; C2 may be zero
proc loopgain::check {loop} {
    variable required
    foreach name $required {
        if {![dict exists $loop $name]} { error "loop parameter $name is missing" }
    }
    dict for {name value} $loop {
        if {$name ni $required && $name ne "fref"} { error "unknown loop parameter $name" }
        if {![string is double -strict $value]} { error "loop parameter $name is not a number: $value" }
        if {$value < 0 || ($value == 0 && $name ne "c2")} { error "loop parameter $name must be positive: $value" }
    }
}

# magnitude and phase (rad) of G at omega (rad/s)
proc loopgain::gain {loop omega} {
    variable pi
    check $loop
    dict with loop {}
    set total [expr {$c1 + $c2}]
    set zero  [expr {$r1 * $c1}]
    set pole  [expr {$r1 * $c1 * $c2 / $total}]

    set impedance [expr {sqrt(1.0 + ($omega * $zero) ** 2)
        / ($omega * $total * sqrt(1.0 + ($omega * $pole) ** 2))}]
    set magnitude [expr {$icp * $kvco * $impedance / ($ratio * $omega)}]
    set phase [expr {atan($omega * $zero) - atan($omega * $pole) - $pi
        - $omega * $period / 2.0}]
    return [list $magnitude $phase]
}

# unity-gain frequency (Hz), by bisection on log omega
proc loopgain::bandwidth {loop} {
    variable pi
    set low 1e3
    set high 1e12
    if {[lindex [gain $loop $low] 0] < 1.0 || [lindex [gain $loop $high] 0] > 1.0} {
        error "unity gain lies outside 1e3 to 1e12 rad/s"
    }
    while {$high / $low > 1.0 + 1e-13} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [gain $loop $middle] 0] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high) / (2.0 * $pi)}]
}

# phase margin (deg) at the unity-gain frequency, sampling delay included
proc loopgain::margin {loop} {
    variable pi
    set omega [expr {2.0 * $pi * [bandwidth $loop]}]
    set phase [lindex [gain $loop $omega] 1]
    return [expr {180.0 + $phase * 180.0 / $pi}]
}

# nominal loop at one ratio, Kvco 4 GHz/V scaled with the output frequency
proc loopgain::nominal_loop {ratio {rfac 1.0} {cfac 1.0}} {
    set loop [nominal]
    dict set loop ratio $ratio
    dict set loop kvco [expr {4.0e9 * $ratio * [dict get $loop fref] / 7.0e9}]
    dict set loop r1 [expr {[dict get $loop r1] * $rfac}]
    dict set loop c1 [expr {[dict get $loop c1] * $cfac}]
    dict set loop c2 [expr {[dict get $loop c2] * $cfac}]
    return $loop
}

proc loopgain::main {} {
    foreach ratio {14 28} {
        set loop [nominal_loop $ratio]
        puts [format "bw_n%d_mhz = %.3f" $ratio [expr {[bandwidth $loop] / 1e6}]]
        puts [format "pm_n%d_deg = %.2f" $ratio [margin $loop]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    loopgain::main
}
