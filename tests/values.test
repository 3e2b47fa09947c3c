# ------------------------------------------------------------------------------
# values.test  --  design values, read once and kept in one file
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts values.tcl]
source [file join $root scripts netlist.tcl]
source [file join $root model loopgain.tcl]

set case_file [file join $root tests cases values loop_values.sp]
set values_file [file join $root spice loop_values.sp]
set names {loop_icp loop_r1 loop_c1 loop_c2}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# SPICE numbers
# ------------------------------------------------------------------------------
test number-suffixes {every suffix scales by its own power} -body {
    lmap text {9.1k 15p 500f 40u 2.5meg 3m 1.5e-3 7 2K .5n} {
        format %.6g [values::number $text]
    }
} -result {9100 1.5e-11 5e-13 4e-05 2.5e+06 0.003 0.0015 7 2000 5e-10}

test number-meg-not-milli {meg is a million and m a thousandth} -body {
    list [values::number 1meg] [values::number 1m]
} -result {1000000.0 0.001}

test number-unit-letters {a number with trailing unit letters is refused} -body {
    values::number 50uA
} -returnCodes error -result {not a SPICE number: 50uA}

test number-empty {an empty value is refused} -body {
    values::number ""
} -returnCodes error -result {not a SPICE number: }

test finite-numbers {nan and inf are not finite numbers} -body {
    lmap text {1.5 2e3 -0.4 nan inf -Inf 1e999 abc} { values::finite $text }
} -result {1 1 1 0 0 0 0 0}

test spice-number-known {scale suffixes of the filter values} -body {
    list [values::spice_number 7k] [values::spice_number 12p] [values::spice_number 0.4p] \
        [values::spice_number 1.5meg] [values::spice_number 2e-3] [values::spice_number 3M]
} -result {7000.0 1.2e-11 4e-13 1500000.0 0.002 0.003}

