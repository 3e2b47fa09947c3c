# ------------------------------------------------------------------------------
# relock_time.tcl  --  relock time of ratio steps from edge times
# ------------------------------------------------------------------------------

namespace eval relock {}

proc relock::is_number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc relock::ns {time} {
    format %.3f [expr {$time * 1e9}]
}

# ------------------------------------------------------------------------------
# Edge file
# ------------------------------------------------------------------------------
# lines "ref TIME" or "fb TIME"; blank lines and # comments are skipped
proc relock::read_edges {path} {
    if {[catch {open $path r} handle]} {
        error "cannot read edge file $path: $handle"
    }
    set text [read $handle]
    close $handle

    set edges [dict create ref {} fb {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields node time
        if {[llength $fields] != 2 || $node ni {ref fb} || ![is_number $time]} {
            error "$path line $number: \"$line\" is not \"ref TIME\" or \"fb TIME\""
        }
        set time [expr {double($time)}]
        set times [dict get $edges $node]
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            error "$path line $number: $node edge at $time s is not after the one at [lindex $times end] s"
        }
        dict lappend edges $node $time
    }

    foreach node {ref fb} {
        if {[llength [dict get $edges $node]] == 0} {
            error "$path holds no $node edges"
        }
    }
    return $edges
}

# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------
# Positive when fb lags ref. Fb edges are counted, never paired with the nearest
# ref edge, so a slipped cycle reads as a whole period.
proc relock::phase_errors {ref fb period} {
    if {![is_number $period] || $period <= 0} {
        error "period \"$period\" is not a positive number"
    }
    if {[llength $fb] < 2} {
        error "[llength $fb] fb edges, two or more needed"
    }
    foreach node {ref fb} {
        set previous {}
        foreach time [set $node] {
            if {![is_number $time]} {
                error "unreadable $node edge time \"$time\""
            }
            if {$previous ne "" && $time <= $previous} {
                error "$node edge at $time s is not after the one at $previous s"
            }
            set previous $time
        }
    }

    set last [expr {[llength $fb] - 1}]
    set second [lindex $fb 1]
    set final [lindex $fb end]
    set j 0
    set offset {}
    set result {}
    set k -1
    foreach time $ref {
        incr k
        if {$time < $second || $time > $final} {
            continue
        }
        while {$j < $last - 1 && [lindex $fb [expr {$j + 1}]] <= $time} {
            incr j
        }
        set start [lindex $fb $j]
        set stop [lindex $fb [expr {$j + 1}]]
        set cycles [expr {$k - ($j + ($time - $start) / ($stop - $start))}]

        # whole cycles that bring the first error into [-period/2, period/2)
        if {$offset eq ""} {
            set offset [expr {-floor($cycles + 0.5)}]
        }
        lappend result [list $time [expr {($cycles + $offset) * $period}]]
    }

    if {[llength $result] == 0} {
        error "no ref edge lies between fb edges at $second s and $final s"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Relock time
# ------------------------------------------------------------------------------
proc relock::relock_time {errors start end {tolerance 10e-12} {final_edges 32}} {
    foreach {name value} [list start $start end $end tolerance $tolerance] {
        if {![is_number $value]} {
            error "$name \"$value\" is not a number"
        }
    }
    if {$tolerance <= 0} {
        error "tolerance $tolerance is not positive"
    }
    if {![string is integer -strict $final_edges] || $final_edges < 1} {
        error "final edge count \"$final_edges\" is not a positive integer"
    }

    # dwell from the sampling edge to the end
    set dwell {}
    set found 0
    foreach entry $errors {
        if {[llength $entry] != 2 || ![is_number [lindex $entry 0]] || ![is_number [lindex $entry 1]]} {
            error "unreadable phase error entry \"$entry\""
        }
        lassign $entry time error
        if {$time < $start - 1e-15} {
            continue
        }
        set found 1
        if {$time > $end} {
            break
        }
        lappend dwell $entry
    }
    if {!$found} {
        error "no ref edge at or after the request at [ns $start] ns"
    }
    set count [llength $dwell]
    if {$count < $final_edges + 1} {
        error "$count ref edges from [ns $start] ns to [ns $end] ns, [expr {$final_edges + 1}] needed"
    }
    lassign [lindex $dwell 0] sampled first

    # final value
    set sum 0.0
    foreach entry [lrange $dwell end-[expr {$final_edges - 1}] end] {
        set sum [expr {$sum + [lindex $entry 1]}]
    }
    set final [expr {$sum / $final_edges}]

    # last edge outside the tolerance
    set last $sampled
    foreach entry $dwell {
        lassign $entry time error
        if {abs($error - $final) > $tolerance} {
            set last $time
        }
    }
    set relock [expr {$last - $sampled}]

    if {$end - $sampled < 2 * $relock} {
        error "dwell of [ns [expr {$end - $sampled}]] ns is shorter than twice the relock time\
            of [ns $relock] ns"
    }
    return [dict create relock $relock final $final first $first sampled $sampled last $last \
        edges $count]
}

# ------------------------------------------------------------------------------
# Chained steps
# ------------------------------------------------------------------------------
# plan is a list of {request_time dwell_end} pairs
proc relock::steps {path period plan {tolerance 10e-12} {final_edges 32}} {
    if {[llength $plan] == 0} {
        error "no steps planned"
    }
    set edges [read_edges $path]
    set ref [dict get $edges ref]
    set errors [phase_errors $ref [dict get $edges fb] $period]

    set results {}
    set index 0
    foreach step $plan {
        incr index
        if {[llength $step] != 2} {
            error "step $index: \"$step\" is not a request time and a dwell end"
        }
        lassign $step request end
        if {[catch {relock_time $errors $request $end $tolerance $final_edges} result]} {
            error "step $index: $result"
        }

        # A ref edge before the second fb edge has no error, so the dwell would
        # start one edge late; fail rather than measure from the wrong edge.
        foreach time $ref {
            if {$time >= $request - 1e-15} {
                break
            }
        }
        if {$time != [dict get $result sampled]} {
            error "step $index: the ref edge at [ns $time] ns after the request has no phase error"
        }
        lappend results $result
    }
    return $results
}

# ------------------------------------------------------------------------------
# Clock periods while clk_en is high
# ------------------------------------------------------------------------------
# Binary ngspice raw file of time and the phase in cycles, as a flat list of
# time and phase pairs
proc relock::read_phase {path} {
    if {[catch {open $path rb} handle]} {
        error "cannot read phase file $path: $handle"
    }
    set data [read $handle]
    close $handle
    set start [string first "Binary:\n" $data]
    if {$start < 0} { error "$path is not a binary raw file" }
    set header [split [string range $data 0 $start-1] \n]
    set variables [lsearch -inline -regexp $header {^No\. Variables:}]
    set points [lsearch -inline -regexp $header {^No\. Points:}]
    set names [lmap line [lrange $header [lsearch -regexp $header {^Variables:}]+1 end] {
        if {![regexp {^\s+\d+\s+(\S+)} $line -> name]} continue
        set name
    }]
    if {![regexp {^No\. Variables:\s*2\s*$} $variables] || $names ne {time v(cycles)}} {
        error "$path holds [list $names], not time and v(cycles)"
    }
    if {![regexp {^No\. Points:\s*(\d+)\s*$} $points -> count]} {
        error "$path gives no point count"
    }
    set size [expr {[string length $data] - $start - 8}]
    if {$size != 16 * $count} {
        error "$path holds $size bytes of data for $count points of two values"
    }
    binary scan $data @[expr {$start + 8}]d[expr {2 * $count}] values
    return $values
}

# path is the raw file of the oscillator's phase, enabled the {rise fall} times of
# clk_en in order, and levels the {time p} changes of the controller's p output.
# Every whole cycle of the phase is an oscillator edge, found by linear
# interpolation between time points. A period counts when both its edges lie in
# one enabled interval, and its share of the level's period is taken with the
# larger ratio of its two edges. The result holds the least share in percent, the
# edges of that period, and the periods and intervals seen.
proc relock::clock_periods {path enabled levels {fref 250e6}} {
    set previous ""
    set index 0
    foreach interval $enabled {
        incr index
        if {[llength $interval] != 2 || ![is_number [lindex $interval 0]] || ![is_number [lindex $interval 1]]} {
            error "clk_en interval $index: \"$interval\" is not a rise and a fall time"
        }
        lassign $interval rise fall
        if {$fall <= $rise} {
            error "clk_en interval $index falls at [ns $fall] ns, not after its rise at [ns $rise] ns"
        }
        if {$previous ne "" && $rise < $previous} {
            error "clk_en interval $index rises at [ns $rise] ns, before the last fall at [ns $previous] ns"
        }
        set previous $fall
    }
    set previous ""
    foreach change $levels {
        lassign $change time p
        if {[llength $change] != 2 || ![is_number $time] || ($p ne "x" && $p ni {0 1 2 3 4 5 6 7})} {
            error "p change \"$change\" is not a time and a value 0 to 7 or x"
        }
        if {$previous ne "" && $time <= $previous} {
            error "p change at [ns $time] ns is not after the one at [ns $previous] ns"
        }
        set previous $time
    }
    if {[llength $enabled] > 0 && ([llength $levels] == 0 || [lindex $levels 0 0] > [lindex $enabled 0 0])} {
        error "p is not known when clk_en first rises"
    }
    set data [read_phase $path]

    # interval and p pointers move forward with the edges
    set count [llength $enabled]
    set slot 0
    lassign [lindex $enabled 0] rise fall
    if {$count == 0} { set fall Inf }
    set level 0
    lassign [lindex $levels 0] since p
    set next [expr {[llength $levels] > 1 ? [lindex $levels 1 0] : "Inf"}]
    set n [expr {$p eq "x" ? "x" : 14 + 2 * $p}]
    set edge ""
    set edge_slot -1
    set edge_n x
    set least Inf
    set periods 0
    if {[llength $data] == 0} {
        error "$path holds no phase points"
    }
    lassign $data t0 c0
    set whole [expr {int(floor($c0))}]
    set rows 1
    foreach {t1 c1} [lrange $data 2 end] {
        incr rows
        if {!($t1 > $t0) || !($c1 >= $c0) || $t1 > 1.0 || $c1 > 1e12} {
            error "$path point $rows: the phase goes from [ns $t0] ns, [format %.6f $c0] cycles\
                to [ns $t1] ns, [format %.6f $c1] cycles"
        }
        set final [expr {int(floor($c1))}]
        if {$final == $whole} {
            set t0 $t1
            set c0 $c1
            continue
        }
        set slope [expr {($t1 - $t0) / ($c1 - $c0)}]
        set first [expr {$whole + 1}]

        # Edges between two points in one interval at one p are a slope apart, so
        # only the first period and one of the others need a share.
        if {$final > $first} {
            set start_time [expr {$t0 + ($first - $c0) * $slope}]
            set end_time [expr {$t0 + ($final - $c0) * $slope}]
            if {$rise <= $start_time && $end_time <= $fall && $since <= $start_time && $end_time < $next} {
                set inside $slot
                set known $n
                if {$known eq "x"} {
                    error "p is unknown at [ns $start_time] ns while clk_en is high"
                }
                if {$edge_slot == $slot} {
                    if {$edge_n eq "x"} {
                        error "p is unknown at [ns $edge] ns while clk_en is high"
                    }
                    set share [expr {($start_time - $edge) * max($known, $edge_n) * $fref * 100.0}]
                    incr periods
                    if {$share < $least} {
                        set least $share
                        set start $edge
                        set end $start_time
                    }
                }
                set share [expr {$slope * $known * $fref * 100.0}]
                incr periods [expr {$final - $first}]
                if {$share < $least} {
                    set least $share
                    set start [expr {$end_time - $slope}]
                    set end $end_time
                }
                set edge $end_time
                set edge_slot $slot
                set edge_n $known
                set t0 $t1
                set c0 $c1
                set whole $final
                continue
            }
        }
        for {set k $first} {$k <= $final} {incr k} {
            set time [expr {$t0 + ($k - $c0) * $slope}]
            while {$fall < $time} {
                incr slot
                if {$slot < $count} {
                    lassign [lindex $enabled $slot] rise fall
                } else {
                    set fall Inf
                    set rise Inf
                }
            }
            set inside [expr {$rise <= $time ? $slot : -1}]
            while {$next <= $time} {
                incr level
                lassign [lindex $levels $level] since p
                set next [expr {$level + 1 < [llength $levels] ? [lindex $levels $level+1 0] : "Inf"}]
                set n [expr {$p eq "x" ? "x" : 14 + 2 * $p}]
            }
            set known [expr {$since <= $time ? $n : "x"}]
            if {$inside >= 0 && $inside == $edge_slot} {
                if {$known eq "x" || $edge_n eq "x"} {
                    error "p is unknown at [ns $time] ns while clk_en is high"
                }
                set share [expr {($time - $edge) * max($known, $edge_n) * $fref * 100.0}]
                incr periods
                if {$share < $least} {
                    set least $share
                    set start $edge
                    set end $time
                }
            }
            set edge $time
            set edge_slot $inside
            set edge_n $known
        }
        set t0 $t1
        set c0 $c1
        set whole $final
    }

    if {$count > 0 && $t0 < [lindex $enabled end 1] - 1e-12} {
        error "$path ends at [ns $t0] ns, before clk_en falls at [ns [lindex $enabled end 1]] ns"
    }
    if {$periods == 0} {
        error "no whole oscillator period lies inside one of the [llength $enabled] clk_en intervals"
    }
    return [dict create least $least start $start end $end periods $periods intervals $count]
}
