# ------------------------------------------------------------------------------
# loop.test  --  measurements of the loop bench
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop.tcl]
set saved_vdd [array get ::env SIGNOFF_VDD]
set ::env(SIGNOFF_VDD) 0.7

# ------------------------------------------------------------------------------
# Period and power
# ------------------------------------------------------------------------------
test period-pairs {a period-two pattern averages out} -body {
    set edges {}
    set t 0.0
    for {set k 0} {$k < 11} {incr k} {
        lappend edges $t
        set t [expr {$t + ($k % 2 ? 143.2e-12 : 142.8e-12)}]
    }
    format %.2f [expr {[loop::period $edges 0] * 1e12}]
} -result {143.00}

test period-known {edges every 142.857 ps give 7 GHz} -body {
    set edges {}
    for {set k 0} {$k < 20} {incr k} { lappend edges [expr {1e-9 + $k / 7e9}] }
    format %.4f [expr {1e-9 / [loop::period $edges 0]}]
} -result {7.0000}

test period-window {edges outside the window are left out} -body {
    set edges {0 0.5e-9 1e-9 1.25e-9 1.5e-9 1.75e-9 2e-9}
    format %.3f [expr {[loop::period $edges 0.9e-9 2.1e-9] * 1e9}]
} -result {0.250}

test period-short {fewer than three edges fail} -body {
    loop::period {1e-9 2e-9} 0
} -returnCodes error -match glob -result {only 2 edges*}

test power-known {100 uA into the supply pin at 0.7 V is 70 uW} -body {
    set power [loop::supply_power {0 1e-9 2e-9 3e-9} {100e-6 100e-6 100e-6 100e-6} 0.5e-9 2.5e-9]
    format %.3f [expr {$power * 1e6}]
} -result {70.000}

test power-sign {current out of the supply pin gives negative power} -body {
    set power [loop::supply_power {0 1e-9 2e-9} {-1e-3 -1e-3 -1e-3} 0 2e-9]
    expr {$power < 0}
} -result 1

test power-figure {a positive power is printed in mW} -body {
    loop::power_figure 3.45e-3
} -result {3.450}

test power-figure-negative {a negative power fails} -body {
    loop::power_figure -3.45e-3
} -returnCodes error -match glob -result {*not positive}

test power-figure-zero {a zero or garbled power fails} -body {
    list [catch {loop::power_figure 0}] [catch {loop::power_figure nan}] [catch {loop::power_figure {}}]
} -result {1 1 1}

test power-interval {only the interval counts} -body {
    # 0 before 1 ns, 2 mA after: the mean from 1 to 2 ns is 2 mA, 1.4 mW
    set power [loop::supply_power {0 1e-9 1e-9 2e-9 3e-9} {0 0 2e-3 2e-3 2e-3} 1e-9 2e-9]
    format %.3f [expr {$power * 1e3}]
} -result {1.400}

test power-empty {an empty interval fails} -body {
    loop::supply_power {0 1e-9} {1 1} 1e-9 1e-9
} -returnCodes error -match glob -result {empty interval*}

test sample-known {a ramp is interpolated} -body {
    loop::sample {0 1 2} {0 10 30} 1.5
} -result {20.0}

test sample-outside {a time after the run fails} -body {
    loop::sample {0 1 2} {0 10 30} 3
} -returnCodes error -match glob -result {no sample*}

# ------------------------------------------------------------------------------
# Phase errors after the pump is enabled
# ------------------------------------------------------------------------------
test errors-after-enable {edges before enable are not counted, and fb edges are counted} -body {
    set times {}
    set ref {}
    set fb {}
    # ref edges at 1, 5, 9, 13 ns; fb 20 ps later; sampled every 2 ps
    set pi [expr {acos(-1)}]
    for {set k 0} {$k <= 7500} {incr k} {
        set t [expr {$k * 2e-12}]
        lappend times $t
        lappend ref [expr {0.35 * (1 + tanh(8 * sin(2 * $pi * ($t - 1e-9) / 4e-9)))}]
        lappend fb [expr {0.35 * (1 + tanh(8 * sin(2 * $pi * ($t - 1.02e-9) / 4e-9)))}]
    }
    lassign [loop::phase_errors $times $ref $fb 3e-9 2] errors counted edges
    list [lmap e $errors { format %.0f [expr {$e * 1e12}] }] $counted [lmap e $edges { format %.2f [expr {$e * 1e9}] }]
} -result {{20 20} 2 {5.00 9.00}}

