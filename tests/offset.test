# ------------------------------------------------------------------------------
# offset.test  --  statistics of the static phase error
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench offset.tcl]

proc rounded {stats} {
    set result {}
    foreach key {mean sigma three_sigma worst worst_index} {
        lappend result $key [format %.4g [dict get $stats $key]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test statistics-known {mean, sample sigma and |mean| + 3 sigma} -body {
    # mean 2, squares 4 + 0 + 4 + 0 over n - 1 = 3
    rounded [offset::statistics {0 2 4 2}]
} -result {mean 2 sigma 1.633 three_sigma 6.899 worst 4 worst_index 2}

test statistics-negative-mean {a negative mean adds by its magnitude} -body {
    rounded [offset::statistics {-1 -3}]
} -result {mean -2 sigma 1.414 three_sigma 6.243 worst 3 worst_index 1}

test worst-first {the larger magnitude wins when it comes first} -body {
    dict get [offset::statistics {-5 1}] worst_index
} -result 0

test worst-last {the larger magnitude wins when it comes last} -body {
    dict get [offset::statistics {1 -5}] worst_index
} -result 1

test worst-sign {a negative worst is reported by its magnitude and sign} -body {
    set stats [offset::statistics {2 -7 6}]
    list [dict get $stats worst] [dict get $stats worst_signed]
} -result {7 -7}

test statistics-scale {values in seconds keep their scale} -body {
    format %.3f [expr {[dict get [offset::statistics {1e-12 3e-12}] three_sigma] * 1e12}]
} -result {6.243}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
test statistics-garbled {a garbled value fails} -body {
    offset::statistics {1 two 3}
} -returnCodes error -result {unreadable value "two"}

test statistics-nan {a nan fails} -body {
    offset::statistics {1 nan 3}
} -returnCodes error -result {unreadable value "nan"}

test statistics-short {a single seed fails} -body {
    offset::statistics {1}
} -returnCodes error -result {1 values, two or more needed}

test statistics-empty {no seeds fail} -body {
    offset::statistics {}
} -returnCodes error -result {0 values, two or more needed}

# ------------------------------------------------------------------------------
# Worst of the three levels
# ------------------------------------------------------------------------------
proc levels {args} {
    set result {}
    foreach {name value} $args {
        dict set result $name [dict create three_sigma $value worst [expr {$value / 2}]]
    }
    return $result
}

test level-worst-first {the largest value wins when its level comes first} -body {
    offset::worst_level [levels vlo 9e-12 vmid 4e-12 vhi 6e-12] three_sigma
} -result {vlo 9e-12}

test level-worst-last {the largest value wins when its level comes last} -body {
    offset::worst_level [levels vlo 6e-12 vmid 4e-12 vhi 9e-12] three_sigma
} -result {vhi 9e-12}

test level-worst-middle {the middle level can be the worst} -body {
    offset::worst_level [levels vlo 2e-12 vmid 5e-12 vhi 3e-12] worst
} -result {vmid 2.5e-12}

test level-worst-equal {of equal values the first level is kept} -body {
    offset::worst_level [levels vlo 3e-12 vmid 3e-12 vhi 1e-12] three_sigma
} -result {vlo 3e-12}

test level-missing {a level without the figure fails} -body {
    offset::worst_level [dict create vlo {three_sigma 1e-12} vhi {worst 2e-12}] three_sigma
} -returnCodes error -result {level vhi has no three_sigma}

test level-garbled {a garbled figure fails} -body {
    offset::worst_level [dict create vlo {three_sigma 1e-12} vhi {three_sigma nan}] three_sigma
} -returnCodes error -result {unreadable three_sigma "nan" at level vhi}

test level-none {no levels fail} -body {
    offset::worst_level {} three_sigma
} -returnCodes error -result {no levels}

test main-environment {the bench fails outside signoff} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    offset::main
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

cleanupTests
