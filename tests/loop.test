# ------------------------------------------------------------------------------
# loop.test  --  measurements of the loop bench
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench loop.tcl]

# environment for the deck tests, restored at the end
set saved_env {}
foreach name {SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST LASOVA_MODEL} {
    if {[info exists ::env($name)]} {
        lappend saved_env $name $::env($name)
    }
}
proc restore_env {} {
    foreach name {SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST LASOVA_MODEL} {
        unset -nocomplain ::env($name)
    }
    array set ::env $::saved_env
}
set ::env(SIGNOFF_VDD) 0.7
set ::env(SIGNOFF_HEADER) header.spice
set ::env(SIGNOFF_NETLIST) cells.spice
unset -nocomplain ::env(LASOVA_MODEL)

# ------------------------------------------------------------------------------
# Periods and power
# ------------------------------------------------------------------------------
test mean-period-pairs {a period-two pattern averages out} -body {
    set edges {}
    set t 0.0
    for {set k 0} {$k < 11} {incr k} {
        lappend edges $t
        set t [expr {$t + ($k % 2 ? 143.2e-12 : 142.8e-12)}]
    }
    format %.2f [expr {[loop::mean_period $edges 0 8] * 1e12}]
} -result {143.00}

test mean-period-known {edges every 142.857 ps give 7 GHz} -body {
    set edges {}
    for {set k 0} {$k < 20} {incr k} { lappend edges [expr {1e-9 + $k / 7e9}] }
    format %.4f [expr {1e-9 / [loop::mean_period $edges 0 8]}]
} -result {7.0000}

test mean-period-start {edges before the start are left out, and only count periods are used} -body {
    set edges {0 0.5e-9 1e-9 1.25e-9 1.5e-9 1.75e-9 2e-9 2.5e-9}
    format %.3f [expr {[loop::mean_period $edges 0.9e-9 4] * 1e9}]
} -result {0.250}

test mean-period-odd {an odd count is refused} -body {
    loop::mean_period {0 1 2 3 4} 0 3
} -returnCodes error -match glob -result {*even number*}

test mean-period-short {too few edges fail} -body {
    loop::mean_period {1e-9 2e-9 3e-9} 0 4
} -returnCodes error -match glob -result {only 3 edges*}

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
# Simulator output
# ------------------------------------------------------------------------------
test fault-found {a step failure or an error line is reported} -body {
    list [loop::fault {{Circuit: x} {doAnalyses: TRAN:  Timestep too small; trouble with node "refi"}}] \
        [loop::fault {{Error: no such vector v(fb)}}] [loop::fault {{run simulation(s) aborted}}]
} -result {{doAnalyses: TRAN:  Timestep too small; trouble with node "refi"} {Error: no such vector v(fb)} {run simulation(s) aborted}}

test fault-none {normal output passes} -body {
    loop::fault {{Note: No compatibility mode selected!} {1 : condition met: stop  when time > 2e-09}
        {run simulation interrupted} {No. of Data Rows : 11014}}
} -result {}

test ended-short {a waveform that stops before its end fails} -body {
    loop::ended check {0 1e-9 2e-9} 3e-9
} -returnCodes error -match glob -result {check: the waveform ends at 2.000 ns, before 3.000 ns}

test ended-full {a waveform that reaches its end passes} -body {
    loop::ended check {0 1e-9 3.0000001e-9} 3e-9
} -result {}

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
# Reference phase of the check run
# ------------------------------------------------------------------------------
test edges-last-nearest {the last edge before a time and the edge nearest it} -body {
    list [loop::last_edge {1 2 3 4} 3.5] [loop::last_edge {1 2} 0.5] [loop::nearest_edge {1 2 3 4} 2.6] \
        [loop::nearest_edge {1 2 3 4} 2.4]
} -result {3 {} 3 2}

test plan-reference-next {the pre-edge leads the next fb edge by the step, less the driver} -body {
    # fb at 5.0831 ns, now 5.5 ns: ref at 9.0631 ns, its gate opens at 8.0631 ns; 9.0451 ns
    # at the source through an 18 ps driver
    list [format %.4f [expr {[loop::plan_reference 5.0831e-9 5.5e-9 4e-9 20e-12 0] * 1e9}]] \
        [format %.4f [expr {[loop::plan_reference 5.0831e-9 5.5e-9 4e-9 20e-12 18e-12] * 1e9}]]
} -result {9.0631 9.0451}

test plan-reference-pairing {the pairing edge lags the next fb edge by the pairing lag, less the driver} -body {
    # fb at 5.0831 ns: ref at 9.3831 ns, 9.3651 ns at the source through an 18 ps driver
    list [format %.4f [expr {[loop::plan_reference 5.0831e-9 5.5e-9 4e-9 -0.3e-9 0] * 1e9}]] \
        [format %.4f [expr {[loop::plan_reference 5.0831e-9 5.5e-9 4e-9 -0.3e-9 18e-12] * 1e9}]]
} -result {9.3831 9.3651}

test plan-reference-late {a pre-edge whose gate would open before now moves on a cycle} -body {
    # fb at 0.8325 ns, now 4 ns: 4.8125 ns would need the gate at 3.8125 ns
    format %.4f [expr {[loop::plan_reference 0.8325e-9 4e-9 4e-9 20e-12 0] * 1e9}]
} -result {8.8125}

# The reference source of the deck evaluated in Tcl, at a time, for a phase and a gate
proc reference_level {time delay on} {
    set text [string map [list {{vdd}} 0.7 pi 3.141592653589793 v(ref_delay) ($delay) v(ref_on) ($on) \
        20p 20e-12 time ($time) \\ ""] [loop::reference_source]]
    return [expr $text]
}

