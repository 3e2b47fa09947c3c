# ------------------------------------------------------------------------------
# charge.test  --  zero crossing of the pump charge and its runs
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts charge.tcl]

# environment for the deck tests, restored at the end
set saved_env {}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_RFAC} {
    if {[info exists ::env($name)]} {
        lappend saved_env $name $::env($name)
    }
}
set ::env(SIGNOFF_HEADER) header.spice
set ::env(SIGNOFF_NETLIST) cells.spice
set ::env(SIGNOFF_VDD) 0.7
set ::env(SIGNOFF_RFAC) 1.0

# a pump of 50 uA whose charge crosses zero at +3 ps
proc line {phase} {
    expr {50e-6 * ($phase - 3e-12)}
}
set points {}
foreach phase {-10e-12 10e-12} {
    lappend points [list $phase [line $phase]]
}

# ------------------------------------------------------------------------------
# Zero crossing
# ------------------------------------------------------------------------------
test secant-known {a line through two points crosses zero at its known phase} -body {
    format %.3f [expr {[charge::secant -10e-12 [line -10e-12] 10e-12 [line 10e-12]] * 1e12}]
} -result {3.000}

test secant-order {the order of the two points does not matter} -body {
    list [format %.3f [expr {[charge::secant -10e-12 -0.4e-15 10e-12 0.6e-15] * 1e12}]] \
        [format %.3f [expr {[charge::secant 10e-12 0.6e-15 -10e-12 -0.4e-15] * 1e12}]]
} -result {-2.000 -2.000}

test zero-known {the bracketing pair gives the crossing} -body {
    format %.3f [expr {[charge::zero $points] * 1e12}]
} -result {3.000}

test zero-negative {a crossing at negative phase keeps its sign} -body {
    set shifted [list [list -10e-12 [expr {50e-6 * -3e-12}]] [list 10e-12 [expr {50e-6 * 17e-12}]]]
    format %.3f [expr {[charge::zero $shifted] * 1e12}]
} -result {-7.000}

test zero-pair {of three points the bracketing pair is used, in any order} -body {
    # 40 uA below zero phase and 60 uA above, crossing at +2 ps
    set bent [list {10e-12 0.48e-15} {-10e-12 -0.52e-15} {0 -0.12e-15}]
    format %.3f [expr {[charge::zero $bent] * 1e12}]
} -result {2.000}

test zero-none {no bracketing pair gives an empty result} -body {
    charge::zero [list [list 0 [line 0]] [list 2e-12 [line 2e-12]]]
} -result {}

test zero-wrong-sign {a charge that falls with phase fails} -body {
    charge::zero {{-10e-12 0.5e-15} {10e-12 -0.5e-15}}
} -returnCodes error -match glob -result {charge slope -50.0 uA*}

test zero-double {a slope of twice the limit fails} -body {
    charge::zero {{-10e-12 -2.1e-15} {10e-12 2.1e-15}}
} -returnCodes error -match glob -result {charge slope 210.0 uA*}

test zero-half {a slope of a fifth of the pump fails} -body {
    charge::zero {{-10e-12 -0.1e-15} {10e-12 0.1e-15}}
} -returnCodes error -match glob -result {charge slope 10.0 uA*}

test pump-corners {the pump current follows vdd / rfac} -body {
    set result {}
    foreach {vdd rfac} {0.7 1.0 0.665 1.2 0.735 0.8} {
        set ::env(SIGNOFF_VDD) $vdd
        set ::env(SIGNOFF_RFAC) $rfac
        lappend result [format %.2f [expr {[charge::pump_current] * 1e6}]]
    }
    set result
} -cleanup {
    set ::env(SIGNOFF_VDD) 0.7
    set ::env(SIGNOFF_RFAC) 1.0
} -result {50.00 39.58 65.62}

test zero-fast-corner {a slope of 110 uA passes at ff, where the pump gives 66 uA} -body {
    set ::env(SIGNOFF_VDD) 0.735
    set ::env(SIGNOFF_RFAC) 0.8
    format %.3f [expr {[charge::zero {{-10e-12 -1.3e-15} {10e-12 0.9e-15}}] * 1e12}]
} -cleanup {
    set ::env(SIGNOFF_VDD) 0.7
    set ::env(SIGNOFF_RFAC) 1.0
} -result {1.818}

