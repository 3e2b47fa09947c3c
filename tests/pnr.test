# ------------------------------------------------------------------------------
# pnr.test  --  report parsing of the place and route bench
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench pnr.tcl]

proc case_text {name} {
    pnr::read_text [file join $::root tests cases pnr $name]
}

proc ns {value} {
    format %.7f $value
}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
test pnr-slack-ps {a report in ps gives its slacks in ns} -body {
    set text [case_text sta_slow.rpt]
    list [ns [pnr::worst_slack $text max]] [ns [pnr::worst_slack $text min]]
} -result {0.2566792 0.0405608}

test pnr-slack-ns {a report already in ns is not scaled} -body {
    set text [case_text sta_ns.rpt]
    list [ns [pnr::worst_slack $text max]] [ns [pnr::worst_slack $text min]]
} -result {0.2567000 0.0406000}

test pnr-slack-negative {a negative slack keeps its sign} -body {
    set text [case_text sta_negative.rpt]
    list [ns [pnr::worst_slack $text max]] [ns [pnr::worst_slack $text min]]
} -result {-1.3907721 -0.0035000}

test pnr-worst-order {the worst of two corners, given in either order} -body {
    set slow [pnr::worst_slack [case_text sta_slow.rpt] min]
    set fast [pnr::worst_slack [case_text sta_fast.rpt] min]
    list [ns [pnr::worst [list $slow $fast]]] [ns [pnr::worst [list $fast $slow]]]
} -result {0.0182250 0.0182250}

test pnr-worst-negative {a negative corner is the worst} -body {
    set slow [pnr::worst_slack [case_text sta_slow.rpt] max]
    set bad [pnr::worst_slack [case_text sta_negative.rpt] max]
    list [ns [pnr::worst [list $slow $bad]]] [ns [pnr::worst [list $bad $slow]]]
} -result {-1.3907721 -1.3907721}

test pnr-worst-empty {no corner gives no worst} -body {
    pnr::worst {}
} -returnCodes error -match glob -result {no slack*}

test pnr-closed {slack of zero or more on both sides closes timing} -body {
    list [pnr::timing_closed 0.258 0.025] [pnr::timing_closed 0 0]
} -result {1 1}

test pnr-closed-setup {a negative setup slack fails, with either hold} -body {
    list [pnr::timing_closed -0.5318 0.025] [pnr::timing_closed -0.0001 -0.2]
} -result {0 0}

test pnr-closed-hold {a negative hold slack fails, whatever the setup} -body {
    list [pnr::timing_closed 0.258 -0.003] [pnr::timing_closed 5.0 -0.0001]
} -result {0 0}

test pnr-closed-garbled {a slack that is not a number fails} -body {
    pnr::timing_closed 0.258 nan-ish
} -returnCodes error -match glob -result {*not a number*}

test pnr-slack-no-units {a report without its time unit fails} -body {
    pnr::worst_slack [case_text sta_no_units.rpt] max
} -returnCodes error -match glob -result {*no single time unit*}

test pnr-slack-garbled {a garbled slack fails} -body {
    pnr::worst_slack [case_text sta_garbled.rpt] max
} -returnCodes error -match glob -result {*not a number*}

test pnr-slack-missing {a report without a hold slack fails} -body {
    pnr::worst_slack [case_text sta_garbled.rpt] min
} -returnCodes error -match glob -result {*no single worst min slack*}

test pnr-slack-unconstrained {the slack of no path fails} -body {
    pnr::worst_slack [case_text sta_unconstrained.rpt] max
} -returnCodes error -match glob -result {*no path is constrained*}

test pnr-slack-empty {an empty report fails} -body {
    pnr::worst_slack "" max
} -returnCodes error -match glob -result {*no single worst max slack*}

test pnr-unchecked {unclocked registers are found, a clean report has none} -body {
    list [llength [pnr::unchecked [case_text sta_unclocked.rpt]]] [llength [pnr::unchecked [case_text sta_slow.rpt]]]
} -result {2 0}

test pnr-report-missing {a report that was never written fails} -body {
    pnr::read_text [file join $root tests cases pnr sta_none.rpt]
} -returnCodes error -match glob -result {no report *}

# ------------------------------------------------------------------------------
# Routing and gate-level run
# ------------------------------------------------------------------------------
test pnr-route-last {the last iteration's count is taken} -body {
    list [pnr::route_violations [case_text route.log]] [pnr::route_violations [case_text route_left.log]]
} -result {0 4}

test pnr-route-cut {a log without a count fails} -body {
    pnr::route_violations [case_text route_cut.log]
} -returnCodes error -match glob -result {*no violation count*}

test pnr-gate-count {the failure count of a gate-level run} -body {
    list [pnr::gate_failures [case_text gate_pass.log]] [pnr::gate_failures [case_text gate_fail.log]]
} -result {0 3}

test pnr-gate-cut {a run that stopped early fails} -body {
    pnr::gate_failures [case_text gate_cut.log]
} -returnCodes error -match glob -result {*no single failure count*}

test pnr-gate-fit {the folder of the gate-level run's fit} -body {
    list [pnr::fit_source [case_text gate_pass.log]] [pnr::fit_source [case_text gate_fail.log]]
} -result {/work/build/pnr/gatesim/fit/spec/fit/ss /work/build/pnr/gatesim/fit/spec/fit/ss}

test pnr-gate-no-fit {a run that names no fit, or two, fails} -body {
    set text [case_text gate_pass.log]
    list [catch {pnr::fit_source [case_text gate_cut.log]} message] $message \
        [catch {pnr::fit_source "$text\nmodel fitted at ss in /tmp/other"} message] $message
} -result {1 {the gate-level run names no single fit} 1 {the gate-level run names no single fit}}

test pnr-gate-command {the gate-level run gets its folder and no other signoff variable} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    array set env {SIGNOFF_NETLIST /run/cells.spice SIGNOFF_DIR /run SIGNOFF_CORNER tt}
} -body {
    set command [pnr::gate_command /run/gatesim /flow/6_final.v]
    list [lrange $command 0 8] [string map [list $root ROOT] [lrange $command end-2 end]]
} -cleanup {
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    array set env $saved
} -result {{env -u SIGNOFF_CORNER -u SIGNOFF_DIR -u SIGNOFF_NETLIST SIGNOFF_DIR=/run/gatesim tclsh} {ROOT/bench/logic.tcl -netlist /flow/6_final.v}}

cleanupTests