# rising crossings of vdd/2 of the reference from one time to another, from samples 1 ps apart
proc reference_rises {from to delay on} {
    set rises {}
    set previous [reference_level $from $delay $on]
    for {set k 1} {$from + $k * 1e-12 <= $to} {incr k} {
        set time [expr {$from + $k * 1e-12}]
        set level [reference_level $time $delay $on]
        if {$previous < 0.35 && $level >= 0.35} {
            set crossing [expr {$time - 1e-12 * ($level - 0.35) / ($level - $previous)}]
            lappend rises [format %.3f [expr {$crossing * 1e9}]]
        }
        set previous $level
    }
    return $rises
}

test reference-gate {the gate opens a sixteenth of a cycle before the planned edge} -body {
    format %.4f [expr {[loop::reference_gate 10.028e-9] * 1e9}]
} -result {9.7780}

test reference-move-runt {a phase moved at 6.0 ns to an edge at 10.028 ns rises once, at the edge, with the gate} -body {
    # The new phase also rises at 6.028 ns, 28 ps after the move (the runt of failure 8.16).
    # Open at the move, the gate lets that edge through; held to the planned edge, it does not.
    list [reference_rises 6.0e-9 10.2e-9 10.028e-9 0] \
        [reference_rises 6.0e-9 10.2e-9 10.028e-9 [loop::reference_gate 10.028e-9]]
} -result {{6.028 10.028} 10.028}

test reference-move-near {a phase moved to an edge 2.68 ns ahead rises once, at the edge, either way} -body {
    list [reference_rises 11.0e-9 14.0e-9 13.68e-9 0] \
        [reference_rises 11.0e-9 14.0e-9 13.68e-9 [loop::reference_gate 13.68e-9]]
} -result {13.680 13.680}

# osc edges from 5 ns at 142.9 ps, or at a period that grows by drift each period
proc check_edges {drift} {
    set osc {}
    set t 5.0e-9
    for {set k 0} {$k < 40} {incr k} {
        lappend osc $t
        set t [expr {$t + 142.9e-12 + $drift * $k}]
    }
    return $osc
}

test feedback-period {the fb period ahead is the ratio times the last eight oscillator periods} -body {
    list [format %.4f [expr {[loop::feedback_period [check_edges 0]] * 1e9}]] \
        [catch {loop::feedback_period {1 2 3 4 5 6 7 8}}]
} -result {4.0012 1}

# fb edges of the power-up state, the ratio load and one cycle on; a pre-edge at 9.0643 ns,
# 20 ps ahead of fb, from a source edge 12 ps earlier
test plan-step-known {the step edge is one fb period after the answer, less the step and the driver} -body {
    set edge [loop::plan_step {0.8325e-9 5.0831e-9 9.0843e-9} [check_edges 0] 9.0643e-9 9.0523e-9 1.5e-9 \
        20e-12 20e-12 1e-12 1e-12]
    # 9.0843 + 28 x 0.1429 - 0.020 - 0.012 ns
    format %.4f [expr {$edge * 1e9}]
} -result {13.0535}

test plan-step-sync {a pre-edge is taken when its lead is within 1 ps of the step} -body {
    list [expr {[loop::plan_step {5.0831e-9 9.0843e-9} [check_edges 0] 9.0635e-9 9.0515e-9 1.5e-9 20e-12 20e-12 \
            1e-12 1e-12] ne ""}] \
        [loop::plan_step {5.0831e-9 9.0843e-9} [check_edges 0] 9.0628e-9 9.0508e-9 1.5e-9 20e-12 20e-12 1e-12 1e-12] \
        [loop::plan_step {5.0831e-9 9.0843e-9} [check_edges 0] 9.0751e-9 9.0631e-9 1.5e-9 20e-12 20e-12 1e-12 1e-12]
} -result {1 {} {}}

test plan-step-pairing {the step edge follows a pairing edge that lags its fb edge by 300 ps within 1 ps} -body {
    # the pairing edge at 9.3843 ns (300 ps after fb) gives the known step edge; a lead of 20 ps does not
    list [format %.4f [expr {[loop::plan_step {5.0831e-9 9.0843e-9} [check_edges 0] 9.3843e-9 9.3723e-9 1.5e-9 \
            -0.3e-9 20e-12 1e-12 1e-12] * 1e9}]] \
        [loop::plan_step {5.0831e-9 9.0843e-9} [check_edges 0] 9.0643e-9 9.0523e-9 1.5e-9 -0.3e-9 20e-12 1e-12 1e-12]
} -result {13.0535 {}}

test plan-step-power-up {an fb edge before the ratio is loaded is not taken} -body {
    loop::plan_step {0.8325e-9 5.0831e-9} [check_edges 0] 0.8125e-9 0.8005e-9 1.5e-9 20e-12 20e-12 1e-12 1e-12
} -result {}

test plan-step-drifting {an oscillator whose period still grows by 10 fs a period is not taken} -body {
    loop::plan_step {0.8325e-9 5.0831e-9 9.0843e-9} [check_edges 10e-15] 9.0643e-9 9.0523e-9 1.5e-9 \
        20e-12 20e-12 1e-12 1e-12
} -result {}

# ------------------------------------------------------------------------------
# Preset search on a synthetic oscillator
# ------------------------------------------------------------------------------
# 7 GHz at band 4 and 0.35 V, 9 % a band, 4 GHz/V near 7 GHz
proc synthetic {vctl band} {
    expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))}
}

