# ------------------------------------------------------------------------------
# cosim_compare.test  --  trace and change comparison of two controllers
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cosim_compare.tcl]

set scratch {}
proc scratch_file {text} {
    set handle [file tempfile path]
    puts -nonewline $handle $text
    close $handle
    lappend ::scratch $path
    return $path
}

# ------------------------------------------------------------------------------
# Trace vectors
# ------------------------------------------------------------------------------
test vectors-known {one entry a change, the last line of a time standing for it} -body {
    set path [scratch_file "in 0 000\nout 0 xx1\nout 0 011\nin 5 100\nout 5 010\nout 5 011\nin 9 110\nout 9 111\n"]
    list [cosimcompare::vectors $path in] [cosimcompare::vectors $path out]
} -result {{{0 000} {5 100} {9 110}} {{0 011} {9 111}}}

test vectors-unknown-start {lines before the first known vector are dropped} -body {
    set path [scratch_file "out 0 xxx\nout 3 x01\nout 4 001\nout 7 101\n"]
    cosimcompare::vectors $path out
} -result {{4 001} {7 101}}

test vectors-bad {a garbled line, a missing file or no vector of the tag fails} -body {
    list [catch {cosimcompare::vectors [scratch_file "in 0 0a1\n"] in}] \
        [catch {cosimcompare::vectors [scratch_file "in 0.5 001\n"] in}] \
        [catch {cosimcompare::vectors [scratch_file "on 0 001\n"] in}] \
        [catch {cosimcompare::vectors /no/such/trace.txt in}] \
        [catch {cosimcompare::vectors [scratch_file "in 0 001\n"] out} message] $message
} -match glob -result {1 1 1 1 1 {* holds no out vector of known bits}}

test bits-known {each bit's changes from the vector's, top bit first} -body {
    cosimcompare::bits {{0 010} {5 011} {9 101}}
} -result {{{0 0} {9 1}} {{0 1} {9 0}} {{0 0} {5 1}}}

# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------
test match-same {equal lists within the tolerance give the largest gap and no difference} -body {
    cosimcompare::match {{10 1} {20 0} {30 1}} {{10 1} {21 0} {30 1}} 2
} -result {3 3 1.0 {}}

test match-value {a value that differs is named, in either order} -body {
    list [lindex [cosimcompare::match {{10 1} {20 0}} {{10 1} {20 1}} 2] 3] \
        [lindex [cosimcompare::match {{10 1} {20 1}} {{10 1} {20 0}} 2] 3]
} -result {{{20 0} {20 1}} {{20 1} {20 0}}}

test match-late {a change past the tolerance is named, not one within it} -body {
    list [lindex [cosimcompare::match {{10 1} {20 0}} {{10 1} {23 0}} 2] 3] \
        [lindex [cosimcompare::match {{10 1} {23 0}} {{10 1} {20 0}} 2] 3] \
        [lindex [cosimcompare::match {{10 1} {22 0}} {{10 1} {20 0}} 2] 3]
} -result {{{20 0} {23 0}} {{23 0} {20 0}} {}}

test match-count {an extra change in either list is named with both counts} -body {
    list [cosimcompare::match {{10 1} {20 0}} {{10 1}} 2] [cosimcompare::match {{10 1}} {{10 1} {20 0}} 2]
} -result {{2 1 0.0 {{20 0} {}}} {1 2 0.0 {{} {20 0}}}}

file delete -force {*}$scratch

cleanupTests