test zero-typical-corner {the same slope fails at tt} -body {
    charge::zero {{-10e-12 -1.3e-15} {10e-12 0.9e-15}}
} -returnCodes error -match glob -result {charge slope 110.0 uA*25 to 100 uA expected}

test pump-missing {a missing rfac fails} -body {
    unset ::env(SIGNOFF_RFAC)
    charge::zero {{-10e-12 -0.5e-15} {10e-12 0.5e-15}}
} -cleanup {
    set ::env(SIGNOFF_RFAC) 1.0
} -returnCodes error -result {SIGNOFF_RFAC is not set to a positive number}

test zero-garbled {a garbled charge fails} -body {
    charge::zero {{-10e-12 -0.5e-15} {10e-12 nan}}
} -returnCodes error -match glob -result {unreadable point*}

test zero-short {a single point fails} -body {
    charge::zero {{-10e-12 -0.5e-15}}
} -returnCodes error -result {1 points, two or more needed}

test next-above {a crossing above both points is passed by the margin} -body {
    set low [list [list -10e-12 [line -20e-12]] [list 0 [line -10e-12]]]
    format %.3f [expr {[charge::next_phase $low 2e-12] * 1e12}]
} -result {15.000}

test next-below {a crossing below both points is passed the other way} -body {
    set high [list [list 0 [line 10e-12]] [list 10e-12 [line 20e-12]]]
    format %.3f [expr {[charge::next_phase $high 2e-12] * 1e12}]
} -result {-9.000}

# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------
test deck-seed {the seed comes before the header and mm = 1 after it} -body {
    set lines [split [charge::deck title {-10e-12 10e-12} 7] \n]
    set seed [lsearch $lines ".option seed=7"]
    set header [lsearch $lines ".include header.spice"]
    set mismatch [lsearch $lines ".param mm = 1"]
    expr {$seed > 0 && $seed < $header && $header < $mismatch}
} -result 1

test deck-nominal {without a seed the header's draw and mm stand} -body {
    set text [charge::deck title {0}]
    list [regexp {option seed} $text] [regexp {param mm} $text] [regexp {include header.spice} $text]
} -result {0 0 1}

test deck-phases {a negative phase delays ref and a positive one fb} -body {
    set lines [split [charge::deck title {-5e-12 8e-12}] \n]
    list [lsearch -inline $lines "alterparam dref = 5e-12"] [lsearch -inline $lines "alterparam dfb = 8e-12"]
} -result {{alterparam dref = 5e-12} {alterparam dfb = 8e-12}}

test figures-known {name = number lines are read} -body {
    charge::figures "Circuit: x\ncharge_1 = -6.5E-16\nstop_1 = 4e-10\n"
} -result {charge_1 -6.5E-16 stop_1 4e-10}

test figures-garbled {a garbled number fails} -body {
    charge::figures "charge_1 = nan\n"
} -returnCodes error -match glob -result {unreadable value*}

test fault-known {a simulator error is found} -body {
    charge::fault "note\nError: timestep too small\n"
} -result {Error: timestep too small}

test fault-gmin {a singular matrix warned about during gmin stepping is passed over} -body {
    charge::fault "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x.clk\n"
} -result {}

test fault-singular {a singular matrix that stops the run is found} -body {
    charge::fault "doAnalyses: singular matrix\n"
} -result {doAnalyses: singular matrix}

# charge::points with the simulator replaced by canned logs
rename charge::simulate real_simulate
proc charge::simulate {name text done} {
    return $::canned
}

test points-known {phases pair with their charges} -body {
    set ::canned {stop_1 4e-10 charge_1 -5e-16 probe_1 0.2 stop_2 4e-10 charge_2 6e-16 probe_2 0.2 charge_done 1}
    lindex [charge::points x {-10e-12 10e-12}] 0
} -result {{-10e-12 -5e-16} {10e-12 6e-16}}

test points-short-run {a run that stopped early fails} -body {
    set ::canned {stop_1 2e-10 charge_1 -5e-16 probe_1 0.2 charge_done 1}
    charge::points x {-10e-12}
} -returnCodes error -match glob -result {x: run 1 stopped at 200.0 ps}