# loop::level replaced by the synthetic oscillator; ::visits holds band, vctl and count
proc with_synthetic {script} {
    rename loop::level saved_level
    proc loop::level {band vctl count {earliest 0}} {
        lappend ::visits [list $band $vctl $count]
        synthetic $vctl $band
    }
    set ::visits {}
    set status [catch {uplevel 1 $script} result]
    rename loop::level {}
    rename saved_level loop::level
    if {$status} { error $result }
    return $result
}

# bands in the order measured, and whether any step went to a faster band
proc band_walk {} {
    set bands [lmap visit $::visits { lindex $visit 0 }]
    set faster 0
    foreach a [lrange $bands 0 end-1] b [lrange $bands 1 end] {
        if {$b < $a} { set faster 1 }
    }
    list $bands $faster
}

test band-from-zero {the search finds band 4 from band 0 and only steps to slower bands} -body {
    with_synthetic {
        set band [lindex [loop::find_band] 0]
        list $band {*}[band_walk]
    }
} -result {4 {0 1 3 4} 0}

test band-zero {a band 0 below the target is taken at once} -body {
    proc synthetic {vctl band} { expr {6.5e9 * pow(1.09, -$band)} }
    with_synthetic { list [lindex [loop::find_band] 0] [llength $::visits] }
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -result {0 1}

test band-nearer-below {between two bands the nearer one is taken, here the faster} -body {
    # band 4 at 7.14 GHz (2 % above), band 5 at 6.55 GHz (6.6 % below)
    proc synthetic {vctl band} { expr {7.14e9 * pow(1.09, 4 - $band)} }
    with_synthetic { lindex [loop::find_band] 0 }
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -result 4

test band-nearer-above {between two bands the nearer one is taken, here the slower} -body {
    # band 4 at 7.56 GHz (8 % above), band 5 at 6.94 GHz (0.9 % below)
    proc synthetic {vctl band} { expr {7.56e9 * pow(1.09, 4 - $band)} }
    with_synthetic { lindex [loop::find_band] 0 }
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -result 5

test band-overshoot {a jump past the target walks back to the nearest band} -body {
    # steps of 2 % up to band 1, then 12 %: the ratio of bands 0 and 1 predicts band 7
    proc synthetic {vctl band} {
        expr {$band <= 1 ? 8e9 * pow(1.02, -$band) : 8e9 / 1.02 * pow(1.12, 1 - $band)}
    }
    with_synthetic { list [lindex [loop::find_band] 0] [lindex [band_walk] 0] }
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -result {2 {0 1 6 5 4 3 2}}

test band-flat {bands that do not slow down fail} -body {
    proc synthetic {vctl band} { expr {8e9} }
    with_synthetic { loop::find_band }
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -returnCodes error -match glob -result {band 1 does not run slower than band 0}

test vctl-estimate {the band's level at vmid and one 40 mV toward the target give the estimate} -body {
    # 4 GHz/V and 7.2 GHz at 0.35 V: 7 GHz at 0.3 V, searched below vmid
    proc synthetic {vctl band} { expr {7.2e9 + 4e9 * ($vctl - 0.35)} }
    set vctl [with_synthetic { loop::estimate_vctl 4 [synthetic 0.35 4] }]
    list [format %.4f $vctl] [llength $::visits] [format %.4f [lindex $::visits 0 1]]
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -result {0.3000 1 0.3100}

test vctl-estimate-above {a band that runs slow at vmid is searched above it} -body {
    # 4 GHz/V and 6.8 GHz at 0.35 V: 7 GHz at 0.4 V
    proc synthetic {vctl band} { expr {6.8e9 + 4e9 * ($vctl - 0.35)} }
    set vctl [with_synthetic { loop::estimate_vctl 4 [synthetic 0.35 4] }]
    list [format %.4f $vctl] [format %.4f [lindex $::visits 0 1]]
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -result {0.4000 0.3900}

test vctl-confirm {a curved oscillator is met within 0.1 mV, the last level over a divider cycle} -body {
    proc synthetic {vctl band} { expr {7.2e9 + 4.6e9 * ($vctl - 0.35) + 2e9 * ($vctl - 0.35) ** 2} }
    # root of 2 x^2 + 4.6 x + 0.2 = 0: x = (-4.6 + sqrt(19.56)) / 4 = -0.04432 V, vctl 0.30568 V,
    # where the slope is 4.6 + 4 x = 4.42 GHz/V; the estimate is 3 mV high
    set result [with_synthetic { loop::confirm_vctl 4 0.3087 }]
    lassign [lindex $::visits end] band last count
    list [format %.4f [lindex $result 0]] [format %.2f [expr {[lindex $result 1] * 1e-9}]] \
        [lmap visit $::visits { lindex $visit 2 }] [format %.4f $last]
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -result {0.3057 4.43 {8 8 28} 0.3057}

test vctl-confirm-again {a miss beyond the tolerance is corrected and confirmed again} -body {
    # 3 mV off a curve whose slope falls by 5 % a mV: the line of the pair misses by 0.17 mV
    proc synthetic {vctl band} { expr {7e9 + 4e9 * ($vctl - 0.3) - 100e9 * ($vctl - 0.3) ** 2} }
    set result [with_synthetic { loop::confirm_vctl 4 0.303 }]
    list [format %.4f [lindex $result 0]] [lmap visit $::visits { lindex $visit 2 }]
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -result {0.3000 {8 8 28 28}}

test vctl-confirm-fails {a target the levels never meet within the tolerance fails} -body {
    # a 4 MHz jump at the target leaves no level within 0.1 mV
    proc synthetic {vctl band} { expr {7e9 + 4e9 * ($vctl - 0.3) + ($vctl > 0.3 ? 2e6 : -2e6)} }
    with_synthetic { loop::confirm_vctl 4 0.3 }
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -returnCodes error -result {no control voltage within 0.1 mV of the target in band 4}

test vctl-confirm-wrong-band {a pair far from the target, from a band divn has not taken, fails} -body {
    proc synthetic {vctl band} { expr {7.6e9 + 4e9 * ($vctl - 0.3)} }
    with_synthetic { loop::confirm_vctl 4 0.3 }
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -returnCodes error -match glob -result {band 4 runs at 7.592 GHz at 298.00 mV, too far from the estimate*}

test vctl-falling {an oscillator that slows with vctl fails} -body {
    proc synthetic {vctl band} { expr {7.2e9 - 4e9 * ($vctl - 0.35)} }
    with_synthetic { loop::estimate_vctl 4 [synthetic 0.35 4] }
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -returnCodes error -match glob -result {*does not rise*}

test vctl-out-of-reach {a target beyond the control window fails} -body {
    # 6 GHz at 0.35 V and 1 GHz/V would need 1.35 V
    proc synthetic {vctl band} { expr {6e9 + 1e9 * ($vctl - 0.35)} }
    with_synthetic { loop::estimate_vctl 0 [synthetic 0.35 0] }
} -cleanup {
    proc synthetic {vctl band} { expr {7e9 * pow(1.09, 4 - $band) * (1 + 4e9 / 7e9 * ($vctl - 0.35))} }
} -returnCodes error -result {7.0 GHz needs vctl = 1350.0 mV in band 0, outside 140 to 560 mV}

test crossing-known {the crossing of a line is exact} -body {
    format %.4f [loop::crossing {0.2 0.3 0.4} {6e9 7e9 8e9} 7.5e9]
} -result {0.3500}

test crossing-outside {a target beyond the levels is extrapolated from the nearest pair} -body {
    list [format %.4f [loop::crossing {0.2 0.3 0.4} {6e9 7e9 8e9} 8.5e9]] \
        [format %.4f [loop::crossing {0.2 0.3 0.4} {6e9 7e9 8e9} 5.5e9]]
} -result {0.4500 0.1500}

test nearer-both-orders {the nearer band is taken whichever comes first} -body {
    list [loop::nearer 7e9 1 7.2e9 2 6.7e9] [loop::nearer 7e9 2 6.7e9 1 7.2e9]
} -result {{1 7.2e9} {1 7.2e9}}

# ------------------------------------------------------------------------------
# Decks and stand-ins
# ------------------------------------------------------------------------------
test bits-known {ratio and band codes are written MSB first} -body {
    list [loop::bits 7 3] [loop::bits 6 4]
} -result {{1 1 1} {0 1 1 0}}

# a cell netlist of the nine blocks, each with one line of the given kind
proc block_netlist {{extra {}}} {
    set text ""
    foreach block {pfd cp lpf vco div2 divn vmon bias buf} {
        append text ".subckt $block a b\n"
        if {$block eq "lpf"} {
            append text "R1 a b 7k\nC1 b 0 12p\n"
        } else {
            append text "NM1 a b 0 0 nmos_lvt l=20n nfin=2\n+ delvtrand=0\nxsub a b inv\n"
        }
        if {$block eq [lindex $extra 0]} { append text "[lindex $extra 1]\n" }
        append text ".ends\n"
    }
    return $text
}

test stand-in-variable {LASOVA_MODEL is refused whatever it holds} -body {
    set ::env(LASOVA_MODEL) ""
    list [catch {loop::refuse_stand_ins [block_netlist]} message] $message
} -cleanup {
    unset ::env(LASOVA_MODEL)
} -result {1 {LASOVA_MODEL is set: the loop bench takes no behavioural stand-in for a block}}

test stand-in-cells {transistors, passives and instances pass, and transistors are counted} -body {
    set cells [loop::refuse_stand_ins [block_netlist]]
    list [dict get $cells vco] [dict get $cells lpf]
} -result {1 0}

test stand-in-behavioural {an XSPICE gate, a B-source or a controlled source in a block fails} -body {
    list [catch {loop::refuse_stand_ins [block_netlist {pfd {aup one ref NULL reset up NULL pfd_latch}}]} message] \
        $message \
        [catch {loop::refuse_stand_ins [block_netlist {cp {bpump 0 vctl i = 5e-5}}]}] \
        [catch {loop::refuse_stand_ins [block_netlist {vco {evco osc 0 vctl 0 1}}]}] \
        [catch {loop::refuse_stand_ins [block_netlist {lpf {vhold vctl 0 0.35}}]}]
} -result {1 {cell pfd holds "aup" (line 5), which is not a transistor, passive or instance} 1 1 1}

test stand-in-missing {a netlist without one of the blocks fails} -body {
    loop::refuse_stand_ins [string map {".subckt vmon" ".subckt vmon_model"} [block_netlist]]
} -returnCodes error -result {the cell netlist has no vmon}

test top-level-cells {every instance of the top level is its own block} -body {
    set text [join [loop::top_level transistor] \n]
    list [regexp -all -line {^x(\S+)\s.*\s\1\s*$} $text] [regexp -line {^\+.*divn\s*$} $text]
} -result {8 1}

test top-settling {the settling top level replaces oscillator and dividers} -body {
    set text [join [loop::top_level settling] \n]
    list [regexp -line {^xvco } $text] [regexp -line {^xdivn } $text] [regexp -line {^\+.*divn$} $text] \
        [regexp -line {^Nfbosc } $text] [regexp -line {^xpfd } $text]
} -result {0 0 0 1 1}

test search-deck {the search deck steps vctl and every band bit from the session} -body {
    set text [loop::search_deck 6 0.35 0]
    list [regexp -line {^bctl vctl 0 v = v\(from_vctl\) \+ \(v\(to_vctl\) - v\(from_vctl\)\)} $text] \
        [regexp -all -line {^b(band[0-3]) \1i 0 v = v\(from_\1\)} $text] \
        [regexp -line {^vto_band2 +to_band2 +0 0.7$} $text] [regexp -line {^vto_band0 +to_band0 +0 0$} $text] \
        [regexp -line {^xvco +vdd 0 vctl band3 band2 band1 band0 } $text] [regexp -line {^xdivn .* load vb3 } $text] \
        [regexp {\.control} $text] [regexp {\.ic} $text]
} -result {1 4 1 1 1 1 0 0}

test search-deck-through {the preset deck takes the oscillator's band from divn with its wire load} -body {
    set text [loop::search_deck 1 0.31 1]
    list [regexp -line {^xvco +vdd 0 vctl vb3 vb2 vb1 vb0 } $text] [regexp -all -line {^cvb[0-3] vb[0-3] 0 \{0.15f\*wl\}$} $text]
} -result {1 4}

test session-deck {the check deck takes its reference phase and release from the session} -body {
    set text [loop::deck "check" -vctl 0.31 -band 1 -mode fast -enable 1.5e-9 -stop 100e-9]
    list [regexp -line {^bref refi 0 v = .*v\(ref_delay\).*v\(ref_on\)} $text] \
        [regexp -all -line {^bhold[12] .*v\(release\)} $text] [regexp {\.control} $text] \
        [regexp -line {^\.ic v\(ref_on\)=1 v\(release\)=1} $text] [regexp -all -line {^c(ref_on|release) +\1 +0 1f$} $text] \
        [regexp -line {^\.tran 2p 100e-9 0 2p uic$} $text]
} -result {1 2 0 1 2 1}

test settling-deck {the settling deck is a session deck with the integrator at its start phase} -body {
    set text [loop::deck "settling" -variant settling -vctl 0.31 -band 1 -mode fast -enable 1.5e-9 \
        -stop 200e-9 -fvco 7e9 -kvco 4e9 -phase0 0.695 -step_max 5p]
    list [regexp -line {^bref refi 0 v = .*v\(ref_delay\).*v\(ref_on\)} $text] \
        [regexp -all -line {^bhold[12] .*v\(release\)} $text] [regexp {\.control} $text] \
        [regexp -line {^\.model settling_oscillator lasova_fbosc fvco=7e9 kvco=4e9 vzero=0.31 +ratio=28 phase0=0.695$} $text] \
        [regexp -line {^Nfbosc vdd vss vctl fbm settling_oscillator$} $text] [regexp -line {^\.tran 2p 200e-9 0 5p uic$} $text]
} -result {1 2 0 1 1 1}

# ------------------------------------------------------------------------------
# Start of the runs
# ------------------------------------------------------------------------------
test step-start-known {a first error within a tenth of the step passes} -body {
    list [loop::step_start check {20.5e-12 16e-12} 20e-12] [loop::step_start settling {18.1e-12} 20e-12] \
        [loop::step_start settling {21.9e-12} 20e-12]
} -result {20.5e-12 18.1e-12 21.9e-12}

test step-start-off {a first error more than a tenth off the step fails} -body {
    list [catch {loop::step_start settling {16.67e-12 14e-12} 20e-12} message] $message \
        [catch {loop::step_start settling {22.1e-12} 20e-12}] [catch {loop::step_start check {10e-12} 20e-12}]
} -result {1 {the settling run started from 16.67 ps, not the 20 ps step} 1 1}

test step-start-sign {a first error of the wrong sign fails} -body {
    loop::step_start settling {-20e-12 -15e-12} 20e-12
} -returnCodes error -result {the settling run started from -20.00 ps, not the 20 ps step}

test step-start-missing {a missing or garbled first error fails} -body {
    list [catch {loop::step_start settling {} 20e-12} message] $message \
        [catch {loop::step_start settling {nan} 20e-12}] [catch {loop::step_start settling {20ps} 20e-12}]
} -result {1 {the settling run gave no first error} 1 1}

test start-phase-known {the start phase puts a whole cycle at the given time} -body {
    # 13.22 ns is 3.305 periods of 4 ns, and 3.30891 periods of 28 / 7.00828 GHz
    set phase [loop::start_phase 13.22e-9 [expr {28 / 7.00828e9}]]
    list [format %.4f [loop::start_phase 13.22e-9 4e-9]] [format %.4f [loop::start_phase 12e-9 4e-9]] \
        [format %.4f $phase] [format %.6f [expr {fmod($phase + 13.22e-9 * 7.00828e9 / 28, 1.0)}]]
} -result {0.6950 0.0000 0.6911 0.000000}

test start-phase-period {a period that is not positive fails} -body {
    list [catch {loop::start_phase 13.22e-9 0}] [catch {loop::start_phase 13.22e-9 -4e-9}]
} -result {1 1}

# fb every 4 ns from 1.2357 ns through a 15.4 ps driver, ref through a 19 ps driver
set fb_edges {1.2357e-9 5.2357e-9 9.2357e-9}

test settling-plan-trim {a lead of 16.7 ps moves the next reference edge 3.3 ps earlier} -body {
    lassign [loop::settling_plan $::fb_edges 9.2190e-9 9.2000e-9 20e-12 20e-12 4e-9 1e-12 1e-12] edge in_step
    # 9.2357 + 4 - 0.020 - 0.019 ns
    list [format %.4f [expr {$edge * 1e9}]] $in_step
} -result {13.1967 0}

test settling-plan-in-step {a lead within 1 ps of the step is taken, either side} -body {
    # leads of 19.5, 20.5, 21.2 and 18.8 ps
    set result {}
    foreach ref_edge {9.2162e-9 9.2152e-9 9.2145e-9 9.2169e-9} {
        set source_edge [expr {$ref_edge - 19e-12}]
        lappend result [lindex [loop::settling_plan $::fb_edges $ref_edge $source_edge 20e-12 20e-12 4e-9 1e-12 1e-12] 1]
    }
    lappend result [format %.4f [expr {[lindex [loop::settling_plan $::fb_edges 9.2152e-9 9.1962e-9 20e-12 20e-12 \
        4e-9 1e-12 1e-12] 0] * 1e9}]]
} -result {1 1 0 0 13.1967}

test settling-plan-sign {fb 20 ps before ref moves the reference 40 ps earlier} -body {
    lassign [loop::settling_plan {1.1957e-9 5.1957e-9 9.1957e-9} 9.2157e-9 9.1967e-9 20e-12 20e-12 4e-9 1e-12 1e-12] \
        edge in_step
    # 9.1957 + 4 - 0.020 - 0.019 ns
    list [format %.4f [expr {$edge * 1e9}]] $in_step
} -result {13.1567 0}

test settling-plan-period {the next edge follows the fb period of a preset moved by 2 mV} -body {
    set edges {1.2357e-9 5.23097e-9 9.22624e-9}
    lassign [loop::settling_plan $edges 9.2062e-9 9.1872e-9 20e-12 20e-12 3.99527e-9 1e-12 1e-12] edge in_step
    # 9.22624 + 3.99527 - 0.020 - 0.019 ns
    list [format %.5f [expr {$edge * 1e9}]] $in_step
} -result {13.18251 1}

test settling-plan-pairing {the pairing edge lags the next fb edge by 300 ps; a lag of 300 ps is in step} -body {
    # from a lead of 16.7 ps: 9.2357 + 4 + 0.300 - 0.019 ns; from a lag of 300 ps: 9.2357 + 4 - 0.020 - 0.019 ns
    set lead [loop::settling_plan $::fb_edges 9.2190e-9 9.2000e-9 20e-12 -0.3e-9 4e-9 1e-12 1e-12]
    set lag [loop::settling_plan $::fb_edges 9.5357e-9 9.5167e-9 -0.3e-9 20e-12 4e-9 1e-12 1e-12]
    list [format %.4f [expr {[lindex $lead 0] * 1e9}]] [lindex $lead 1] \
        [format %.4f [expr {[lindex $lag 0] * 1e9}]] [lindex $lag 1]
} -result {13.5167 0 13.1967 1}

test settling-plan-not-ready {no plan before an fb period, off the fitted period, or with no fb edge} -body {
    list [loop::settling_plan {1.2357e-9} 1.2190e-9 1.2000e-9 20e-12 20e-12 4e-9 1e-12 1e-12] \
        [loop::settling_plan {1.2357e-9 5.2377e-9} 5.2190e-9 5.2000e-9 20e-12 20e-12 4e-9 1e-12 1e-12] \
        [loop::settling_plan {} 5.2190e-9 5.2000e-9 20e-12 20e-12 4e-9 1e-12 1e-12]
} -result {{} {} {}}

# ------------------------------------------------------------------------------
# Model run beside the settling run
# ------------------------------------------------------------------------------
test pump-deck {the pump deck holds vctl and steps up and dn from idle} -body {
    set text [loop::pump_deck 0.3125]
    list [regexp -line {^vforce vctl 0 0.3125$} $text] [regexp -line {^rbias ibias 0 20k$} $text] \
        [regexp -all -line {^op$} $text] [regexp -line {^vvset vseti 0 0$} $text] \
        [regexp -line {^vcp_en cp_eni 0 \{vdd\}$} $text] \
        [regexp {pump_idle.*alter vup dc = 0.7.*pump_up.*alter vdn dc = 0.7.*pump_dn} $text]
} -result {1 1 3 1 1 1}

test pump-model-known {source 52 uA, sink 48 uA and 2 nA of leakage} -body {
    # into vctl: idle 2 nA, up 52.002 uA, dn -47.998 uA
    set pump [loop::pump_model "pump_idle = 2e-09\npump_up = 5.2002e-05\npump_dn = -4.7998e-05\n"]
    list [format %.3f [expr {[dict get $pump icp] * 1e6}]] [format %.3f [expr {[dict get $pump ioff] * 1e6}]] \
        [format %.3f [expr {[dict get $pump ileak] * 1e9}]]
} -result {50.000 4.000 2.000}

test pump-model-sign {a sink faster than the source gives a negative offset} -body {
    set pump [loop::pump_model "pump_idle = 0\npump_up = 4.8e-05\npump_dn = -5.2e-05\n"]
    format %.3f [expr {[dict get $pump ioff] * 1e6}]
} -result {-4.000}

test pump-model-swapped {up that sinks or dn that sources fails} -body {
    list [catch {loop::pump_model "pump_idle = 0\npump_up = -5e-05\npump_dn = 5e-05\n"}] \
        [catch {loop::pump_model "pump_idle = 0\npump_up = 5e-05\npump_dn = 5e-05\n"}]
} -result {1 1}

test pump-model-missing {a missing, repeated or garbled value fails} -body {
    list [catch {loop::pump_model "pump_idle = 0\npump_up = 5e-05\n"} message] $message \
        [catch {loop::pump_model "pump_idle = 0\npump_up = 5e-05\npump_dn = -5e-05\npump_dn = -5e-05\n"}] \
        [catch {loop::pump_model "pump_idle = 0\npump_up = 5e-05\npump_dn = \n"}] \
        [catch {loop::pump_model "pump_idle = 0\npump_up = nan\npump_dn = -5e-05\n"}]
} -result {1 {the pump run gave 0 values of pump_dn, one expected} 1 1 1}

# settling errors of 40 cycles from the 20 ps step, halving every cycle
set settling_errors {}
for {set k 0} {$k < 40} {incr k} { lappend settling_errors [expr {20e-12 * pow(0.5, $k)}] }

test agreement-identical {a model that follows the settling run exactly agrees to 0 %} -body {
    loop::agreement settling $settling_errors $settling_errors
} -result {0.0}

test agreement-offset {a model 2 ps off the settling run gives 10 % of the step, either way} -body {
    set later {}
    set earlier {}
    foreach value $settling_errors {
        lappend later [expr {$value + 2e-12}]
        lappend earlier [expr {$value - 2e-12}]
    }
    list [format %.2f [loop::agreement settling $settling_errors $later]] \
        [format %.2f [loop::agreement settling $settling_errors $earlier]]
} -result {10.00 10.00}

test agreement-check {the check run is compared over its ten cycles alone} -body {
    set model $settling_errors
    lset model 12 [expr {[lindex $model 12] + 10e-12}]
    lset model 4 [expr {[lindex $model 4] - 3e-12}]
    list [format %.2f [loop::agreement check [lrange $settling_errors 0 9] $model 10]] \
        [format %.2f [loop::agreement settling $settling_errors $model]]
} -result {15.00 50.00}

test agreement-lengths {a model run of 39 cycles or a settling run of 41 fails} -body {
    list [catch {loop::agreement settling $settling_errors [lrange $settling_errors 0 end-1]} message] $message \
        [catch {loop::agreement settling [concat $settling_errors 0] $settling_errors}] \
        [catch {loop::agreement check [lrange $settling_errors 0 8] $settling_errors 10} other] $other
} -result {1 {39 model errors, 40 expected} 1 1 {9 check errors, 10 expected}}

test agreement-missing {a missing model run or one that did not start from the step fails} -body {
    set late [lreplace $settling_errors 0 0 15e-12]
    list [catch {loop::agreement settling $settling_errors {}} message] $message \
        [catch {loop::agreement settling $settling_errors $late} other] $other
} -result {1 {0 model errors, 40 expected} 1 {the model run started from 15.00 ps, not the 20 ps step}}

# ------------------------------------------------------------------------------
# Oscillator edges per fb period
# ------------------------------------------------------------------------------
# oscillator edges every 1/7 ns from 0.05 ns, fb on every 28th, with one edge dropped
# from the given period or one added to it
proc divided {count {drop -1} {add -1}} {
    set osc {}
    set fb {}
    for {set k 0} {$k < 28 * $count + 1} {incr k} {
        set time [expr {0.05e-9 + $k / 7e9}]
        lappend osc $time
        if {$k % 28 == 0} { lappend fb [expr {$time + 30e-12}] }
    }
    if {$drop >= 0} { set osc [lreplace $osc [expr {28 * $drop + 5}] [expr {28 * $drop + 5}]] }
    if {$add >= 0} { set osc [lsort -real [concat $osc [expr {0.05e-9 + (28 * $add + 5.5) / 7e9}]]] }
    return [list $fb $osc]
}

test edges-per-period-known {a divide by 28 gives 28 edges in every period} -body {
    lassign [divided 10] fb osc
    loop::edges_per_period $fb $osc 0 1
} -result {28 28 28 28 28 28 28 28 28 28}

test edges-per-period-slip {a dropped and an added count show in their own periods} -body {
    lassign [divided 10 3] fb osc
    lassign [divided 10 -1 7] fb other
    list [loop::edges_per_period $fb $osc 0 1] [loop::edges_per_period $fb $other 0 1]
} -result {{28 28 28 27 28 28 28 28 28 28} {28 28 28 28 28 28 28 29 28 28}}

test edges-per-period-window {only periods that end inside the window are counted, each from the fb edge before} -body {
    lassign [divided 10] fb osc
    list [llength [loop::edges_per_period $fb $osc [lindex $fb 2] [lindex $fb 5]]] \
        [catch {loop::edges_per_period $fb $osc 2e-6 3e-6}] [catch {loop::edges_per_period {} $osc 0 1}]
} -result {4 1 1}

# ------------------------------------------------------------------------------
# Charge on the filter
# ------------------------------------------------------------------------------
# vctl and vc1 over three reference cycles; each cycle's pump pulse at the reference
# edge adds its charge, shared between C1 and C2 in the given ratio
proc filter_waves {charges share} {
    set c1 12e-12
    set c2 0.4e-12
    set times {}
    set vctl {}
    set vc1 {}
    set stored 0.0
    set edges {}
    for {set cycle 0} {$cycle < [llength $charges]} {incr cycle} {
        set edge [expr {5e-9 + $cycle * 4e-9}]
        lappend edges $edge
        foreach at {-2.0e-9 -0.1e-9} {
            lappend times [expr {$edge + $at}]
            lappend vctl [expr {0.35 + $stored * $share / $c2}]
            lappend vc1 [expr {0.35 + $stored * (1 - $share) / $c1}]
        }
        set stored [expr {$stored + [lindex $charges $cycle]}]
        foreach at {0.2e-9 1.9e-9} {
            lappend times [expr {$edge + $at}]
            lappend vctl [expr {0.35 + $stored * $share / $c2}]
            lappend vc1 [expr {0.35 + $stored * (1 - $share) / $c1}]
        }
    }
    return [list $times $vctl $vc1 $edges]
}

test cycle-charges-known {each cycle's charge is read however C1 and C2 share it} -body {
    lassign [filter_waves {1e-15 -2e-15 0.5e-15} 0.3] times vctl vc1 edges
    lmap value [loop::cycle_charges $times $vctl $vc1 $edges {12e-12 0.4e-12}] { format %.3f [expr {$value * 1e15}] }
} -result {1.000 -2.000 0.500}

test cycle-charges-capacitors {capacitors swapped or not positive give another answer or fail} -body {
    lassign [filter_waves {1e-15 -2e-15 0.5e-15} 0.3] times vctl vc1 edges
    list [format %.3f [expr {[lindex [loop::cycle_charges $times $vctl $vc1 $edges {0.4e-12 12e-12}] 0] * 1e15}]] \
        [catch {loop::cycle_charges $times $vctl $vc1 $edges {0 0.4e-12}}] \
        [catch {loop::cycle_charges $times $vctl $vc1 {} {12e-12 0.4e-12}}]
} -result {9.023 1 1}

test charge-line-known {charges of 50 uA times the error plus 0.2 fC give both terms} -body {
    set errors {20e-12 12e-12 5e-12 -1e-12 -3e-12}
    set charges [lmap error $errors { expr {0.2e-15 + 50e-6 * $error} }]
    lassign [loop::charge_line $errors $charges] zero gain
    list [format %.4f [expr {$zero * 1e15}]] [format %.3f [expr {$gain * 1e6}]]
} -result {0.2000 50.000}

test charge-line-sign {a charge against the error gives a negative gain} -body {
    set errors {20e-12 12e-12 5e-12}
    lassign [loop::charge_line $errors [lmap error $errors { expr {-40e-6 * $error} }]] zero gain
    format %.3f [expr {$gain * 1e6}]
} -result {-40.000}

test charge-line-bad {unequal lists, constant errors or a garbled charge fail} -body {
    list [catch {loop::charge_line {1 2 3} {1 2}}] [catch {loop::charge_line {1e-12 1e-12 1e-12} {1 2 3}}] \
        [catch {loop::charge_line {1e-12 2e-12 3e-12} {1e-15 x 3e-15}}]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Main, with the simulations replaced by known results
# ------------------------------------------------------------------------------
test main-figures {every figure is printed from the runs' results} -setup {
    set folder [makeDirectory main_run]
    set bench [interp create]
    $bench eval [list array set ::env [list SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice \
        SIGNOFF_DIR $folder SIGNOFF_VDD 0.7 PDK_ROOT /pdk]]
    $bench eval [list source [file join $root bench loop.tcl]]
    $bench eval [list set settling_errors $settling_errors]
    $bench eval [list set ::netlist [block_netlist]]
    $bench eval {
        unset -nocomplain ::env(LASOVA_MODE) ::env(LASOVA_PRESET_OFFSET_MV)
        set ::printed {}
        proc ::puts {args} { if {[llength $args] == 1} { append ::printed [lindex $args 0] \n } }
        proc loop::find_preset {} { return {3 0.344183 4.141e9} }
        proc loop::netlist_text {} { return $::netlist }
        proc loop::transistor_check {vctl band mode period} {
            return [list {20.05e-12 16e-12 12e-12 8e-12 4e-12 2e-12 0 -1e-12 -2e-12 -3.11e-12} 10 1.885e-3 0.256e-3 \
                13.236e-9 {28 28 28 28 28 28 28 28 28 29}]
        }
        proc loop::settling {vctl band mode fvco kvco target} {
            set charges [lmap error $::settling_errors { expr {0.3e-15 + 48e-6 * $error} }]
            return [list $::settling_errors 40 $charges]
        }
        proc loop::pump_currents {vctl} { return {icp 50.362e-6 ioff -5.5e-9 ileak -7e-11} }
        proc loop::detector_timing {} { return {blind_fast 25.5e-12 blind_fallback 26e-12 tres 31.2e-12} }
        proc loop::model_errors {band vctl fvco kvco mode pump detector} {
            if {[dict get $detector tres] != 31.2e-12 || $mode ne "fast"} { error "the model got no fitted timing" }
            set result {}
            foreach value $::settling_errors { lappend result [expr {$value - 1e-12}] }
            return $result
        }
    }
} -body {
    $bench eval loop::main
    $bench eval {set ::printed}
} -cleanup {
    interp delete $bench
    removeDirectory main_run
} -result {preset_band = 3
preset_vctl_mv = 344.18
kvco_ghz_per_v = 4.141
check_first_err_ps = 20.050
check_last_err_ps = 3.110
check_fb_count = 10
check_osc_edges_min = 28
check_osc_edges_max = 29
check_vctl_move_mv = 0.256
power_mw = 1.885
first_err_ps = 20.000
fb_count = 40
lock_err_ps = 0.000
settling_charge_zero_fc = 0.30000
settling_charge_gain_ua = 48.000
model_charge_zero_fc = -0.00045
pump_icp_ua = 50.362
model_lock_pulse_ps = 31.20
model_blind_ps = 25.50
model_lock_err_ps = 1.000
step_err_settling_pct = 5.00
step_err_check_pct = 40.00
step_err_pct = 40.00
}

restore_env

cleanupTests