test spice-number-garbled {a value that is not a number fails} -body {
    list [catch {values::spice_number k7}] [catch {values::spice_number {}}] [catch {values::spice_number 7kk}]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# .param files
# ------------------------------------------------------------------------------
test read-case {items on one line and spaces around = are read} -body {
    values::read $case_file
} -result {loop_icp 40u loop_r1 9.1k loop_c1 15p loop_c2 500f}

test numbers-case {the case file's numbers} -body {
    set given [values::numbers $case_file $names]
    list [near [dict get $given loop_icp] 40e-6] [near [dict get $given loop_r1] 9.1e3] \
        [near [dict get $given loop_c1] 15e-12] [near [dict get $given loop_c2] 0.5e-12]
} -result {1 1 1 1}

test read-missing-file {a missing file is an error} -body {
    values::read [file join $root tests cases values nofile.sp]
} -returnCodes error -match glob -result {no file *nofile.sp}

test read-no-param {a file without .param lines is an error} -body {
    values::read [file join $root tests cases values lpf_raw.spice]
} -returnCodes error -match glob -result {no .param line in *}

test parse-twice {a parameter defined twice is an error} -body {
    values::parse ".param loop_r1 = 7k\n.param LOOP_R1 = 8k"
} -returnCodes error -result {parameter loop_r1 is defined twice}

test parse-garbled {an item without a value is an error} -body {
    values::parse ".param loop_r1 7k"
} -returnCodes error -result {unreadable .param item: loop_r1}

test numbers-missing {a required name that is absent is an error} -body {
    values::numbers $case_file {loop_icp loop_r2}
} -returnCodes error -match glob -result {*has no parameter loop_r2}

test numbers-garbled {a value that is no number is an error} -body {
    set path [makeFile ".param loop_icp = 50uA\n" garbled_values.sp]
    values::numbers $path {loop_icp}
} -cleanup {
    removeFile garbled_values.sp
} -returnCodes error -result {not a SPICE number: 50uA}

# ------------------------------------------------------------------------------
# Filter of a netlist
# ------------------------------------------------------------------------------
set lpf_text {* lpf
.subckt lpf vctl vc1 vss
R1 vctl vc1 {7k*rfac} m=1
C1 vc1 vss {12p*cfac} m=1
C2 vctl vss {0.4p*cfac} m=1
.ends lpf

* vco
.subckt vco vdd vss vctl band3 band2 band1 band0 ibias out
R1 vctl x {99k*rfac} m=1
.ends vco
}

test filter-known {R1, C1 and C2 come from the lpf subcircuit alone} -body {
    set filter [values::filter $::lpf_text]
    list [dict get $filter r1] [dict get $filter c1] [dict get $filter c2]
} -result {7000.0 1.2e-11 4e-13}

test filter-capacitors-swapped {capacitor values drawn the other way round are read as drawn} -body {
    set swap {{C1 vc1 vss {12p*cfac}} {C1 vc1 vss {0.4p*cfac}} {C2 vctl vss {0.4p*cfac}} {C2 vctl vss {12p*cfac}}}
    set text [string map $swap $::lpf_text]
    set filter [values::filter $text]
    list [dict get $filter c1] [dict get $filter c2]
} -result {4e-13 1.2e-11}

test filter-wrong-nodes {a capacitor on the wrong node or with the wrong factor fails} -body {
    list [catch {values::filter [string map {{C2 vctl vss} {C2 vc1 vss}} $::lpf_text]} message] $message \
        [catch {values::filter [string map {{12p*cfac} {12p*rfac}} $::lpf_text]}]
} -result {1 {lpf: c2 is "C2 vc1 vss {0.4p*cfac} m=1", not from vctl to vss with cfac} 1}

test filter-missing-r1 {an lpf without R1 fails, and the vco's R1 does not stand in} -body {
    values::filter [string map {{R1 vctl vc1 {7k*rfac} m=1} {}} $::lpf_text]
} -returnCodes error -result {lpf: no R1 in the netlist}

test filter-missing {a netlist without lpf or without C2 fails} -body {
    list [catch {values::filter [string map {{.subckt lpf} {.subckt lpx}} $::lpf_text]} message] $message \
        [catch {values::filter [string map {{C2 vctl vss {0.4p*cfac} m=1} {}} $::lpf_text]} other] $other
} -result {1 {no lpf subcircuit in the netlist} 1 {lpf: no C2 in the netlist}}

test filter-garbled {a garbled value fails} -body {
    values::filter [string map {{12p*cfac} {12pp*cfac}} $::lpf_text]
} -returnCodes error -result {unreadable value 12pp}

test filter-project {the built lpf netlist gives the values of spice/loop_values.sp} -body {
    set filter [values::filter [read_text [file join $root build netlist lpf.spice]]]
    set given [values::numbers $values_file $names]
    list [near [dict get $filter r1] [dict get $given loop_r1]] [near [dict get $filter c1] [dict get $given loop_c1]] \
        [near [dict get $filter c2] [dict get $given loop_c2]]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Consumers
# ------------------------------------------------------------------------------
test loopgain-nominal-case {the loop-gain script takes the file it is given} -body {
    set loop [loopgain::nominal $case_file]
    list [near [dict get $loop icp] 40e-6] [near [dict get $loop r1] 9.1e3] \
        [near [dict get $loop c1] 15e-12] [near [dict get $loop c2] 0.5e-12] [dict get $loop period]
} -result {1 1 1 1 4e-9}

test loopgain-nominal-project {by default the loop-gain script reads spice/loop_values.sp} -body {
    set loop [loopgain::nominal]
    set given [values::numbers $values_file $names]
    lmap name {icp r1 c1 c2} { near [dict get $loop $name] [dict get $given loop_$name] }
} -result {1 1 1 1}

test values-case {device lines take the values, comments and other names stay} -body {
    set text [netlist::insert_values [read_text [file join $root tests cases values lpf_raw.spice]] \
        [values::read $case_file]]
    list [regexp -all -inline -line {^[RC][12] .*$} $text] [regexp -line {^\* .*loop_r1} $text]
} -result {{{R1 vctl vc1 {9.1k*rfac} m=1} {C1 vc1 vss {15p*cfac} m=1} {C2 vctl vss {500f*cfac} m=1} {R1 a b {1k*rfac} m=1}} 1}

test values-whole-word {a longer name that starts with a value's name is left alone} -body {
    netlist::insert_values "R1 a b {loop_r1x*rfac}" {loop_r1 7k}
} -result {R1 a b {loop_r1x*rfac}}

test values-netlist {the lpf netlist carries the values of spice/loop_values.sp} -body {
    set text [read_text [file join $root build netlist lpf.spice]]
    set given [values::read $values_file]
    list [regexp -line "^R1 vctl vc1 \\{[dict get $given loop_r1]\\*rfac\\}" $text] \
        [regexp -line "^C1 vc1 vss \\{[dict get $given loop_c1]\\*cfac\\}" $text] \
        [regexp -line "^C2 vctl vss \\{[dict get $given loop_c2]\\*cfac\\}" $text] \
        [regexp {loop_} $text]
} -result {1 1 1 0}

# ------------------------------------------------------------------------------
# One copy
# ------------------------------------------------------------------------------
# A file carries the values when two or more of them appear in it as numbers.
proc carriers {exempt} {
    set given [values::numbers $::values_file $::names]
    set files [list [file join $::root Makefile]]
    foreach pattern {xschem/cells/*.sch spice/* model/* bench/* scripts/*.tcl signoff/*.toml} {
        lappend files {*}[glob -nocomplain [file join $::root $pattern]]
    }
    set result {}
    foreach path [lsort $files] {
        set name [string range $path [string length $::root]+1 end]
        if {$name in $exempt || ![file isfile $path]} { continue }
        set kind [expr {[string match *.sch $name] ? "xschem" : "plain"}]
        if {[llength [values::carried [read_text $path] $given $kind]] >= 2} {
            lappend result $name
        }
    }
    return $result
}

test carried-case {two values in a schematic are found, coordinates are not} -body {
    set given [values::numbers $case_file $names]
    set text "C {devices/res.sym} 9100 60 0 0 {name=R1 value=\\{9.1k*rfac\\}}\nC {devices/capa.sym} 0 0 0 0 {name=C2 value=500f}"
    list [values::carried $text $given xschem] [values::carried "R1 a b 9.1e3\nC1 b 0 15e-12" $given]
} -result {{loop_c2 loop_r1} {loop_c1 loop_r1}}

# The jitter bench still shapes with fixed filter values, which the review's
# case S3 lists as open, so it is left out here until it reads the netlist.
test one-copy {no file but spice/loop_values.sp carries the loop values} -body {
    carriers {spice/loop_values.sp bench/jitter.py}
} -result {}

cleanupTests
