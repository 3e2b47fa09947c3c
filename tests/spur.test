# ------------------------------------------------------------------------------
# spur.test  --  ripple harmonics, oscillator gain and spur level
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench spur.tcl]

# vctl with 1 mV at 250 MHz, 0.5 mV at 500 MHz and a 2 mV ramp over 4 ns, on
# alternating 1 ps and 3 ps steps
set pi [expr {acos(-1)}]
set times {}
set values {}
set time 0.0
set step 1e-12
while {$time <= 4.6e-9} {
    lappend times $time
    lappend values [expr {0.35 + 1e-3 * sin(2 * $pi * 250e6 * $time + 0.3) \
        + 0.5e-3 * cos(2 * $pi * 500e6 * $time) + 2e-3 * $time / 4e-9}]
    set time [expr {$time + $step}]
    set step [expr {$step == 1e-12 ? 3e-12 : 1e-12}]
}

# ------------------------------------------------------------------------------
# Harmonics
# ------------------------------------------------------------------------------
test harmonic-first {the 250 MHz amplitude is found beside a ramp} -body {
    format %.4f [expr {[spur::harmonic $times $values 0.3e-9 4e-9 1 1] * 1e3}]
} -result {1.0000}

test harmonic-second {the 500 MHz amplitude is found} -body {
    format %.4f [expr {[spur::harmonic $times $values 0.3e-9 4e-9 1 2] * 1e3}]
} -result {0.5000}

test harmonic-absent {a harmonic that is not there is near zero} -body {
    expr {[spur::harmonic $times $values 0.3e-9 4e-9 1 3] < 1e-6}
} -result 1

test harmonic-outside {a window past the waveform fails} -body {
    spur::harmonic $times $values 1e-9 4e-9 1 1
} -returnCodes error -match glob -result {time * after the waveform}

test harmonic-garbled {a garbled sample fails} -body {
    spur::harmonic {0 1e-9 2e-9} {0.1 x 0.1} 0 1e-9 1 1
} -returnCodes error -match glob -result {unreadable sample*}

test harmonic-nan {a nan sample fails} -body {
    spur::harmonic {0 1e-9 2e-9} {0.1 nan 0.1} 0 1e-9 1 1
} -returnCodes error -match glob -result {unreadable sample*}

test harmonic-mismatch {unequal columns fail} -body {
    spur::harmonic {0 1e-9 2e-9} {0.1 0.1} 0 1e-9 1 1
} -returnCodes error -match glob -result {waveform has*}

# ------------------------------------------------------------------------------
# Spur level
# ------------------------------------------------------------------------------
test dbc-known {4 GHz/V and 10 uV at 250 MHz} -body {
    # 4e9 * 1e-5 / (2 * 250e6) = 8e-5
    format %.2f [spur::dbc 4e9 1e-5 250e6 1]
} -result {-81.94}

test dbc-harmonic {the second harmonic's sideband is 6 dB lower for equal ripple} -body {
    format %.2f [spur::dbc 4e9 1e-5 250e6 2]
} -result {-87.96}

test dbc-rises {a larger ripple gives a larger spur} -body {
    expr {[spur::dbc 4e9 2e-5 250e6 1] - [spur::dbc 4e9 1e-5 250e6 1]}
} -match glob -result {6.02*}

test dbc-zero {a zero ripple fails} -body {
    spur::dbc 4e9 0 250e6 1
} -returnCodes error -match glob -result {gain 4e9, amplitude 0*}

test dbc-negative-gain {a negative gain fails} -body {
    spur::dbc -4e9 1e-5 250e6 1
} -returnCodes error -match glob -result {gain -4e9*}

test dbc-garbled {a garbled input fails} -body {
    spur::dbc 4e9 {} 250e6 1
} -returnCodes error -match glob -result {unreadable input*}

# ------------------------------------------------------------------------------
# Oscillator gain and frequency
# ------------------------------------------------------------------------------
test gain-known {a line of 4 GHz/V through 7 GHz at 0.35 V} -body {
    set levels {0.30 0.34 0.38 0.42}
    set frequencies [lmap level $levels { expr {7e9 + 4e9 * ($level - 0.35)} }]
    lassign [spur::gain $levels $frequencies 7e9] kvco vctl
    list [format %.3f [expr {$kvco * 1e-9}]] [format %.2f [expr {$vctl * 1e3}]]
} -result {4.000 350.00}

