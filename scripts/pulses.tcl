# ------------------------------------------------------------------------------
# pulses.tcl  --  gated clock pulse widths and enable latency
# ------------------------------------------------------------------------------

namespace eval pulses {
    # runt guards as shares of vdd
    variable guard_low  0.2
    variable guard_high 0.8
}

proc pulses::is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# ------------------------------------------------------------------------------
# Crossings and pulses
# ------------------------------------------------------------------------------
# Times at which values cross level, linearly interpolated, as {time direction}
# pairs with direction 1 for a rise and -1 for a fall
proc pulses::crossings {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "[llength $times] times and [llength $values] values"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {!($t1 > $t0)} {
            error "time $t1 does not follow $t0"
        }
        if {$v0 < $level && $v1 >= $level} {
            lappend result [list [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}] 1]
        } elseif {$v0 >= $level && $v1 < $level} {
            lappend result [list [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}] -1]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# events after a time
proc pulses::since {events from} {
    set result {}
    foreach event $events {
        if {[lindex $event 0] > $from} {
            lappend result $event
        }
    }
    return $result
}

# Every whole high and low pulse of a clock after from, at half of vdd. A runt
# is an excursion past a guard that turns back before half of vdd: up through
# 0.2 vdd and down again, or down through 0.8 vdd and up again. Returns a dict
# of high and low, each a list of {start width}, runts, a list of their times,
# and edges, the half-vdd crossings.
proc pulses::widths {times values vdd from} {
    variable guard_low
    variable guard_high
    if {![is_number $vdd] || $vdd <= 0} {
        error "supply \"$vdd\" is not a positive number"
    }
    set edges [since [crossings $times $values [expr {0.5 * $vdd}]] $from]
    set events {}
    foreach {name level} [list low $guard_low middle 0.5 high $guard_high] {
        foreach event [since [crossings $times $values [expr {$level * $vdd}]] $from] {
            lappend events [list {*}$event $name]
        }
    }
    set events [lsort -real -index 0 $events]

    # runts: two opposite crossings of one guard with no half-vdd crossing between
    set runts {}
    set last(low) ""
    set last(high) ""
    foreach event $events {
        lassign $event time direction name
        if {$name eq "middle"} {
            set last(low) ""
            set last(high) ""
            continue
        }
        if {$last($name) ne ""} {
            lassign $last($name) time0 direction0
            if {$name eq "low" && $direction0 == 1 && $direction == -1} {
                lappend runts $time0
            } elseif {$name eq "high" && $direction0 == -1 && $direction == 1} {
                lappend runts $time0
            }
        }
        set last($name) [list $time $direction]
    }

    set high {}
    set low {}
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        lassign $first start direction
        set width [expr {[lindex $second 0] - $start}]
        if {$direction == 1} {
            lappend high [list $start $width]
        } else {
            lappend low [list $start $width]
        }
    }
    return [dict create high $high low $low runts $runts edges $edges]
}

