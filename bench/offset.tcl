#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# offset.tcl  --  static phase error over mismatch seeds
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts charge.tcl]

namespace eval offset {
    variable seeds 30
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------
# mean, sample sigma (n - 1), |mean| + 3 sigma, largest |value| and its position
proc offset::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count values, two or more needed"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "unreadable value \"$value\""
        }
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]

    set worst 0.0
    set position -1
    set index 0
    foreach value $values {
        if {$position < 0 || abs($value) > abs($worst)} {
            set worst $value
            set position $index
        }
        incr index
    }
    return [dict create mean $mean sigma $sigma three_sigma [expr {abs($mean) + 3 * $sigma}] \
        worst [expr {abs($worst)}] worst_signed $worst worst_index $position]
}

# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------
proc offset::main {} {
    variable seeds
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_RFAC PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }

    # one ngspice run a seed, seeds 1 to 30
    set errors {}
    set lines {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lassign [charge::search [format seed_%02d $seed] $seed] error points
        lappend errors $error
        set charges {}
        foreach point $points {
            lappend charges [format "%.2f ps %.4f fC" [expr {[lindex $point 0] * 1e12}] \
                [expr {[lindex $point 1] * 1e15}]]
        }
        lappend lines [format "%2d %8.3f  %s" $seed [expr {$error * 1e12}] [join $charges ", "]]
    }
    set handle [open [file join $::env(SIGNOFF_DIR) seeds.txt] w]
    puts $handle "# seed  error_ps  held phases and charges"
    puts $handle [join $lines \n]
    close $handle

    # with mm = 1 no two seeds give the same error
    if {[llength [lsort -unique -real $errors]] < 2} {
        error "every seed gave the same error, so the mismatch draw did not act"
    }

    # every figure is formed before the first is printed
    set stats [statistics $errors]
    set figures [list \
        [format "spe_mean_ps = %.3f" [expr {[dict get $stats mean] * 1e12}]] \
        [format "spe_sigma_ps = %.3f" [expr {[dict get $stats sigma] * 1e12}]] \
        [format "spe_3sigma_ps = %.3f" [expr {[dict get $stats three_sigma] * 1e12}]] \
        [format "spe_worst_ps = %.3f" [expr {[dict get $stats worst] * 1e12}]] \
        [format "spe_worst_seed = %d" [expr {[dict get $stats worst_index] + 1}]]]
    puts [join $figures \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {offset::main} message]} {
        puts stderr "offset: $message"
        exit 1
    }
}
