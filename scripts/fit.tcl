#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# fit.tcl  --  behavioural model parameters from one corner's block benches
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join $here values.tcl]

namespace eval fit {
    variable bands       16
    variable middle_low  0.375
    variable middle_high 0.625
    variable preset_time 32e-9
    variable preset_from 0.75
}

# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------
proc fit::read_text {path} {
    if {![file exists $path]} { error "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# figures printed as "name = number"; a name printed twice keeps its last value
proc fit::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc fit::figure {figures name source} {
    if {![dict exists $figures $name]} { error "$source printed no $name" }
    set value [dict get $figures $name]
    if {![values::finite $value]} { error "$source printed a garbled $name: $value" }
    return [expr {double($value)}]
}

# tuning points of the osc bench: band, vctl (V) and frequency (GHz) a line
proc fit::tuning {text} {
    variable bands
    set points [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} { error "unreadable tuning point: $line" }
        lassign $fields band level frequency
        if {![string is integer -strict $band] || $band < 0 || $band >= $bands
                || ![values::finite $level] || ![values::finite $frequency]} {
            error "unreadable tuning point: $line"
        }
        if {$frequency <= 0} { error "band $band has no frequency at $level V" }
        dict lappend points $band [list $level [expr {$frequency * 1e9}]]
    }
    for {set band 0} {$band < $bands} {incr band} {
        if {![dict exists $points $band]} { error "band $band has no tuning points" }
    }
    return $points
}

# corner parameters that signoff writes above the cells in a deck run
proc fit::corner {deck} {
    set header {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.include\s+cells\.spice} $line]} {
            return [values::parse [join $header \n]]
        }
        lappend header $line
    }
    error "the deck run holds no corner header"
}

# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
# Frequency at vmid and gain of one band, as the line through its points at the
# ends of the middle half, where the loop locks.
proc fit::band_line {points vdd} {
    variable middle_low
    variable middle_high
    set low [expr {$middle_low * $vdd}]
    set high [expr {$middle_high * $vdd}]
    foreach point $points {
        lassign $point level frequency
        if {abs($level - $low) < 1e-6} { set low_frequency $frequency }
        if {abs($level - $high) < 1e-6} { set high_frequency $frequency }
    }
    if {![info exists low_frequency] || ![info exists high_frequency]} {
        error "no points at both ends of the middle half"
    }
    set gain [expr {($high_frequency - $low_frequency) / ($high - $low)}]
    if {$gain <= 0} { error "the band does not speed up with vctl" }
    return [list [expr {0.5 * ($low_frequency + $high_frequency)}] $gain]
}

# Pump offset that gives the detector bench's static offset, for up and dn
# pulses of width pulse at lock: the loop settles where the currents' charges
# balance, at phase = -pulse * ioff / icp.
proc fit::pump_offset {offset pulse icp} {
    if {$pulse <= 0} { error "the lock pulse width is not positive" }
    return [expr {-$offset * $icp / $pulse}]
}

# switch resistance of the vset preset from the error left after its hold
proc fit::preset_resistance {start error hold capacitance} {
    set error [expr {abs($error)}]
    if {$error <= 0 || $error >= abs($start)} { error "the preset error $error does not lie between 0 and $start" }
    return [expr {$hold / (log(abs($start) / $error) * $capacitance)}]
}

# ------------------------------------------------------------------------------
# Corner fit
# ------------------------------------------------------------------------------
proc fit::run {corner folder target} {
    variable bands
    variable preset_time
    variable preset_from
    set runs [dict create]
    foreach bench {osc pfd cp} {
        dict set runs $bench [file join $folder $bench spec $bench $corner]
    }
    set header [corner [read_text [file join [dict get $runs osc] run.sp]]]
    set nominal [values::numbers [file join [file dirname $::here] spice loop_values.sp] {loop_c1}]
    foreach name {vdd rfac cfac} {
        if {![dict exists $header $name]} { error "the osc run sets no $name" }
        set $name [values::number [dict get $header $name]]
    }

    # oscillator bands
    set points [tuning [read_text [file join [dict get $runs osc] osc_points.txt]]]
    set table {}
    for {set band 0} {$band < $bands} {incr band} {
        if {[catch {band_line [dict get $points $band] $vdd} line]} { error "band $band: $line" }
        lappend table $line
    }

    # detector and pump
    set pfd_file [file join [dict get $runs pfd] run.log]
    set detector [figures [read_text $pfd_file]]
    set blind_fast [expr {[figure $detector blind_fast_ps $pfd_file] * 1e-12}]
    set blind_fallback [expr {[figure $detector blind_fallback_ps $pfd_file] * 1e-12}]
    set pulse [expr {[figure $detector lock_pulse_ps $pfd_file] * 1e-12}]
    set offset [expr {[figure $detector static_offset_ps $pfd_file] * 1e-12}]
    set icp [expr {[figure $detector charge_slope_fc_per_ps $pfd_file] * 1e-3}]
    if {$icp <= 0} { error "$pfd_file: the pump gain is not positive" }
    set ioff [pump_offset $offset $pulse $icp]

    # preset through the vset switches onto C1
    set cp_file [file join [dict get $runs cp] run.log]
    set pump [figures [read_text $cp_file]]
    set residual [expr {[figure $pump preset_err_mv_vc1 $cp_file] * 1e-3}]
    set rset [preset_resistance [expr {($preset_from - 0.5) * $vdd}] $residual $preset_time \
        [expr {[dict get $nominal loop_c1] * $cfac}]]

    set lines [list \
        "* ------------------------------------------------------------------------------" \
        "* [file tail $target]  --  behavioural model fitted at $corner" \
        "* ------------------------------------------------------------------------------" \
        "* Generated by scripts/fit.tcl from the osc, pfd and cp benches in $folder." \
        "* fit_ioff gives the detector bench's static offset (fit_offset) with the" \
        "* model's detector and pump." \
        [format ".param fit_vdd            = %.6g" $vdd] \
        [format ".param fit_rfac           = %.6g" $rfac] \
        [format ".param fit_cfac           = %.6g" $cfac] \
        [format ".param fit_vmid           = %.6g" [expr {0.5 * $vdd}]]]
    set band 0
    foreach line $table {
        lassign $line frequency gain
        lappend lines [format ".param fit_f%-2d = %.6e fit_k%-2d = %.6e" $band $frequency $band $gain]
        incr band
    }
    lappend lines \
        [format ".param fit_blind_fast     = %.6e" $blind_fast] \
        [format ".param fit_blind_fallback = %.6e" $blind_fallback] \
        [format ".param fit_tres           = %.6e" $pulse] \
        [format ".param fit_offset         = %.6e" $offset] \
        [format ".param fit_icp            = %.6e" $icp] \
        [format ".param fit_ioff           = %.6e" $ioff] \
        [format ".param fit_rset           = %.6e" $rset]
    set handle [open $target w]
    puts $handle [join $lines \n]
    close $handle
    return $target
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: fit.tcl CORNER FOLDER OUT.sp"
        exit 2
    }
    if {[catch {puts [fit::run {*}$argv]} message]} {
        puts stderr "fit: $message"
        exit 1
    }
}
