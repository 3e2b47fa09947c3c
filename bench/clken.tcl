#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# clken.tcl  --  clock enable swept over an oscillator period
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts charge.tcl]
source [file join [file dirname $here] scripts phase.tcl]
source [file join [file dirname $here] scripts pulses.tcl]

namespace eval clken {
    variable root [file dirname $here]

    # 7.0 GHz, the shortest period in lock
    variable period 142.857e-12

    # Enable edges step a 240th of the period (0.595 ps) in phase. The buffer's
    # own load on clk_en changes as the first master opens, which stretches a
    # step at its pin by up to a third.
    variable steps     240
    variable interval  2.75
    variable edge      10e-12
    variable start     1e-9
    variable tail      0.6e-9
    variable step_max  1e-12
}

# ------------------------------------------------------------------------------
# Sweep deck
# ------------------------------------------------------------------------------
# Each enable cycle lasts two and three quarter periods and a step, high for
# half of it at half of vdd. Each level must outlast a period by more than the
# first flop's sampling window and the drivers' skew, or the flop can miss it
# and a burst goes missing. Cycles of two and a quarter periods, whose low
# level lasted 1.06 periods at the pin, gave 237 clk bursts for 241 enable
# rises at ss. Successive rises land three quarters of a period and a step
# apart in phase, 181 steps of 240, and as 181 and 240 share no factor, 240
# cycles land once on every step of the period. The falls do the same, three
# eighths of a period and half a step later.
#
# The time step is held to 2 ps, 71 points a period. The clk edges take 5 to
# 10 ps, and a 1 ps limit doubled the run time without moving a figure.
proc clken::deck {positions} {
    variable period
    variable steps
    variable interval
    variable start
    variable tail
    variable edge
    set step [expr {$period / $steps}]
    set cycle [expr {$interval * $period + $step}]
    set stop [expr {$start + $positions * $cycle + $tail}]
    set lines [concat [list "lasova clock enable sweep"] [stage] [list \
        "* enable through the bench drivers" \
        [format "ven en_src 0 pulse(0 {vdd} %.10g %.10g %.10g %.10g %.10g %d)" \
            $start $edge $edge [expr {0.5 * $cycle - $edge}] $cycle $positions] \
        "xen1 en_src en_b   vdd 0 drive_inv" \
        "xen2 en_b   clk_en vdd 0 drive_inv" \
        "" \
        ".options method=trap" \
        ".save v(clk) v(clk_en) v(in)" \
        ".control" \
        [format "tran 1p %.6g 0 2p uic" $stop] \
        "wrdata wave.txt v(clk) v(clk_en) v(in)" \
        "echo \"sweep_done = 1\"" \
        ".endc" \
        ".end"]]
    return [list "[join $lines \n]\n" $stop]
}

# Deck lines shared by the sweep and the window search: the sign-off files, the
# ring's output stage driven at 7.0 GHz with div2 beside it, and buf into 20 fF
proc clken::stage {} {
    variable period
    return [list \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $::clken::root build netlist drivers.spice]" \
        "" \
        [format ".param period = %.6g" $period] \
        "" \
        "* oscillator output stage, kept equal to MPS2 to MNO0 in vco.sch" \
        ".subckt ring_output r2 out vdd vss" \
        "Nps2 s2  r2 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm*vtsig,1)}" \
        "+  asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07" \
        "Nns2 s2  r2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm*vtsig,1)}" \
        "+  asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08" \
        "Npb0 o1  s2 vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0,mm*vtsig,1)}" \
        "+  asej=4.59e-15 adej=4.59e-15 psej=3.4e-07 pdej=3.4e-07" \
        "Nnb0 o1  s2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm*vtsig,1)}" \
        "+  asej=9.18e-16 adej=9.18e-16 psej=6.8e-08 pdej=6.8e-08" \
        "Npo0 out o1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm*vtsig,1)}" \
        "+  asej=2.754e-15 adej=2.754e-15 psej=2.04e-07 pdej=2.04e-07" \
        "Nno0 out o1 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm*vtsig,1)}" \
        "+  asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07" \
        "cws2 s2 vss {0.15f*wl}" \
        "cwo1 o1 vss {0.15f*wl}" \
        ".ends" \
        "" \
        "* supplies ramp from 0 V and the run starts with uic, so that every flop" \
        "* powers up from the ramp rather than from a balanced operating point" \
        "vsupply     vdd     0 pwl(0 0 20p {vdd})" \
        "vbuf_supply vdd_buf 0 pwl(0 0 20p {vdd})" \
        "" \
        "* r2 of the ring at 7.0 GHz, the mon bench's trapezoid, through the output" \
        "* stage with div2 and buf as its loads" \
        "vring ring 0 pulse({0.939*vdd} {0.036*vdd} 100p" \
        "+  {0.339*period} {0.408*period} {0.114*period} {period})" \
        "xring ring in vdd 0 ring_output" \
        "xdiv  vdd 0 in half div2" \
        "cdiv  half 0 1f" \
        "cwin  in 0 {0.15f*wl}" \
        "" \
        "xbuf vdd_buf 0 in clk_en clk buf" \
        "cload clk 0 20f" \
        ""]
}