test points-missing {a missing charge fails} -body {
    set ::canned {stop_1 4e-10 probe_1 0.2 charge_done 1}
    charge::points x {-10e-12}
} -returnCodes error -result {x: no charge_1}

test points-invalid {a charge left at its marker fails} -body {
    set ::canned {stop_1 4e-10 charge_1 -1e30 probe_1 0.2 charge_done 1}
    charge::points x {-10e-12}
} -returnCodes error -result {x: run 1 gave no charge}

test search-refined {a bracketing pair is refined by one more run at its secant} -body {
    proc charge::points {name phases {seed ""}} {
        set result {}
        foreach phase $phases {
            # 40 uA below zero phase and 60 uA above, crossing at +2 ps
            set charge [expr {$phase < 0 ? -0.12e-15 + 40e-6 * $phase : -0.12e-15 + 60e-6 * $phase}]
            lappend result [list $phase $charge]
        }
        list $result [lrepeat [llength $phases] 0.2]
    }
    lassign [charge::search x] offset points
    list [format %.3f [expr {$offset * 1e12}]] [llength $points]
} -result {2.000 3}

test search-moved {a probe that moves between runs fails} -body {
    proc charge::points {name phases {seed ""}} {
        set result {}
        set probes {}
        foreach phase $phases {
            lappend result [list $phase [expr {50e-6 * $phase}]]
            lappend probes [expr {0.2 + 1e6 * $phase}]
        }
        list $result $probes
    }
    charge::search x
} -returnCodes error -match glob -result {x: operating point moved*}

test search-far {an offset outside the first pair is reached past the secant} -body {
    proc charge::points {name phases {seed ""}} {
        set result {}
        foreach phase $phases {
            lappend result [list $phase [expr {50e-6 * ($phase - 23e-12)}]]
        }
        list $result [lrepeat [llength $phases] 0.2]
    }
    lassign [charge::search x] offset points
    list [format %.3f [expr {$offset * 1e12}]] [llength $points]
} -result {23.000 4}

# the real procedures back for the suites that follow
rename charge::simulate {}
rename real_simulate charge::simulate
source [file join $root scripts charge.tcl]

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
set raw "Title: t\nNo. Variables: 4\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(vctl)\tvoltage\n\t2\tv(n.xcp.nmsw#d)\tvoltage\n\t3\ti(vsup)\tcurrent\nValues:\n 0\t0.000000e+00\n\t3.5e-01\n\t1.0e-01\n\t-2.0e-05\n\n 1\t1e-12\n\t3.5e-01\n\t1.0e-01\n\t-2.0e-05\n"

test raw-known {node voltages of the first point, internal nodes and currents left out} -body {
    charge::raw_nodes $raw
} -result {vctl 3.5e-01}

test raw-garbled {a garbled value fails} -body {
    charge::raw_nodes [string map {3.5e-01 three} $raw]
} -returnCodes error -result {unreadable value "three" of v(vctl)}

test raw-short {a raw file cut inside its first point fails} -body {
    charge::raw_nodes [string range $raw 0 [expr {[string first "\t1.0e-01" $raw] - 1}]]
} -returnCodes error -match glob -result {raw file with 4 of 4 variables or a short first point}

test raw-missing {a file that is not a raw file fails} -body {
    charge::raw_nodes "Error: no such vector\n"
} -returnCodes error -result {raw file without its variables and values}

test deck-level {the operating point and its hints follow the level} -body {
    set charge::level 0.375
    set charge::nodeset {vctl 0.2625 xcp.vdmp 0.26}
    set lines [charge::circuit]
    set charge::level 0.5
    set charge::nodeset {}
    list [lsearch -inline -glob $lines ".ic v(vctl)*"] [lsearch -all -inline -glob $lines ".nodeset *"]
} -result {{.ic v(vctl)={0.375*vdd} v(vc1)={0.375*vdd}} {{.nodeset v(vctl)=0.2625} {.nodeset v(xcp.vdmp)=0.26}}}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_RFAC} {
    unset -nocomplain ::env($name)
}
array set ::env $saved_env
cleanupTests
