#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# offset.tcl  --  static phase error over mismatch seeds
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts charge.tcl]

namespace eval offset {
    variable seeds  30
    variable levels {vlo 0.375 vmid 0.5 vhi 0.625}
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
# Worst of the levels
# ------------------------------------------------------------------------------
# Level whose statistics give the largest value of key, and that value. The first
# of equal values is kept.
proc offset::worst_level {by_level key} {
    if {[dict size $by_level] == 0} {
        error "no levels"
    }
    set worst {}
    dict for {level stats} $by_level {
        if {![dict exists $stats $key]} {
            error "level $level has no $key"
        }
        set value [dict get $stats $key]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "unreadable $key \"$value\" at level $level"
        }
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $level $value]
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------
proc offset::main {} {
    variable seeds
    variable levels
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_RFAC PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }

    # The circuit is at rest before the first edge and the filter's charge no
    # longer moves 0.2 ns after it. Against 0.1 and 0.3 ns the charges moved by
    # under 0.001 fC, about 0.01 ps, at tt.
    set charge::first_edge 0.02e-9
    set charge::window 0.2e-9

    # operating point at each level without mismatch
    foreach {name level} $levels {
        set charge::level $level
        set start($name) [charge::operating_point operating_$name]
    }

    # nominal offset at vmid, without mismatch
    set charge::level 0.5
    set charge::nodeset $start(vmid)
    lassign [charge::search nominal] nominal points

    # each seed at the three levels
    set lines {}
    foreach {name level} $levels {
        set errors($name) {}
    }
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        foreach {name level} $levels {
            set charge::level $level
            set charge::nodeset $start($name)
            set found($name) [charge::search [format seed_%02d_$name $seed] $seed]
        }
        set columns [format "%2d" $seed]
        set runs {}
        foreach {name level} $levels {
            lassign $found($name) error points
            lappend errors($name) $error
            append columns [format " %8.3f" [expr {$error * 1e12}]]
            foreach point $points {
                lappend runs [format "%s %.2f ps %.4f fC" $name [expr {[lindex $point 0] * 1e12}] \
                    [expr {[lindex $point 1] * 1e15}]]
            }
        }
        lappend lines "$columns  [join $runs ", "]"
    }
    set handle [open [file join $::env(SIGNOFF_DIR) seeds.txt] w]
    puts $handle "# seed  error_ps at vlo, vmid and vhi  held phases and charges"
    puts $handle [join $lines \n]
    close $handle

    # with mm = 1 no two seeds give the same error
    set figures [list [format "spe_nominal_ps = %.3f" [expr {$nominal * 1e12}]]]
    set by_level {}
    foreach {name level} $levels {
        if {[llength [lsort -unique -real $errors($name)]] < 2} {
            error "every seed gave the same error at $name, so the mismatch draw did not act"
        }
        set stats [statistics $errors($name)]
        dict set by_level $name $stats
        lappend figures \
            [format "spe_mean_ps_$name = %.3f" [expr {[dict get $stats mean] * 1e12}]] \
            [format "spe_sigma_ps_$name = %.3f" [expr {[dict get $stats sigma] * 1e12}]] \
            [format "spe_3sigma_ps_$name = %.3f" [expr {[dict get $stats three_sigma] * 1e12}]] \
            [format "spe_worst_ps_$name = %.3f" [expr {[dict get $stats worst] * 1e12}]] \
            [format "spe_worst_seed_$name = %d" [expr {[dict get $stats worst_index] + 1}]]
    }

    # every figure is formed before the first is printed
    lassign [worst_level $by_level three_sigma] name value
    set stats [dict get $by_level $name]
    lappend figures \
        [format "spe_mean_ps = %.3f" [expr {[dict get $stats mean] * 1e12}]] \
        [format "spe_sigma_ps = %.3f" [expr {[dict get $stats sigma] * 1e12}]] \
        [format "spe_3sigma_ps = %.3f" [expr {$value * 1e12}]] \
        [format "spe_3sigma_level = %.3f" [dict get $levels $name]]
    lassign [worst_level $by_level worst] name value
    lappend figures \
        [format "spe_worst_ps = %.3f" [expr {$value * 1e12}]] \
        [format "spe_worst_seed = %d" [expr {[dict get $by_level $name worst_index] + 1}]] \
        [format "spe_worst_level = %.3f" [dict get $levels $name]]
    puts [join $figures \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {offset::main} message]} {
        puts stderr "offset: $message"
        exit 1
    }
}