# ------------------------------------------------------------------------------
# Sampling window
# ------------------------------------------------------------------------------
# A single clk_en rise is moved by bisection to where the first flop can no
# longer choose between two oscillator edges, and every run's clk pulses are
# measured. The sweep's steps are far too coarse to find the long settling
# times that lie within femtoseconds of that point.
namespace eval clken {
    variable window_rise   0.4e-9
    variable window_length 5
    variable window_runs   60
    variable window_floor  1e-21
    variable window_bar    0.4   ;# short clk pulse, in periods
}

# Tolerances are tighter than the sweep's, so that the flop's decision moves
# smoothly with the rise time down to the bracket floor. abstol stays at 10 fA
# because 1 fA stopped the first run at ff on a time step too small.
proc clken::window_deck {rise} {
    variable period
    variable window_length
    set stop [expr {$rise + $window_length * $period}]
    set lines [concat [list "lasova clock enable sampling window"] [stage] [list \
        "* a single enable rise through the bench drivers" \
        [format "ven en_src 0 pwl(0 0 %.17g 0 %.17g {vdd})" $rise [expr {$rise + 10e-12}]] \
        "xen1 en_src en_b   vdd 0 drive_inv" \
        "xen2 en_b   clk_en vdd 0 drive_inv" \
        "" \
        ".options method=trap reltol=1e-6 vntol=1e-9 abstol=1e-14" \
        ".save v(clk) v(xbuf.enable) v(in)" \
        ".control" \
        [format "tran 0.5p %.12g 0 0.5p uic" $stop] \
        "wrdata wave.txt v(clk) v(xbuf.enable) v(in)" \
        "echo \"window_done = 1\"" \
        ".endc" \
        ".end"]]
    return [list "[join $lines \n]\n" $stop]
}

# One run of the window search: the time at which the gate's enable input
# rises, or nothing, and the shortest clk pulse after the clk_en rise, a runt
# counting as none
proc clken::window_run {rise} {
    variable runs
    incr runs
    set name [format window%02d $runs]
    lassign [window_deck $rise] text stop
    charge::simulate $name $text window_done
    set path [file join $::env(SIGNOFF_DIR) $name wave.txt]
    return [window_measure $path $::env(SIGNOFF_VDD) $rise $stop]
}

proc clken::window_measure {path vdd rise stop} {
    lassign [phase::read_wrdata $path 3] times clock enable input
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "$path ends at [expr {[lindex $times end] * 1e9}] ns, before [expr {$stop * 1e9}] ns"
    }
    set at ""
    foreach crossing [pulses::since [pulses::crossings $times $enable [expr {0.5 * $vdd}]] $rise] {
        if {[lindex $crossing 1] == 1} {
            set at [lindex $crossing 0]
            break
        }
    }
    set measured [pulses::widths $times $clock $vdd $rise]
    set shortest Inf
    foreach kind {high low} {
        foreach pulse [dict get $measured $kind] {
            set shortest [expr {min($shortest, [lindex $pulse 1])}]
        }
    }
    if {[llength [dict get $measured runts]] > 0} {
        set shortest 0.0
    }
    if {$shortest == Inf} {
        error "no whole clk pulse after the enable rise at [format %.3f [expr {$rise * 1e9}]] ns"
    }
    set input_falls {}
    foreach crossing [pulses::crossings $times $input [expr {0.5 * $vdd}]] {
        if {[lindex $crossing 1] == -1} { lappend input_falls [lindex $crossing 0] }
    }
    return [dict create enable_at $at shortest $shortest input_falls $input_falls]
}