# Mean 20 to 80 % rise and fall times, duty at half of vdd and the extremes of
# a clock from a time on, over whole periods from its first rising edge
proc pulses::shape {times values vdd from} {
    if {![is_number $vdd] || $vdd <= 0} {
        error "supply \"$vdd\" is not a positive number"
    }
    set rises {}
    set falls {}
    foreach name {low middle high} share {0.2 0.5 0.8} {
        set level [expr {$share * $vdd}]
        set edges($name) [since [crossings $times $values $level] $from]
    }

    # each middle crossing paired with the guard crossings on either side
    foreach edge $edges(middle) {
        lassign $edge time direction
        set before [expr {$direction == 1 ? "low" : "high"}]
        set after [expr {$direction == 1 ? "high" : "low"}]
        set start ""
        foreach guard $edges($before) {
            if {[lindex $guard 0] > $time} break
            if {[lindex $guard 1] == $direction} { set start [lindex $guard 0] }
        }
        set stop ""
        foreach guard $edges($after) {
            if {[lindex $guard 0] >= $time && [lindex $guard 1] == $direction} {
                set stop [lindex $guard 0]
                break
            }
        }
        if {$start eq "" || $stop eq ""} continue
        if {$direction == 1} {
            lappend rises [expr {$stop - $start}]
        } else {
            lappend falls [expr {$stop - $start}]
        }
    }
    if {[llength $rises] == 0 || [llength $falls] == 0} {
        error "[llength $rises] rising and [llength $falls] falling edges cross 20 and 80 % of vdd"
    }

    set middle {}
    foreach edge $edges(middle) {
        if {[llength $middle] == 0 && [lindex $edge 1] != 1} continue
        lappend middle $edge
    }
    set ups [lsearch -all -index 1 $middle 1]
    if {[llength $ups] < 2} {
        error "[llength $ups] rising edges at half of vdd, two or more needed"
    }
    set first [lindex $middle 0 0]
    set last [lindex $middle [lindex $ups end] 0]
    set high 0.0
    foreach rise [lrange $middle 0 [lindex $ups end]] {
        lassign $rise time direction
        if {$direction == 1} {
            set up $time
        } else {
            set high [expr {$high + $time - $up}]
        }
    }

    set top -Inf
    set bottom Inf
    foreach time $times value $values {
        if {$time < $first || $time > $last} continue
        set top [expr {max($top, $value)}]
        set bottom [expr {min($bottom, $value)}]
    }
    set mean_rise [expr {[tcl::mathop::+ {*}$rises] / [llength $rises]}]
    set mean_fall [expr {[tcl::mathop::+ {*}$falls] / [llength $falls]}]
    return [dict create rise $mean_rise fall $mean_fall duty [expr {$high / ($last - $first)}] \
        top $top bottom $bottom periods [expr {[llength $ups] - 1}] \
        period [expr {($last - $first) / ([llength $ups] - 1)}]]
}

# ------------------------------------------------------------------------------
# Enable sweep
# ------------------------------------------------------------------------------
# Largest gap between phases on a circle of one period, the wrap included
proc pulses::largest_gap {phases period} {
    if {[llength $phases] < 2} {
        error "[llength $phases] phases, two or more needed"
    }
    set sorted [lsort -real $phases]
    set gap [expr {[lindex $sorted 0] + $period - [lindex $sorted end]}]
    foreach phase0 [lrange $sorted 0 end-1] phase1 [lrange $sorted 1 end] {
        set gap [expr {max($gap, $phase1 - $phase0)}]
    }
    return $gap
}

# Time of the grid of whole periods that fits the edges best. Each edge must lie
# within a twentieth of a period of it, so that an oscillator off its period
# fails. div2 loads alternate periods unequally, which moves single edges by
# about 0.1 ps either side of the grid.
proc pulses::grid {edges period} {
    if {[llength $edges] < 2} {
        error "[llength $edges] oscillator edges, two or more needed"
    }
    set first [lindex $edges 0]
    set residuals {}
    foreach edge $edges {
        set residual [expr {$edge - $first - round(($edge - $first) / $period) * $period}]
        if {abs($residual) > 0.05 * $period} {
            error [format "the oscillator edge at %.3f ns lies %.3f ps off the %.3f ps grid" \
                [expr {$edge * 1e9}] [expr {$residual * 1e12}] [expr {$period * 1e12}]]
        }
        lappend residuals $residual
    }
    return [expr {$first + [tcl::mathop::+ {*}$residuals] / [llength $residuals]}]
}

# Last event time at or before time, or nothing
proc pulses::last_before {list time} {
    set found ""
    foreach item $list {
        if {$item > $time} break
        set found $item
    }
    return $found
}