test gain-pair {the pair around the target sets the gain} -body {
    lassign [spur::gain {0.3 0.34 0.38} {6.6e9 6.8e9 7.2e9} 7e9] kvco vctl
    list [format %.3f [expr {$kvco * 1e-9}]] [format %.2f [expr {$vctl * 1e3}]]
} -result {10.000 360.00}

test gain-falling {a frequency that falls with vctl fails} -body {
    spur::gain {0.3 0.34} {7.2e9 6.8e9} 7e9
} -returnCodes error -result {frequency does not rise with the control voltage}

test gain-outside {no bracketing pair fails} -body {
    spur::gain {0.3 0.34} {7.2e9 7.4e9} 7e9
} -returnCodes error -match glob -result {no pair of levels brackets 7.0 GHz}

test gain-unequal {unequal lists fail} -body {
    spur::gain {0.3 0.34 0.38} {6.8e9 7.2e9} 7e9
} -returnCodes error -result {3 levels and 2 frequencies}

test frequency-known {edges 142.857 ps apart give 7.0 GHz} -body {
    set edges {}
    for {set k 0} {$k < 10} {incr k} { lappend edges [expr {1e-9 + $k / 7e9}] }
    format %.4f [expr {[spur::frequency $edges 1.1e-9 4] * 1e-9}]
} -result {7.0000}

test frequency-short {too few edges after the start fail} -body {
    spur::frequency {1e-9 1.2e-9 1.4e-9} 1.1e-9 4
} -returnCodes error -match glob -result {2 edges after 1.100 ns, 5 needed}

test gain-nan {a nan frequency fails} -body {
    spur::gain {0.3 0.34} {6.8e9 nan} 7e9
} -returnCodes error -result {unreadable input "nan"}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
set saved_env {}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {[info exists ::env($name)]} {
        lappend saved_env $name $::env($name)
    }
}
set ::env(SIGNOFF_HEADER) header.spice
set ::env(SIGNOFF_NETLIST) cells.spice

test ripple-late-fb {a positive phase delays fb} -body {
    set lines [split [spur::ripple_deck 1.8e-12 8.1e-9] \n]
    list [lsearch -inline $lines ".param dref   = 0"] [lsearch -inline $lines ".param dfb    = 1.8e-12"]
} -result {{.param dref   = 0} {.param dfb    = 1.8e-12}}

test ripple-late-ref {a negative phase delays ref} -body {
    set lines [split [spur::ripple_deck -2.5e-12 8.1e-9] \n]
    list [lsearch -inline $lines ".param dref   = 2.5e-12"] [lsearch -inline $lines ".param dfb    = 0"]
} -result {{.param dref   = 2.5e-12} {.param dfb    = 0}}

test ripple-monitor-driver {the monitor is clocked by a ref driver of its own} -body {
    set text [spur::ripple_deck 0 8.1e-9]
    list [regexp -line {^xvmon\s+\S+\s+\S+\s+refm\s} $text] [regexp -line {^xpfd\s+\S+\s+\S+\s+ref\s} $text] \
        [regexp {\.option seed} $text]
} -result {1 1 0}

test oscillator-deck {band bits and control steps reach the deck} -body {
    set text [spur::oscillator_deck 5 {0.3 0.34} {3e-9} 4e-9]
    list [regexp -line {^vband2 band2 0 \{vdd\}$} $text] [regexp -line {^vband1 band1 0 0$} $text] \
        [regexp -line {^bctl vctl 0 v = 0.3 \+ 0.04 \* 0.5 \* \(1 \+ tanh\(\(time - 3e-09\) / 10p\)\)$} $text]
} -result {1 1 1}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    unset -nocomplain ::env($name)
}
array set ::env $saved_env

test bits-known {band code bits, most significant first} -body {
    spur::bits 11
} -result {1 0 1 1}

cleanupTests