# Runs of {rise width} whose clk pulse is shorter than bar periods, as their
# count and the largest distance of their rise from centre
proc clken::short_runs {samples centre bar} {
    variable period
    set count 0
    set reach 0.0
    foreach sample $samples {
        lassign $sample time width
        if {$width < $bar * $period} {
            incr count
            set reach [expr {max($reach, abs($time - $centre))}]
        }
    }
    return [list $count $reach]
}

# Bisection of the clk_en rise time between early and early plus a period,
# whose enables rise about a period apart. A run whose enable rises within
# three quarters of that spacing counts as early, so that the late settling
# next to the window is kept on the early side. run is a command prefix that
# takes a rise time and returns a window_run dict. Besides the bracket, the
# result holds the number of runs with a clk pulse shorter than bar periods
# and the largest distance of such a run from the bracket's centre.
proc clken::bisect {run early runs floor {bar 0.4}} {
    variable period
    set late [expr {$early + $period}]
    set first [{*}$run $early]
    set last [{*}$run $late]
    foreach result [list $first $last] {
        if {[dict get $result enable_at] eq ""} {
            error "the enable never rises in a run of the bracket"
        }
    }
    set usual [dict get $first enable_at]
    set spacing [expr {[dict get $last enable_at] - $usual}]
    if {abs($spacing - $period) > 0.25 * $period} {
        error [format "the bracket's enables rise %.3f ps apart, not a period" [expr {$spacing * 1e12}]]
    }
    set limit [expr {$usual + 0.75 * $spacing}]
    set shortest [expr {min([dict get $first shortest], [dict get $last shortest])}]
    set samples [list [list $early [dict get $first shortest]] [list $late [dict get $last shortest]]]
    set delay 0.0
    set count 2
    while {$count < $runs && $late - $early > $floor} {
        set time [expr {0.5 * ($early + $late)}]
        if {$time <= $early || $time >= $late} break
        set result [{*}$run $time]
        incr count
        lappend samples [list $time [dict get $result shortest]]
        set shortest [expr {min($shortest, [dict get $result shortest])}]
        set at [dict get $result enable_at]
        if {$at ne "" && $at < $limit} {
            set early $time
            set delay [expr {max($delay, $at - $usual)}]
        } else {
            set late $time
        }
    }

    lassign [short_runs $samples [expr {0.5 * ($early + $late)}] $bar] count_short reach
    return [dict create early $early late $late runs $count shortest $shortest delay $delay \
        short_runs $count_short reach $reach input_falls [dict get $first input_falls]]
}

proc clken::window {} {
    variable period
    variable window_rise
    variable window_runs
    variable window_floor
    variable window_bar
    variable runs 0
    set result [bisect clken::window_run $window_rise $window_runs $window_floor $window_bar]
    set origin [pulses::grid [dict get $result input_falls] $period]
    set phase [expr {fmod([dict get $result early] - $origin, $period)}]
    return [list \
        [format "window_pulse_min_pct = %.3f" [expr {100 * [dict get $result shortest] / $period}]] \
        [format "window_delay_ps = %.3f" [expr {[dict get $result delay] * 1e12}]] \
        [format "window_phase_ps = %.6f" [expr {($phase < 0 ? $phase + $period : $phase) * 1e12}]] \
        [format "window_bracket_fs = %.3g" [expr {([dict get $result late] - [dict get $result early]) * 1e15}]] \
        [format "window_short_runs = %d" [dict get $result short_runs]] \
        [format "window_short_reach_fs = %.3g" [expr {[dict get $result reach] * 1e15}]] \
        [format "window_runs = %d" [dict get $result runs]]]
}

# ------------------------------------------------------------------------------
# Whole oscillator
# ------------------------------------------------------------------------------
# The oscillator with its bias, div2 and buf at its 7.0 GHz point, found as the
# spur bench finds it. Its output is the net that the sweep's copy of the
# output stage drives, so the two give comparable edges.
proc clken::oscillator {} {
    uplevel #0 [list source [file join $::clken::root bench spur.tcl]]
    lassign [spur::find_band] band frequency
    lassign [spur::find_gain $band $frequency] kvco vctl
    set stop 4e-9
    set text [spur::oscillator_deck $band [list $vctl] {} $stop]
    charge::simulate oscillator $text oscillator_done
    lassign [phase::read_wrdata [file join $::env(SIGNOFF_DIR) oscillator wave.txt] 1] times values
    set shape [pulses::shape $times $values $::env(SIGNOFF_VDD) 2.5e-9]
    return [list $band $vctl $shape]
}