# The clock enable toggles at the buffer's input while the oscillator runs at
# period. times, clock, enable and input are the run's vectors, input being
# the oscillator net whose falling edge retimes the enable. Every clock pulse
# after the first enable edge is measured. Pulses are grouped into bursts,
# split at low pulses longer than a period, and the bursts are matched in
# order to the enable's rises for the latency from enable to clock.
proc pulses::sweep {times clock enable input vdd period} {
    if {![is_number $period] || $period <= 0} {
        error "period \"$period\" is not a positive number"
    }
    if {![is_number $vdd] || $vdd <= 0} {
        error "supply \"$vdd\" is not a positive number"
    }
    set half [expr {0.5 * $vdd}]

    # enable edges, alternating and rising first
    set toggles [crossings $times $enable $half]
    if {[llength $toggles] < 4} {
        error "[llength $toggles] enable edges, four or more needed"
    }
    set rises {}
    set falls {}
    set expected 1
    foreach toggle $toggles {
        lassign $toggle time direction
        if {$direction != $expected} {
            error "enable edges do not alternate from a rise at [format %.3f [expr {$time * 1e9}]] ns"
        }
        if {$direction == 1} { lappend rises $time } else { lappend falls $time }
        set expected [expr {-$direction}]
    }

    # phase of each enable edge on the oscillator's grid of falling edges
    set input_falls {}
    foreach crossing [crossings $times $input $half] {
        if {[lindex $crossing 1] == -1} { lappend input_falls [lindex $crossing 0] }
    }
    set origin [grid $input_falls $period]
    foreach kind {rises falls} {
        set phases($kind) {}
        foreach time [set $kind] {
            set before [last_before $input_falls $time]
            if {$before eq "" || $time - $before > 1.5 * $period} {
                error "no oscillator edge in the period before the enable edge at\
                    [format %.3f [expr {$time * 1e9}]] ns"
            }
            set phase [expr {fmod($time - $origin, $period)}]
            lappend phases($kind) [expr {$phase < 0 ? $phase + $period : $phase}]
        }
    }
    set step [expr {max([largest_gap $phases(rises) $period], [largest_gap $phases(falls) $period])}]

    # every pulse from the first enable edge on
    set measured [widths $times $clock $vdd [lindex $rises 0]]
    set high [dict get $measured high]
    set low [dict get $measured low]
    set runts [dict get $measured runts]
    if {[llength $high] == 0 || [llength $low] == 0} {
        error "[llength $high] high and [llength $low] low clock pulses after the first enable edge"
    }

    # shortest pulse, a runt counting as zero width
    set shortest ""
    foreach kind {high low} {
        set least($kind) Inf
        foreach pulse [set $kind] {
            lassign $pulse start width
            set least($kind) [expr {min($least($kind), $width)}]
            if {$shortest eq "" || $width < [lindex $shortest 1]} {
                set shortest [list $start $width $kind]
            }
        }
    }
    if {[llength $runts] > 0} {
        set shortest [list [lindex $runts 0] 0.0 runt]
    }
    lassign $shortest shortest_at shortest_width shortest_kind
    set edge [last_before [lsort -real [concat $rises $falls]] $shortest_at]
    set index [lsearch -real $rises $edge]
    set phase [expr {$index >= 0 ? [lindex $phases(rises) $index]
        : [lindex $phases(falls) [lsearch -real $falls $edge]]}]

    # bursts: each starts with a rise after a long low or the first edge
    set bursts {}
    set start ""
    set end ""
    foreach pulse $high {
        lassign $pulse rise width
        if {$start eq ""} {
            set start $rise
        } elseif {$rise - $end > $period} {
            lappend bursts [list $start $end]
            set start $rise
        }
        set end [expr {$rise + $width}]
    }
    lappend bursts [list $start $end]

    # Burst k belongs to the enable's rise k, whose retiming can outlast the
    # enable cycle. Latency runs from that rise to the burst's first clock rise,
    # and from the enable's next fall to the burst's last clock fall. The last
    # burst may run to the end of the run.
    if {[llength $bursts] != [llength $rises]} {
        error "[llength $bursts] clock bursts for [llength $rises] enable rises"
    }
    set on {}
    set off {}
    foreach burst $bursts rise $rises fall $falls {
        lassign $burst first last
        lappend on [expr {($first - $rise) / $period}]
        if {$fall ne ""} {
            lappend off [expr {($last - $fall) / $period}]
        }
    }
    if {[llength $off] == 0} {
        error "no clock burst has an enable fall after it"
    }

    return [dict create \
        shortest $shortest_width shortest_kind $shortest_kind shortest_at $shortest_at shortest_phase $phase \
        high_min $least(high) low_min $least(low) runts [llength $runts] \
        highs [llength $high] lows [llength $low] rises [llength $rises] falls [llength $falls] \
        bursts [llength $bursts] step $step \
        on_min [tcl::mathfunc::min {*}$on] on_max [tcl::mathfunc::max {*}$on] \
        off_min [tcl::mathfunc::min {*}$off] off_max [tcl::mathfunc::max {*}$off]]
}
