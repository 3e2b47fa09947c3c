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

# the enable source's cycle less two and three quarter periods is the phase step
test deck-step {each enable cycle moves the phase by three quarters of a period and a 240th} -body {
    lassign [clken::deck 241] text stop
    regexp -line {^ven en_src 0 pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+) (\d+)\)$} $text -> \
        start rise fall width cycle count
    set period $clken::period
    list [format %.4f [expr {($cycle - 2.75 * $period) * 1e12}]] [format %.4f [expr {$period / 240 * 1e12}]] \
        $count [format %.3f [expr {$stop * 1e9}]]
} -result {0.5952 0.5952 241 96.422}

# high and low last half a cycle each between the half-vdd points of the edges
test deck-levels {each level lasts half a cycle, 1.38 periods} -body {
    lassign [clken::deck 241] text stop
    regexp -line {^ven en_src 0 pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+) (\d+)\)$} $text -> \
        start rise fall width cycle count
    set high [expr {$width + 0.5 * $rise + 0.5 * $fall}]
    set low [expr {$cycle - $high}]
    list [format %.4f [expr {$high / $cycle}]] [format %.4f [expr {$low / $cycle}]] \
        [format %.3f [expr {$low / $clken::period}]]
} -result {0.5000 0.5000 1.377}

test deck-cover {the rises of 240 cycles land once on every step of the period} -body {
    lassign [clken::deck 241] text stop
    regexp -line {^ven en_src 0 pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+) (\d+)\)$} $text -> \
        start rise fall width cycle count
    set step [expr {$clken::period / $clken::steps}]
    set positions {}
    for {set k 0} {$k < $clken::steps} {incr k} {
        set phase [expr {fmod($k * $cycle, $clken::period)}]
        lappend positions [expr {round($phase / $step) % $clken::steps}]
    }
    list [llength [lsort -unique -integer $positions]] [lindex [lsort -integer $positions] end]
} -result {240 239}

test deck-time-step {the run's time step is at most 2 ps} -body {
    regexp -line {^tran 1p \S+ 0 2p uic$} [lindex [clken::deck 241] 0]
} -result 1

test deck-files {the deck reads the sign-off header and netlist and the bench drivers} -body {
    set text [lindex [clken::deck 241] 0]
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

# ------------------------------------------------------------------------------
# Sampling window
# ------------------------------------------------------------------------------
set ::env(SIGNOFF_HEADER) header.spice
set ::env(SIGNOFF_NETLIST) cells.spice

test window-deck {the rise keeps full precision and the run lasts five periods} -body {
    lassign [clken::window_deck 0.6123456789012345e-9] text stop
    list [regexp -line {^ven en_src 0 pwl\(0 0 6.123456789012345\d*e-10 0 6.223456789012345\d*e-10 \{vdd\}\)$} $text] \
        [regexp -line {^wrdata wave.txt v\(clk\) v\(xbuf.enable\) v\(in\)$} $text] \
        [format %.3f [expr {($stop - 0.6123456789012345e-9) / $clken::period}]]
} -result {1 1 5.000}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    unset -nocomplain ::env($name)
}
array set ::env $saved_env

# Waveform file of clk, the gate's enable and the oscillator net. Each is a
# list of {time value} corners, sampled every picosecond up to stop.
proc window_file {clock enable input stop} {
    set lines {}
    for {set k 0} {$k * 1e-12 <= $stop * (1 + 1e-9)} {incr k} {
        set time [expr {$k * 1e-12}]
        set row {}
        foreach wave [list $clock $enable $input] {
            lappend row $time [corner_value $wave $time]
        }
        lappend lines [join $row " "]
    }
    return [scratch_file "[join $lines \n]\n"]
}

