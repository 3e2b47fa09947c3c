# ------------------------------------------------------------------------------
# relock_time.test  --  relock time after ratio steps
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts relock_time.tcl]

# edge files go to the system's temporary folder, never into the project
set scratch {}
proc scratch_file {text} {
    set handle [file tempfile path]
    puts -nonewline $handle $text
    close $handle
    lappend ::scratch $path
    return $path
}

set period 4e-9
set pi     [expr {acos(-1)}]

# ref edges every 4 ns from 0
proc ref_edges {count} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [expr {$k * $::period}]
    }
    return $edges
}

# Fb edge j sits at j * period + error(t), with the error taken at the edge's own
# time; the fixed point is found by iteration, which converges while the error
# changes by less than a period per period.
proc fb_edges {count error} {
    set lambda [list t [list expr $error]]
    set edges {}
    for {set j 0} {$j < $count} {incr j} {
        set time [expr {$j * $::period}]
        for {set i 0} {$i < 100} {incr i} {
            set next [expr {$j * $::period + [apply $lambda $time]}]
            if {abs($next - $time) < 1e-20} {
                break
            }
            set time $next
        }
        lappend edges $next
    }
    return $edges
}

proc edges_text {ref fb} {
    set lines {}
    foreach time $ref { lappend lines [list ref $time] }
    foreach time $fb { lappend lines [list fb $time] }
    set text "# node time\n\n"
    foreach line [lsort -real -index 1 $lines] {
        append text [join $line] \n
    }
    return $text
}

# edge file up to 2.8 us for an error expression in t
proc edges_file {error} {
    scratch_file [edges_text [ref_edges 700] [fb_edges 702 $error]]
}

proc errors_of {error} {
    relock::phase_errors [ref_edges 700] [fb_edges 702 $error] $::period
}

proc ps {value} {
    format %.3f [expr {$value * 1e12}]
}

proc ns {value} {
    format %.3f [expr {$value * 1e9}]
}