proc clken::shape_figures {shape vdd} {
    return [list \
        [format "in_rise_ps = %.3f" [expr {[dict get $shape rise] * 1e12}]] \
        [format "in_fall_ps = %.3f" [expr {[dict get $shape fall] * 1e12}]] \
        [format "in_duty_pct = %.3f" [expr {[dict get $shape duty] * 100}]] \
        [format "in_top_pct = %.3f" [expr {[dict get $shape top] / $vdd * 100}]] \
        [format "in_bottom_pct = %.3f" [expr {[dict get $shape bottom] / $vdd * 100}]] \
        [format "in_period_ps = %.3f" [expr {[dict get $shape period] * 1e12}]]]
}

# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------
proc clken::main {mode} {
    variable steps
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)

    if {$mode eq "oscillator"} {
        lassign [oscillator] band vctl shape
        puts [join [concat [list [format "band_7g = %d" $band] [format "vctl_7g_mv = %.2f" [expr {$vctl * 1e3}]]] \
            [shape_figures $shape $vdd]] \n]
        return
    }
    if {$mode eq "window"} {
        puts [join [window] \n]
        return
    }
    if {$mode ne "sweep"} {
        error "unknown mode \"$mode\", sweep, window or oscillator"
    }

    # a whole period, and one step more
    set positions [expr {$steps + 1}]
    lassign [deck $positions] text stop
    charge::simulate sweep $text sweep_done
    puts [join [measure [file join $::env(SIGNOFF_DIR) sweep wave.txt] $vdd $stop] \n]
}

# Figures of a sweep's waveform file, which holds clk, clk_en and the oscillator
# net and must reach stop
proc clken::measure {path vdd stop} {
    variable period
    variable start
    lassign [phase::read_wrdata $path 3] times clock enable input
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "$path ends at [expr {[lindex $times end] * 1e9}] ns, before [expr {$stop * 1e9}] ns"
    }
    set result [pulses::sweep $times $clock $enable $input $vdd $period]
    set shape [pulses::shape $times $input $vdd $start]
    return [figures $result $shape $vdd]
}

# Figure lines of a sweep, a runt counting as a pulse of no width. A sweep whose
# enable steps by more than step_max anywhere in the period fails.
proc clken::figures {result shape vdd} {
    variable period
    variable step_max
    if {[dict get $result step] > $step_max} {
        error [format "the enable steps by up to %.3f ps in phase at the buffer's pin, more than %.3f ps" \
            [expr {[dict get $result step] * 1e12}] [expr {$step_max * 1e12}]]
    }
    set least [expr {[dict get $result runts] > 0 ? 0.0
        : min([dict get $result high_min], [dict get $result low_min])}]
    set figures [list \
        [format "clk_pulse_min_pct = %.3f" [expr {100 * $least / $period}]] \
        [format "clk_high_min_pct = %.3f" [expr {100 * [dict get $result high_min] / $period}]] \
        [format "clk_low_min_pct = %.3f" [expr {100 * [dict get $result low_min] / $period}]] \
        [format "runts = %d" [dict get $result runts]] \
        [format "shortest_at_ns = %.4f" [expr {[dict get $result shortest_at] * 1e9}]] \
        [format "shortest_phase_ps = %.3f" [expr {[dict get $result shortest_phase] * 1e12}]] \
        [format "clk_pulses = %d" [dict get $result highs]] \
        [format "clk_bursts = %d" [dict get $result bursts]] \
        [format "enable_rises = %d" [dict get $result rises]] \
        [format "sweep_step_ps = %.3f" [expr {[dict get $result step] * 1e12}]] \
        [format "latency_on_min_periods = %.3f" [dict get $result on_min]] \
        [format "latency_on_max_periods = %.3f" [dict get $result on_max]] \
        [format "latency_off_min_periods = %.3f" [dict get $result off_min]] \
        [format "latency_off_max_periods = %.3f" [dict get $result off_max]]]
    return [concat $figures [shape_figures $shape $vdd]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {clken::main [expr {[llength $argv] ? [lindex $argv 0] : "sweep"}]} message]} {
        puts stderr "clken: $message"
        exit 1
    }
}