proc corner_value {corners time} {
    lassign [lindex $corners 0] t0 v0
    foreach corner [lrange $corners 1 end] {
        lassign $corner t1 v1
        if {$time <= $t1} {
            return [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v1}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# a clock of rises at each time in rises, each high for high ps, 1 ps ramps
proc window_clock {rises high} {
    set corners {{0 0}}
    foreach rise $rises {
        set fall [expr {$rise + $high * 1e-12}]
        lappend corners [list [expr {$rise - 0.5e-12}] 0] [list [expr {$rise + 0.5e-12}] 0.7] \
            [list [expr {$fall - 0.5e-12}] 0.7] [list [expr {$fall + 0.5e-12}] 0]
    }
    return $corners
}

set input_wave {{0 0.7} {100e-12 0.7} {101e-12 0} {200e-12 0} {201e-12 0.7} {300e-12 0.7} {301e-12 0}}

test window-measure-known {enable rise time and the shortest of 40 ps high and 60 ps low pulses} -body {
    set clock [window_clock {200e-12 300e-12 400e-12} 40]
    set path [window_file $clock {{0 0} {150e-12 0} {152e-12 0.7}} $input_wave 500e-12]
    set result [clken::window_measure $path 0.7 100e-12 500e-12]
    list [format %.3f [expr {[dict get $result enable_at] * 1e12}]] [format %.3f [expr {[dict get $result shortest] * 1e12}]]
} -result {151.000 40.000}

test window-measure-low {a short low pulse sets the figure} -body {
    set clock [window_clock {200e-12 270e-12 400e-12} 60]
    set path [window_file $clock {{0 0} {150e-12 0} {152e-12 0.7}} $input_wave 500e-12]
    format %.3f [expr {[dict get [clken::window_measure $path 0.7 100e-12 500e-12] shortest] * 1e12}]
} -result {10.000}

test window-measure-runt {a runt counts as no pulse} -body {
    set clock [concat [window_clock {200e-12 300e-12} 50] {{390e-12 0} {395e-12 0.25} {400e-12 0}}]
    set path [window_file $clock {{0 0} {150e-12 0} {152e-12 0.7}} $input_wave 500e-12]
    dict get [clken::window_measure $path 0.7 100e-12 500e-12] shortest
} -result 0.0

test window-measure-before {an enable rise before the clk_en rise is not taken} -body {
    set clock [window_clock {200e-12 300e-12} 50]
    set path [window_file $clock {{0 0} {50e-12 0} {52e-12 0.7}} $input_wave 500e-12]
    dict get [clken::window_measure $path 0.7 100e-12 500e-12] enable_at
} -result {}

test window-measure-short {a run that stops early fails} -body {
    set path [window_file [window_clock {200e-12} 50] {{0 0}} $input_wave 300e-12]
    clken::window_measure $path 0.7 100e-12 500e-12
} -returnCodes error -match glob -result {* before 0.5 ns}

test window-measure-quiet {a clk with no whole pulse after the rise fails} -body {
    set path [window_file {{0 0}} {{0 0} {150e-12 0} {152e-12 0.7}} $input_wave 500e-12]
    clken::window_measure $path 0.7 100e-12 500e-12
} -returnCodes error -match glob -result {no whole clk pulse *}

# A flop with its window at threshold, taking the rise at the edge that follows
# the window. Within 1 ps of it the enable settles later by 5 ps for each
# factor of e, and the first clk pulse is short by as much.
proc window_fake {threshold rise} {
    set period $clken::period
    set edge [expr {$threshold + 20e-12}]
    set distance [expr {$threshold - $rise}]
    if {$distance > 0} {
        set extra [expr {$distance < 1e-12 ? 5e-12 * log(1e-12 / $distance) : 0.0}]
        set at [expr {$edge + 15e-12 + $extra}]
    } else {
        set extra 0.0
        set at [expr {$edge + $period + 15e-12}]
    }
    set shortest [expr {max(0.0, 0.5 * $period - $extra)}]
    return [dict create enable_at $at shortest $shortest input_falls {1e-9 1.142857e-9}]
}

# The bracket stops where the delay passes three quarters of a period, 5e-22 s
# before the threshold.
test window-bisect-converges {the bracket closes next to the threshold and the delay grows} -body {
    set threshold 0.6712345e-9
    set result [clken::bisect [list window_fake $threshold] 0.6e-9 60 1e-21]
    set early [dict get $result early]
    set late [dict get $result late]
    list [expr {$early < $threshold && $threshold - $late < 1e-20}] [expr {$late - $early <= 1e-21}] \
        [expr {[dict get $result runs] < 60}] [expr {[dict get $result delay] > 100e-12}] \
        [expr {[dict get $result shortest] < 0.4 * $clken::period}]
} -result {1 1 1 1 1}

test window-bisect-count {the run count stops the bisection} -body {
    set result [clken::bisect [list window_fake 0.6712345e-9] 0.6e-9 10 1e-21]
    set distance [expr {0.6712345e-9 - [dict get $result early]}]
    list [dict get $result runs] [format %.3f [expr {([dict get $result late] - [dict get $result early]) * 1e12}]] \
        [format %.3f [expr {[dict get $result delay] * 1e12}]] [format %.3f [expr {5 * log(1e-12 / $distance)}]]
} -result {10 0.558 5.053 5.053}

test window-short-known {two runs under 40 %, the farther 20 fs from the centre} -body {
    set samples {{0.0 30e-12} {10e-15 70e-12} {-20e-15 50e-12} {-40e-15 57.2e-12}}
    lassign [clken::short_runs $samples 0.0 0.4] count reach
    list $count [format %.3f [expr {$reach * 1e15}]]
} -result {2 20.000}

test window-short-order {the reach is the same in either order} -body {
    set samples {{-40e-15 57.2e-12} {-20e-15 50e-12} {10e-15 70e-12} {0.0 30e-12}}
    lassign [clken::short_runs $samples 0.0 0.4] count reach
    list $count [format %.3f [expr {$reach * 1e15}]]
} -result {2 20.000}

test window-short-none {no run under the bar gives no runs and no reach} -body {
    clken::short_runs {{0.0 70e-12} {1e-15 60e-12}} 0.0 0.4
} -result {0 0.0}

# In window_fake a pulse falls under 40 % within 1 ps e^-2.857 (57.4 fs) of
# the threshold. The reach is checked against the rises that the bisection
# asked for, taken apart from it.
proc window_logged {rise} {
    lappend ::window_rises $rise
    return [window_fake 0.6712345e-9 $rise]
}

test window-bisect-reach {short runs lie within 57.4 fs of the threshold, the farthest as asked} -body {
    set ::window_rises {}
    set result [clken::bisect window_logged 0.6e-9 60 1e-21]
    set centre [expr {0.5 * ([dict get $result early] + [dict get $result late])}]
    set within [expr {1e-12 * exp(-0.1 * $clken::period / 5e-12)}]
    set count 0
    set farthest 0.0
    foreach rise $::window_rises {
        set distance [expr {0.6712345e-9 - $rise}]
        if {$distance > 0 && $distance < $within} {
            incr count
            set farthest [expr {max($farthest, abs($rise - $centre))}]
        }
    }
    list [expr {[dict get $result short_runs] == $count && $count > 3}] \
        [expr {abs([dict get $result reach] - $farthest) < 1e-21 && $farthest < $within}]
} -result {1 1}

proc window_short_late {rise} {
    set result [window_fake 0.6712345e-9 $rise]
    if {$rise > 0.6712345e-9 && $rise < 0.68e-9} {
        dict set result shortest 30e-12
    }
    return $result
}

test window-bisect-late-side {a short pulse on the late side is kept} -body {
    format %.3f [expr {[dict get [clken::bisect window_short_late 0.6e-9 8 1e-21] shortest] * 1e12}]
} -result {30.000}

proc window_silent {rise} {
    return [dict create enable_at "" shortest 70e-12 input_falls {}]
}

test window-bisect-silent {an enable that never rises fails} -body {
    clken::bisect window_silent 0.6e-9 60 1e-21
} -returnCodes error -result {the enable never rises in a run of the bracket}

proc window_fixed {rise} {
    return [dict create enable_at 0.8e-9 shortest 70e-12 input_falls {}]
}

test window-bisect-spacing {a bracket whose enables do not move by a period fails} -body {
    clken::bisect window_fixed 0.6e-9 60 1e-21
} -returnCodes error -result {the bracket's enables rise 0.000 ps apart, not a period}

file delete {*}$scratch

cleanupTests