# 200 ps held until the request at 400 ns, then decaying
proc decay {tau {offset 0}} {
    return "$offset + 200e-12 * (\$t < 400e-9 ? 1.0 : exp(-(\$t - 400e-9) / $tau))"
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test relock-known {an exponential decay relocks at the last edge above 10 ps} -body {
    # 200 ps e^(-t/100 ns) falls to 10 ps at 299.6 ns: 10.36 ps at 296 ns, 9.96 ps at 300 ns
    set result [relock::relock_time [errors_of [decay 100e-9]] 400e-9 2800e-9]
    list [ns [dict get $result relock]] [ns [dict get $result sampled]] \
        [ns [dict get $result last]] [format %.0f [expr {[dict get $result first] * 1e12}]] \
        [expr {abs([dict get $result final]) < 0.01e-12}] [dict get $result edges]
} -result {296.000 400.000 696.000 200 1 600}

test relock-decay-half {half the decay constant halves the relock time} -body {
    # 50 ns ln(20) = 149.8 ns
    ns [dict get [relock::relock_time [errors_of [decay 50e-9]] 400e-9 2800e-9] relock]
} -result {148.000}

test relock-decay-double {twice the decay constant doubles the relock time} -body {
    # 200 ns ln(20) = 599.1 ns
    ns [dict get [relock::relock_time [errors_of [decay 200e-9]] 400e-9 2800e-9] relock]
} -result {596.000}

test relock-between-edges {a request between ref edges is sampled by the next edge} -body {
    set result [relock::relock_time [errors_of [decay 100e-9]] 398.5e-9 2800e-9]
    list [ns [dict get $result sampled]] [ns [dict get $result relock]]
} -result {400.000 296.000}

test relock-on-edge {a request at a ref edge's time is sampled by that edge} -body {
    set errors [errors_of [decay 100e-9]]
    set request [lindex [lsearch -inline -real -index 0 -sorted -bisect $errors 400.1e-9] 0]
    set result [relock::relock_time $errors $request 2800e-9]
    list [ns $request] [expr {[dict get $result sampled] == $request}] [ns [dict get $result relock]]
} -result {400.000 1 296.000}

test relock-ringing {a ringing error relocks at the last edge outside, not at its first zero} -body {
    # 3.9 ns e^(-t/50 ns) sin(2 pi t/100 ns) crosses zero at 50 ns; -11.24 ps at 284 ns,
    # -8.41 ps at 288 ns
    set errors [errors_of "\$t < 400e-9 ? 0.0 : 3.9e-9 * exp(-(\$t - 400e-9) / 50e-9)\
        * sin(2 * $pi * (\$t - 400e-9) / 100e-9)"]
    set crossing {}
    foreach entry $errors {
        lassign $entry time error
        if {$time > 404e-9 && $error < 0} {
            set crossing [ns [expr {$time - 400e-9}]]
            break
        }
    }
    list $crossing [ns [dict get [relock::relock_time $errors 400e-9 2800e-9] relock]]
} -result {52.000 284.000}

test relock-slip {a drift of 1.5 periods is counted through period/2 without a wrap} -body {
    # 6 ns over 200 ns, then 6 ns e^(-t/48 ns): 10.66 ps at 304 ns, 9.80 ps at 308 ns
    set errors [errors_of "\$t < 400e-9 ? 0.0 : \$t < 600e-9 ? 6e-9 * (\$t - 400e-9) / 200e-9\
        : 6e-9 * exp(-(\$t - 600e-9) / 48e-9)"]
    set rising 1
    set previous {}
    foreach entry $errors {
        lassign $entry time error
        if {$time >= 400e-9 && $time <= 600e-9} {
            if {$previous ne "" && $error <= $previous} {
                set rising 0
            }
            set previous $error
        }
        set at([ns $time]) [format %.0f [expr {$error * 1e12}]]
    }
    list $rising $at(500.000) $at(596.000) \
        [ns [dict get [relock::relock_time $errors 400e-9 2800e-9] relock]]
} -result {1 3000 5880 504.000}

test relock-offset-positive {a settled +7 ps is the final value the tolerance is taken from} -body {
    set result [relock::relock_time [errors_of [decay 100e-9 7e-12]] 400e-9 2800e-9]
    list [ps [dict get $result final]] [ns [dict get $result relock]]
} -result {7.000 296.000}

test relock-offset-negative {a settled -7 ps is the final value the tolerance is taken from} -body {
    set result [relock::relock_time [errors_of [decay 100e-9 -7e-12]] 400e-9 2800e-9]
    list [ps [dict get $result final]] [ns [dict get $result relock]]
} -result {-7.000 296.000}

test relock-settled {an error inside the tolerance from the start gives zero} -body {
    set result [relock::relock_time [errors_of 3e-12] 400e-9 2800e-9]
    list [ns [dict get $result relock]] [ns [dict get $result last]]
} -result {0.000 400.000}

test relock-tolerance {a wider tolerance gives an earlier edge} -body {
    # 200 ps e^(-t/100 ns) falls to 20 ps at 230.3 ns
    ns [dict get [relock::relock_time [errors_of [decay 100e-9]] 400e-9 2800e-9 20e-12] relock]
} -result {228.000}

# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------
test relock-lag {fb lagging ref gives a positive error} -body {
    lsort -unique [lmap entry [errors_of 30e-12] { ps [lindex $entry 1] }]
} -result {30.000}

test relock-lead {fb leading ref gives a negative error} -body {
    lsort -unique [lmap entry [errors_of -30e-12] { ps [lindex $entry 1] }]
} -result {-30.000}

test relock-first-range {the first error is brought into [-period/2, period/2)} -body {
    list [ps [lindex [errors_of 2.5e-9] 0 1]] [ps [lindex [errors_of 2.1e-9] 0 1]] \
        [ps [lindex [errors_of -2.1e-9] 0 1]]
} -result {-1500.000 -1900.000 1900.000}

test relock-extra-fb {fb edges counted before the first ref edge do not move the error} -body {
    set ref [lrange [ref_edges 25] 5 end]
    lsort -unique [lmap entry [relock::phase_errors $ref [fb_edges 25 30e-12] 4e-9] {
        ps [lindex $entry 1]
    }]
} -result {30.000}

test relock-measurable {ref edges before the second or after the last fb edge are left out} -body {
    set result [relock::phase_errors {0 4e-9 8e-9 12e-9 16e-9} {1e-9 5e-9 9e-9 13e-9} 4e-9]
    lmap entry $result { list [ns [lindex $entry 0]] [ps [lindex $entry 1]] }
} -result {{8.000 1000.000} {12.000 1000.000}}

test relock-one-fb {a single fb edge fails} -body {
    relock::phase_errors {0 4e-9} {1e-9} 4e-9
} -returnCodes error -result {1 fb edges, two or more needed}

test relock-nothing-measurable {no ref edge between fb edges fails} -body {
    relock::phase_errors {0 40e-9} {1e-9 5e-9 9e-9} 4e-9
} -returnCodes error -match glob -result {no ref edge lies between*}

test relock-bad-period {a period that is not a positive number fails} -body {
    list [catch {relock::phase_errors {4e-9} {1e-9 5e-9} 0}] \
        [catch {relock::phase_errors {4e-9} {1e-9 5e-9} x}] \
        [catch {relock::phase_errors {4e-9} {1e-9 5e-9} -4e-9}]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Dwell
# ------------------------------------------------------------------------------
test relock-dwell-short {a dwell shorter than twice the relock time fails} -body {
    relock::relock_time [errors_of [decay 100e-9]] 400e-9 900e-9
} -returnCodes error -match glob -result {dwell of 500.000 ns is shorter than twice the relock time*}

test relock-dwell-enough {a dwell of 2.7 relock times passes} -body {
    ns [dict get [relock::relock_time [errors_of [decay 100e-9]] 400e-9 1200e-9] relock]
} -result {296.000}

test relock-dwell-edges {a dwell of no more than the final edges fails} -body {
    relock::relock_time [errors_of 0.0] 400e-9 524e-9
} -returnCodes error -result {32 ref edges from 400.000 ns to 524.000 ns, 33 needed}

test relock-after-end {a request after the last ref edge fails} -body {
    relock::relock_time [errors_of 0.0] 3000e-9 4000e-9
} -returnCodes error -result {no ref edge at or after the request at 3000.000 ns}

test relock-garbled-entry {a garbled error entry fails} -body {
    relock::relock_time {{4e-9 1e-12} {8e-9 x}} 0 1e-6 10e-12 1
} -returnCodes error -match glob -result {unreadable phase error entry*}

# ------------------------------------------------------------------------------
# Edge file
# ------------------------------------------------------------------------------
test relock-read {comments and blank lines are skipped and nodes kept apart} -body {
    set path [scratch_file "# bench\n\nref 4e-9\nfb 4.1e-9\n  \nref 8.0e-9\nfb 8.1e-9\n"]
    set edges [relock::read_edges $path]
    list [dict get $edges ref] [dict get $edges fb]
} -result {{4e-9 8e-9} {4.1e-9 8.1e-9}}

test relock-missing {a missing file fails} -body {
    set path [scratch_file ""]
    file delete $path
    relock::read_edges $path
} -returnCodes error -match glob -result {cannot read edge file*}

test relock-garbled {extra fields, an unknown node or an unreadable time fail} -body {
    lmap text {"ref 1e-9\nfb 1.0e-9 x\n" "ref 1e-9\nclk 1e-9\n" "fb 1e-9\nref abc\n"
               "ref 1e-9\nfb\n" "ref 1e-9\nfb nan\n"} {
        catch {relock::read_edges [scratch_file $text]} message
        string match {*line 2: *is not "ref TIME" or "fb TIME"} $message
    }
} -result {1 1 1 1 1}

test relock-decreasing {times that do not increase fail} -body {
    list [catch {relock::read_edges [scratch_file "ref 8e-9\nref 4e-9\nfb 1e-9\n"]} message] \
        [string match {*ref edge at 4e-9 s is not after the one at 8e-9 s} $message] \
        [catch {relock::read_edges [scratch_file "ref 4e-9\nfb 1e-9\nfb 1e-9\n"]}]
} -result {1 1 1}

test relock-no-fb {a file without fb edges fails} -body {
    relock::read_edges [scratch_file "ref 4e-9\nref 8e-9\n"]
} -returnCodes error -match glob -result {*holds no fb edges}

test relock-no-ref {a file without ref edges fails} -body {
    relock::read_edges [scratch_file "# empty run\nfb 4e-9\n"]
} -returnCodes error -match glob -result {*holds no ref edges}

# ------------------------------------------------------------------------------
# Chained steps
# ------------------------------------------------------------------------------
# error steps to 200 ps at 400 ns and at 1600 ns, decaying with the two constants
proc chain {first second} {
    return "(\$t < 400e-9 ? 0.0 : \$t < 1600e-9 ? 200e-12 * exp(-(\$t - 400e-9) / $first)\
        : 200e-12 * exp(-(\$t - 1600e-9) / $second))"
}

test relock-steps {two chained steps come back in plan order} -body {
    set plan {{400e-9 1600e-9} {1600e-9 2800e-9}}
    list [lmap result [relock::steps [edges_file [chain 100e-9 50e-9]] 4e-9 $plan] {
             ns [dict get $result relock] }] \
        [lmap result [relock::steps [edges_file [chain 50e-9 100e-9]] 4e-9 $plan] {
             ns [dict get $result relock] }]
} -result {{296.000 148.000} {148.000 296.000}}

test relock-steps-sampled {each step is sampled by its own ref edge} -body {
    set plan {{398e-9 1600e-9} {1599e-9 2800e-9}}
    lmap result [relock::steps [edges_file [chain 100e-9 50e-9]] 4e-9 $plan] {
        ns [dict get $result sampled]
    }
} -result {400.000 1600.000}

test relock-steps-short {a step whose dwell is too short names the step} -body {
    relock::steps [edges_file [chain 100e-9 50e-9]] 4e-9 {{400e-9 1600e-9} {1600e-9 1800e-9}}
} -returnCodes error -match glob -result {step 2: dwell of 200.000 ns is shorter*}

test relock-steps-unmeasured {a request before the second fb edge fails} -body {
    set path [scratch_file [edges_text [ref_edges 100] [lrange [fb_edges 102 0.0] 10 end]]]
    relock::steps $path 4e-9 {{0 380e-9}}
} -returnCodes error -result {step 1: the ref edge at 0.000 ns after the request has no phase error}

test relock-steps-missing {a missing file, an empty plan or a garbled step fails} -body {
    set path [edges_file 0.0]
    set gone [scratch_file ""]
    file delete $gone
    list [catch {relock::steps $gone 4e-9 {{400e-9 1600e-9}}}] \
        [catch {relock::steps $path 4e-9 {}}] \
        [catch {relock::steps $path 4e-9 {{400e-9}}}] \
        [catch {relock::steps $path 4e-9 {{400e-9 x}}}]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Clock periods
# ------------------------------------------------------------------------------
# Binary raw file of the phase, as ngspice writes it
proc raw_file {values {names {time v(cycles)}} {count ""}} {
    if {$count eq ""} { set count [expr {[llength $values] / 2}] }
    set text "Title: phase\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: [llength $names]\n"
    append text "No. Points: $count\nVariables:\n"
    set index 0
    foreach name $names {
        append text "\t$index\t$name\t[expr {$index ? "voltage" : "time"}]\n"
        incr index
    }
    append text "Binary:\n"
    set handle [file tempfile path]
    fconfigure $handle -translation binary
    puts -nonewline $handle [encoding convertto ascii $text][binary format d* $values]
    close $handle
    lappend ::scratch $path
    return $path
}

# Phase every step (37 ps) and at each frequency change up to 20 ns, for
# frequencies {start Hz} that hold from their start on, as time and phase pairs
proc phase_values {segments {stop 20e-9} {step 37e-12}} {
    set times {}
    for {set k 0} {$k * $step <= $stop} {incr k} { lappend times [expr {$k * $step}] }
    set times [lsort -real -unique [concat $times [lmap segment $segments { lindex $segment 0 }]]]
    set values {}
    set phase 0.0
    set last 0.0
    foreach time $times {
        foreach segment $segments {
            if {[lindex $segment 0] <= $last} { set frequency [lindex $segment 1] }
        }
        set phase [expr {$phase + $frequency * ($time - $last)}]
        lappend values $time $phase
        set last $time
    }
    return $values
}

proc phase_file {args} {
    raw_file [phase_values {*}$args]
}

proc share {result} {
    format %.2f [dict get $result least]
}

test clock-constant {the level's own frequency gives 100 %, every period inside the interval counted} -body {
    set result [relock::clock_periods [phase_file {{0 7e9}}] {{0.95e-9 19.05e-9}} {{0 7}}]
    list [share $result] [dict get $result periods] [dict get $result intervals]
} -result {100.00 126 1}

test clock-step-high {a +4 % step while clk_en is high gives 100 / 1.04 % after it} -body {
    set result [relock::clock_periods [phase_file {{0 7e9} {10e-9 7.28e9}}] {{1e-9 19e-9}} {{0 7}}]
    list [share $result] [expr {[dict get $result start] >= 10e-9}] \
        [format %.3f [expr {([dict get $result end] - [dict get $result start]) * 7.28e9}]]
} -result {96.15 1 1.000}

test clock-coarse-rows {rows several periods apart give the same shares and count as fine rows} -body {
    set result {}
    foreach step {37e-12 370e-12 1.01e-9} {
        set path [phase_file {{0 7e9} {10e-9 7.28e9}} 20e-9 $step]
        set found [relock::clock_periods $path {{0.95e-9 19.05e-9}} {{0 7}}]
        lappend result [share $found] [dict get $found periods]
    }
    return $result
} -result {96.15 128 96.15 128 96.15 128}

test clock-step-low {a +4 % step while clk_en is low leaves 100 %} -body {
    set path [phase_file {{0 7e9} {10e-9 7.28e9} {12e-9 7e9}}]
    set result [relock::clock_periods $path {{1e-9 9e-9} {13e-9 19e-9}} {{0 7}}]
    list [share $result] [dict get $result intervals]
} -result {100.00 2}

test clock-worst-interval {the larger step is the least share, in either order} -body {
    set result {}
    foreach segments {
        {{0 7e9} {4e-9 7.14e9} {6e-9 7e9} {14e-9 7.28e9} {16e-9 7e9}}
        {{0 7e9} {4e-9 7.28e9} {6e-9 7e9} {14e-9 7.14e9} {16e-9 7e9}}
    } {
        set found [relock::clock_periods [phase_file $segments] {{1e-9 9e-9} {11e-9 19e-9}} {{0 7}}]
        lappend result [share $found] [expr {[dict get $found start] > 10e-9}]
    }
    return $result
} -result {96.15 1 96.15 0}

test clock-ratio {the level's period is (14 + 2 p) reference periods} -body {
    set path [phase_file {{0 5e9}}]
    list [share [relock::clock_periods $path {{1e-9 19e-9}} {{0 3}}]] \
        [share [relock::clock_periods $path {{1e-9 19e-9}} {{0 7}}]] \
        [share [relock::clock_periods $path {{1e-9 19e-9}} {{0 7} {8e-9 3} {12e-9 2}}]]
} -result {100.00 140.00 90.00}

test clock-across-intervals {a period with its edges in two intervals does not count} -body {
    set path [phase_file {{0 7e9}}]
    dict get [relock::clock_periods $path {{0.95e-9 5.05e-9} {5.1e-9 19.05e-9}} {{0 7}}] periods
} -result 125

test clock-swapped {a clk_en pair that falls before it rises, or out of order, fails} -body {
    set path [phase_file {{0 7e9}}]
    list [catch {relock::clock_periods $path {{19e-9 1e-9}} {{0 7}}} message] $message \
        [catch {relock::clock_periods $path {{10e-9 19e-9} {1e-9 5e-9}} {{0 7}}} message] $message
} -result {1 {clk_en interval 1 falls at 1.000 ns, not after its rise at 19.000 ns} 1\
{clk_en interval 2 rises at 1.000 ns, before the last fall at 19.000 ns}}

test clock-p-unknown {p unknown while clk_en is high, or not known at the first rise, fails} -body {
    set path [phase_file {{0 7e9}}]
    list [catch {relock::clock_periods $path {{1e-9 19e-9}} {{0 7} {5e-9 x}}} message] $message \
        [catch {relock::clock_periods $path {{1e-9 19e-9}} {{2e-9 7}}} message] $message \
        [catch {relock::clock_periods $path {{1e-9 19e-9}} {{0 9}}}]
} -result {1 {p is unknown at 5.000 ns while clk_en is high} 1 {p is not known when clk_en first rises} 1}

test clock-missing {a missing, empty, text, garbled, short, backward or early phase file fails} -body {
    set values [phase_values {{0 7e9}}]
    set gone [scratch_file ""]
    file delete $gone
    set result {}
    foreach path [list $gone [scratch_file ""] [scratch_file "Title: phase\nValues:\n 0 0.0 0.0\n"] \
            [raw_file $values {time v(vctl)}] [raw_file $values {time v(cycles) v(vctl)}] \
            [raw_file $values {time v(cycles)} 600] [raw_file {}] [raw_file [concat $values 2.1e-8 1.0]] \
            [raw_file [phase_values {{0 7e9}} 10e-9]]] {
        catch {relock::clock_periods $path {{1e-9 19e-9}} {{0 7}}} message
        lappend result [regsub -all {/[^\s:"]+} $message FILE]
    }
    return $result
} -result {{cannot read phase file FILE: couldn't open "FILE": no such file or directory}\
{FILE is not a binary raw file} {FILE is not a binary raw file} {FILE holds {time v(vctl)}, not time and v(cycles)}\
{FILE holds {time v(cycles) v(vctl)}, not time and v(cycles)} {FILE holds 8656 bytes of data for 600 points of two values}\
{FILE holds no phase points}\
{FILE point 542: the phase goes from 19.980 ns, 139.860000 cycles to 21.000 ns, 1.000000 cycles}\
{FILE ends at 9.990 ns, before clk_en falls at 19.000 ns}}

test clock-none {clk_en never high over a whole period fails} -body {
    relock::clock_periods [phase_file {{0 7e9}}] {{1e-9 1.1e-9}} {{0 7}}
} -returnCodes error -result {no whole oscillator period lies inside one of the 1 clk_en intervals}

file delete {*}$scratch

cleanupTests
