# ------------------------------------------------------------------------------
# phase.test  --  phase error measurement
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts phase.tcl]

# waveform files go to the system's temporary folder, never into the project
set scratch {}
proc scratch_file {text} {
    set handle [file tempfile path]
    puts -nonewline $handle $text
    close $handle
    lappend ::scratch $path
    return $path
}

proc edges_text {ref fb} {
    set lines {}
    set index 0
    foreach time $ref { lappend lines "ref_edge_[incr index] = $time" }
    set index 0
    foreach time $fb { lappend lines "fb_edge_[incr index] = $time" }
    join $lines \n
}

# Reference edges every 4 ns from 10 ns, feedback 20 ps late decaying by half each cycle
set ref {}
set fb {}
for {set k 0} {$k < 8} {incr k} {
    lappend ref [expr {10e-9 + 4e-9 * $k}]
    lappend fb [expr {10e-9 + 4e-9 * $k + 20e-12 * pow(0.5, $k)}]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test errors-known {late feedback gives positive errors of the known size} -body {
    set errors [phase::errors $ref $fb 4e-9]
    list [format %.1f [expr {[lindex $errors 0] * 1e12}]] [format %.2f [expr {[lindex $errors 2] * 1e12}]]
} -result {20.0 5.00}

test errors-sign {early feedback gives negative errors} -body {
    set early {}
    foreach time $ref { lappend early [expr {$time - 7e-12}] }
    format %.1f [expr {[lindex [phase::errors $ref $early 4e-9] 0] * 1e12}]
} -result {-7.0}

test errors-extra-edges {feedback edges before the first reference edge are passed over} -body {
    set errors [phase::errors $ref [concat {2e-9 6e-9} $fb] 4e-9]
    format %.1f [expr {[lindex $errors 0] * 1e12}]
} -result {20.0}

test errors-slipped {a feedback edge far from every reference edge fails} -body {
    phase::errors {10e-9} {12.5e-9} 4e-9
} -returnCodes error -match glob -result {no feedback edge*}

test settled-known {mean absolute error of the last five edges} -body {
    # last five of 20 ps * 0.5^k for k = 3..7: 2.5 1.25 0.625 0.3125 0.15625, mean 0.96875 ps
    format %.3f [expr {[phase::settled [phase::errors $ref $fb 4e-9] 5] * 1e12}]
} -result {0.969}

test settled-absolute {errors of both signs add by magnitude} -body {
    phase::settled {1 -3 5 -7 9} 5
} -result {5.0}

test settled-short {fewer edges than asked for fail} -body {
    phase::settled {1 2 3} 5
} -returnCodes error -match glob -result {only 3 edges*}

test disagreement-known {largest difference as a share of the step} -body {
    phase::disagreement {20 10 5} {20 13 4} 20
} -result {15.0}

test disagreement-order {the result does not depend on which sequence comes first} -body {
    list [phase::disagreement {1 9} {5 2} 20] [phase::disagreement {5 2} {1 9} 20]
} -result {35.0 35.0}

test disagreement-identical {identical sequences agree exactly} -body {
    set errors {20e-12 12.5e-12 3.1e-12 -0.4e-12}
    phase::disagreement $errors $errors 20e-12
} -result {0.0}

test disagreement-offset {a sequence 2 ps off the other gives 10 % of the 20 ps step} -body {
    set first {20e-12 12.5e-12 3.1e-12 -0.4e-12}
    set second {}
    foreach value $first { lappend second [expr {$value + 2e-12}] }
    list [format %.3f [phase::disagreement $first $second 20e-12]] \
        [format %.3f [phase::disagreement $second $first 20e-12]]
} -result {10.000 10.000}

test disagreement-lengths {sequences of unequal length fail in either order} -body {
    list [catch {phase::disagreement {1 2 3} {1 2} 20} message] $message \
        [catch {phase::disagreement {1 2} {1 2 3} 20}]
} -result {1 {sequences differ in length: 3 and 2} 1}

test disagreement-missing {an empty sequence, a garbled value or no step fails} -body {
    list [catch {phase::disagreement {} {1 2} 20}] [catch {phase::disagreement {1 2} {} 20}] \
        [catch {phase::disagreement {} {} 20}] [catch {phase::disagreement {1 x} {1 2} 20}] \
        [catch {phase::disagreement {1 2} {1 2} 0}] [catch {phase::disagreement {1 2} {1 2} {}}]
} -result {1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Reading simulator output
# ------------------------------------------------------------------------------
test read-known {edges come back in index order} -body {
    lassign [phase::read_edges "x = 1\nfb_edge_2 = 6e-9\nref_edge_1 = 1e-9\nfb_edge_1 = 2e-9\n"] r f
    list $r $f
} -result {1e-9 {2e-9 6e-9}}

test read-missing {a missing edge in the sequence fails} -body {
    phase::read_edges "ref_edge_1 = 1e-9\nref_edge_3 = 9e-9\n"
} -returnCodes error -match glob -result {ref edge 2 is missing}

test read-garbled {a garbled value fails} -body {
    phase::read_edges "ref_edge_1 = failed\n"
} -returnCodes error -match glob -result {unreadable*}

test read-empty {no edges at all fail in the error step} -body {
    lassign [phase::read_edges ""] r f
    phase::errors $r $f 4e-9
} -returnCodes error -result {no edges}

# ------------------------------------------------------------------------------
# Edges of waveforms
# ------------------------------------------------------------------------------
test rising-known {a ramp crosses half its swing at the known time} -body {
    # 0 to 0.7 V from 1 ns to 2 ns: 0.35 V at 1.5 ns
    format %.4g [phase::rising_edges {0 1e-9 2e-9 3e-9} {0 0 0.7 0.7} 0.35]
} -result {1.5e-09}

test rising-only {falling edges are not counted} -body {
    phase::rising_edges {0 1 2 3 4 5} {0 1 0 1 0 1} 0.5
} -result {0.5 2.5 4.5}

test rising-sine {edges of a 250 MHz sine sit at whole periods} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend times $t
        lappend values [expr {sin(2 * acos(-1) * 250e6 * $t)}]
    }
    lmap edge [phase::rising_edges $times $values 0.0] { format %.3f [expr {$edge * 1e9}] }
} -result {4.000}

test rising-mismatch {unequal columns fail} -body {
    phase::rising_edges {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {waveform has*}

test wrdata-known {two signals come back as columns} -body {
    set path [scratch_file "0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n"]
    phase::read_wrdata $path 2
} -result {{0 1e-12} {0.1 0.3} {0.2 0.4}}

test wrdata-garbled {a garbled value fails} -body {
    set path [scratch_file "0 0.1 0 0.2\n1e-12 nan 1e-12 0.4\n"]
    phase::read_wrdata $path 2
} -returnCodes error -match glob -result {*unreadable value nan}

test wrdata-short {a short row fails} -body {
    set path [scratch_file "0 0.1 0\n"]
    phase::read_wrdata $path 2
} -returnCodes error -match glob -result {*has 3 fields*}

test wrdata-missing {a missing file fails} -body {
    set path [scratch_file ""]
    file delete $path
    phase::read_wrdata $path 2
} -returnCodes error -match glob -result {couldn't open*}

file delete {*}$scratch

cleanupTests
