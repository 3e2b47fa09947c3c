# ------------------------------------------------------------------------------
# phase.tcl  --  phase error from reference and feedback edges
# ------------------------------------------------------------------------------

namespace eval phase {}

# edge times from ngspice output lines "ref_edge_K = T" and "fb_edge_K = T"
proc phase::read_edges {text} {
    set edges(ref) {}
    set edges(fb) {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(ref|fb)_edge_(\d+)\s*=\s*(\S+)} $line -> kind index value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "unreadable $kind edge $index: $line"
        }
        lappend edges($kind) [list $index $value]
    }
    set result {}
    foreach kind {ref fb} {
        set times {}
        set expected 1
        foreach pair [lsort -integer -index 0 $edges($kind)] {
            lassign $pair index value
            if {$index != $expected} {
                error "$kind edge $expected is missing"
            }
            lappend times $value
            incr expected
        }
        lappend result $times
    }
    return $result
}

# rising crossings of a threshold, linearly interpolated
proc phase::rising_edges {times values threshold} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "waveform has [llength $times] times and [llength $values] values"
    }
    set edges {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous_value < $threshold && $value >= $threshold} {
            set share [expr {($threshold - $previous_value) / ($value - $previous_value)}]
            lappend edges [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# columns of an ngspice wrdata file as lists, the time column first
proc phase::read_wrdata {path count} {
    set handle [open $path]
    set columns {}
    for {set k 0} {$k <= $count} {incr k} { lappend columns {} }
    set row 0
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        incr row
        if {[llength $fields] != 2 * $count} {
            close $handle
            error "$path line $row has [llength $fields] fields, [expr {2 * $count}] expected"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                close $handle
                error "$path line $row: unreadable value $field"
            }
        }
        lset columns 0 end+1 [lindex $fields 0]
        for {set k 1} {$k <= $count} {incr k} {
            lset columns $k end+1 [lindex $fields [expr {2 * $k - 1}]]
        }
    }
    close $handle
    if {$row < 2} {
        error "$path holds no waveform"
    }
    return $columns
}

# fb minus ref at each reference edge, from the nearest feedback edge
proc phase::errors {ref fb period} {
    if {[llength $ref] == 0 || [llength $fb] == 0} {
        error "no edges"
    }
    set result {}
    foreach reference $ref {
        set best {}
        foreach feedback $fb {
            set difference [expr {$feedback - $reference}]
            if {$best eq "" || abs($difference) < abs($best)} {
                set best $difference
            }
        }
        if {abs($best) > $period / 2.0} {
            error "no feedback edge within half a period of the reference edge at $reference"
        }
        lappend result $best
    }
    return $result
}

# mean absolute value of the last count entries
proc phase::settled {errors count} {
    if {[llength $errors] < $count} {
        error "only [llength $errors] edges, $count needed"
    }
    set sum 0.0
    foreach error [lrange $errors end-[expr {$count - 1}] end] {
        set sum [expr {$sum + abs($error)}]
    }
    return [expr {$sum / $count}]
}

# largest difference of two error sequences as a share of the step
proc phase::disagreement {first second step} {
    if {[llength $first] == 0 || [llength $second] == 0} {
        error "an error sequence is empty"
    }
    if {[llength $first] != [llength $second]} {
        error "sequences differ in length: [llength $first] and [llength $second]"
    }
    if {![string is double -strict $step] || $step == 0} {
        error "step $step is not a number other than zero"
    }
    set worst 0.0
    foreach a $first b $second {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "unreadable error value in \"$a\" or \"$b\""
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return [expr {100.0 * $worst / abs($step)}]
}