test errors-too-few {a run with too few reference edges fails} -body {
    loop::phase_errors {0 1e-9 2e-9} {0 0.7 0.7} {0 0 0.7} 0 5
} -returnCodes error -match glob -result {*5 expected}

# ------------------------------------------------------------------------------
# Preset search on a synthetic oscillator
# ------------------------------------------------------------------------------
# 7 GHz at band 4 and 0.35 V, 9 % a band, 4 GHz/V near 7 GHz
proc synthetic {vctl band} {
    expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))}
}

proc with_synthetic {script} {
    rename loop::sweep saved_sweep
    proc loop::sweep {band levels} {
        incr ::calls
        lmap level $levels { synthetic $level $band }
    }
    set ::calls 0
    set status [catch {uplevel 1 $script} result]
    rename loop::sweep {}
    rename saved_sweep loop::sweep
    if {$status} { error $result }
    return $result
}

test band-from-slow {the search finds band 4 from band 7} -body {
    with_synthetic { lindex [loop::find_band 7] 0 }
} -result 4

test band-from-fast {the search finds band 4 from band 0} -body {
    with_synthetic { lindex [loop::find_band 0] 0 }
} -result 4

test band-nearest {between two bands the nearer one is taken} -body {
    # target 7 GHz lies 3 % above band 4 when it is slowed to 6.8 GHz
    proc synthetic {vctl band} { expr {6.8e9 * pow(1.09, 4 - $band)} }
    with_synthetic { lindex [loop::find_band 9] 0 }
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -result 4

test vctl-converges {the control voltage is found within 0.1 mV} -body {
    proc synthetic {vctl band} { expr {7.2e9 + 4.6e9 * ($vctl - 0.35) + 2e9 * ($vctl - 0.35) ** 2} }
    # root of 2 x^2 + 4.6 x + 0.2 = 0: x = (-4.6 + sqrt(19.56)) / 4 = -0.04432 V, vctl 0.30568 V
    set levels {0.175 0.35 0.525}
    set result [with_synthetic { loop::find_vctl 4 $levels [lmap v $levels { synthetic $v 4 }] }]
    list [format %.4f [lindex $result 0]] [format %.2f [expr {[lindex $result 1] * 1e-9}]]
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -result {0.3057 4.42}

test vctl-falling {an oscillator that slows with vctl fails} -body {
    proc synthetic {vctl band} { expr {7.2e9 - 4e9 * ($vctl - 0.35)} }
    set levels {0.175 0.35 0.525}
    with_synthetic { loop::find_vctl 4 $levels [lmap v $levels { synthetic $v 4 }] }
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -returnCodes error -match glob -result {*does not rise*}

test crossing-known {the crossing of a line is exact} -body {
    format %.4f [loop::crossing {0.2 0.3 0.4} {6e9 7e9 8e9} 7.5e9]
} -result {0.3500}

test crossing-outside {a target beyond the levels is extrapolated from the nearest pair} -body {
    list [format %.4f [loop::crossing {0.2 0.3 0.4} {6e9 7e9 8e9} 8.5e9]] \
        [format %.4f [loop::crossing {0.2 0.3 0.4} {6e9 7e9 8e9} 5.5e9]]
} -result {0.4500 0.1500}

# ------------------------------------------------------------------------------
# Deck and stand-ins
# ------------------------------------------------------------------------------
test bits-known {ratio and band codes are written MSB first} -body {
    list [loop::bits 7 3] [loop::bits 6 4]
} -result {{1 1 1} {0 1 1 0}}

test model-unknown {an unknown stand-in is refused} -body {
    set ::env(LASOVA_MODEL) nothing
    loop::model_blocks
} -cleanup {
    unset ::env(LASOVA_MODEL)
} -returnCodes error -result {no behavioural stand-in for nothing}

test top-settling {the settling top level replaces oscillator and dividers} -body {
    set text [join [loop::top_level settling] \n]
    list [regexp -line {^xvco } $text] [regexp -line {^xdivn } $text] [regexp -line {^\+.*divn$} $text] \
        [regexp -line {^Nfbosc } $text] [regexp -line {^xpfd } $text]
} -result {0 0 0 1 1}

unset ::env(SIGNOFF_VDD)
array set ::env $saved_vdd

cleanupTests
