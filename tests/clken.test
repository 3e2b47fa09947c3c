# ------------------------------------------------------------------------------
# clken.test  --  clock enable sweep deck and figures
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench clken.tcl]

# waveform files go to the system's temporary folder, never into the project
set scratch {}
proc scratch_file {text} {
    set handle [file tempfile path]
    puts -nonewline $handle $text
    close $handle
    lappend ::scratch $path
    return $path
}

# a sweep result with every pulse at half the 7.0 GHz period, changed by pairs
proc result {args} {
    set half [expr {0.5 * $clken::period}]
    return [dict merge [dict create high_min $half low_min $half runts 0 shortest $half \
        shortest_kind high shortest_at 5e-9 shortest_phase 10e-12 highs 300 bursts 201 rises 201 \
        step 0.9e-12 on_min 1.7 on_max 2.7 off_min 1.2 off_max 2.3] [dict create {*}$args]]
}
set shape [dict create rise 9e-12 fall 4.5e-12 duty 0.51 top 0.68 bottom -0.01 period 142.857e-12]

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value]} { return $value }
    }
    error "no $name"
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
set saved_env {}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {[info exists ::env($name)]} {
        lappend saved_env $name $::env($name)
    }
}
set ::env(SIGNOFF_HEADER) header.spice
set ::env(SIGNOFF_NETLIST) cells.spice

# the enable source's cycle less two and a half periods is the phase step
test deck-step {each enable cycle moves the phase by half a period and a 200th} -body {
    lassign [clken::deck 201] text stop
    regexp -line {^ven en_src 0 pulse\(0 \{vdd\} (\S+) 10p 10p (\S+) (\S+) (\d+)\)$} $text -> start width cycle count
    set period $clken::period
    list [format %.4f [expr {($cycle - 2.5 * $period) * 1e12}]] [format %.4f [expr {$period / 200 * 1e12}]] \
        [format %.4f [expr {$width / $cycle}]] $count [format %.3f [expr {$stop * 1e9}]]
} -result {0.7143 0.7143 0.5000 201 73.529}

test deck-interleave {half a period is an even number of steps} -body {
    expr {$clken::steps % 4}
} -result 0

test deck-files {the deck reads the sign-off header and netlist and the bench drivers} -body {
    set text [lindex [clken::deck 201] 0]
    list [regexp -line {^\.include header\.spice$} $text] [regexp -line {^\.include cells\.spice$} $text] \
        [regexp -line {^\.include .*/build/netlist/drivers\.spice$} $text] \
        [regexp -line {^xbuf vdd_buf 0 in clk_en clk buf$} $text] [regexp -line {^cload clk 0 20f$} $text]
} -result {1 1 1 1 1}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    unset -nocomplain ::env($name)
}
array set ::env $saved_env

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
test figures-share {a 57.143 ps pulse is 40 % of the 7.0 GHz period} -body {
    figure [clken::figures [result high_min 57.1428e-12] $shape 0.7] clk_pulse_min_pct
} -result {40.000}

test figures-low-shorter {the shorter low pulse sets the figure} -body {
    set lines [clken::figures [result high_min 70e-12 low_min 60e-12] $shape 0.7]
    list [figure $lines clk_pulse_min_pct] [figure $lines clk_high_min_pct] [figure $lines clk_low_min_pct]
} -result {42.000 49.000 42.000}

test figures-high-shorter {the shorter high pulse sets the figure} -body {
    figure [clken::figures [result high_min 60e-12 low_min 70e-12] $shape 0.7] clk_pulse_min_pct
} -result {42.000}

test figures-runt {a runt makes the shortest pulse zero} -body {
    set lines [clken::figures [result runts 1] $shape 0.7]
    list [figure $lines clk_pulse_min_pct] [figure $lines runts]
} -result {0.000 1}

test figures-latency {latencies pass through in periods} -body {
    set lines [clken::figures [result on_min 0.8] $shape 0.7]
    list [figure $lines latency_on_min_periods] [figure $lines latency_off_max_periods]
} -result {0.800 2.300}

test figures-coarse {a step over 1 ps at the pin fails} -body {
    clken::figures [result step 1.2e-12] $shape 0.7
} -returnCodes error -result {the enable steps by up to 1.200 ps in phase at the buffer's pin, more than 1.000 ps}

test figures-shape {the oscillator net's edges in ps and shares of vdd} -body {
    set lines [clken::figures [result] $shape 0.7]
    list [figure $lines in_rise_ps] [figure $lines in_duty_pct] [figure $lines in_top_pct]
} -result {9.000 51.000 97.143}

# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------
test measure-missing {a missing waveform file fails} -body {
    set path [scratch_file ""]
    file delete $path
    clken::measure $path 0.7 1e-9
} -returnCodes error -match glob -result {couldn't open*}

test measure-garbled {a garbled waveform file fails} -body {
    set path [scratch_file "0 0 0 0 0 0\n1e-12 0 1e-12 nan 1e-12 0\n"]
    clken::measure $path 0.7 1e-12
} -returnCodes error -match glob -result {*unreadable value nan}

test measure-short {a run that stops early fails} -body {
    set path [scratch_file "0 0 0 0 0 0\n1e-12 0 1e-12 0 1e-12 0\n2e-12 0 2e-12 0 2e-12 0\n"]
    clken::measure $path 0.7 1e-9
} -returnCodes error -match glob -result {* ends at 0.002 ns, before 1.0 ns}

test measure-flat {a clock enable that never moves fails} -body {
    set path [scratch_file "0 0 0 0 0 0\n1e-9 0 1e-9 0 1e-9 0\n"]
    clken::measure $path 0.7 1e-9
} -returnCodes error -result {0 enable edges, four or more needed}

file delete {*}$scratch

cleanupTests
