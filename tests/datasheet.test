# ------------------------------------------------------------------------------
# datasheet.test  --  margins and report reading of the datasheet
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]

set cases [file join $root tests cases datasheet]

proc round {values} {
    lmap value $values { format %.4f $value }
}

proc case_judge {{values ""} {pending ""}} {
    set report [datasheet::read_report [file join $::cases report]]
    if {$values eq ""} {
        set values [datasheet::read_values [file join $::cases report spec values.csv]]
    }
    if {$pending eq ""} {
        set pending [datasheet::read_pending [file join $::cases pending]]
    }
    set config [datasheet::read_config [file join $::cases config.toml]]
    datasheet::judge $config $values $pending $report
}

proc status_of {results name} {
    set result [datasheet::row_result $results $name]
    list [dict get $result status] [dict get $result worst] [dict get $result reason]
}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
test margin-min {a min row: figure above its limit, in the unit and in percent} -body {
    lassign [datasheet::margin 7.8 7.0 ""] amount limit
    round [list $amount $limit [datasheet::percent $amount $limit GHz]]
} -result {0.8000 7.0000 11.4286}

test margin-max {a max row: limit above its figure} -body {
    lassign [datasheet::margin 32.5 "" 50] amount limit
    round [list $amount $limit [datasheet::percent $amount $limit ps]]
} -result {17.5000 50.0000 35.0000}

test margin-two-sided {a two-sided row takes the nearer limit} -body {
    list [round [datasheet::margin 4.9 3.5 5]] [round [datasheet::margin 3.6 3.5 5]]
} -result {{0.1000 5.0000} {0.1000 3.5000}}

test margin-negative {a figure past its limit keeps a negative margin} -body {
    lassign [datasheet::margin 52 "" 50] amount limit
    list [round [list $amount [datasheet::percent $amount $limit ps]]] [round [lindex [datasheet::margin 6.5 7 ""] 0]]
} -result {{-2.0000 -4.0000} -0.5000}

test margin-no-limit {a row without a limit has no margin} -body {
    datasheet::margin 26 "" ""
} -result {}

test percent-undefined {no percent of a zero limit or of a limit in decibels} -body {
    list [datasheet::percent 0.255 0 mV] [datasheet::percent 41.25 -32 dBc]
} -result {{} {}}

test worst-min-order {the lowest figure of a min row is the worst, in either order} -body {
    list [datasheet::worst {tt 9.3 ss 7.8} 7.0 ""] [datasheet::worst {tt 7.8 ss 9.3} 7.0 ""]
} -result {ss tt}

test worst-max-order {the highest figure of a max row is the worst, in either order} -body {
    list [datasheet::worst {tt 25.5 ss 32.5} "" 50] [datasheet::worst {tt 32.5 ss 25.5} "" 50]
} -result {ss tt}

test worst-two-sided {a two-sided row's worst corner is the one nearest either limit} -body {
    list [datasheet::worst {tt 4.3 ss 3.6 ff 4.8} 3.5 5] [datasheet::worst {tt 4.3 ss 4.95 ff 3.6} 3.5 5]
} -result {ss ss}

# ------------------------------------------------------------------------------
# Reading the report
# ------------------------------------------------------------------------------
test report-known {verdict, items and figures of the case report} -body {
    set report [datasheet::read_report [file join $cases report]]
    list [dict get $report name] [dict get $report verdict] [dict size [dict get $report items]] \
        [dict get $report items blind_zone status] [dict get $report figures spec.range_high]
} -result {lasova OPEN 7 fail 7.8}

test report-missing {a missing report folder fails} -body {
    datasheet::read_report [file join $cases no_such_report]
} -returnCodes error -match glob -result {no report folder: *no_such_report}

test report-missing-section {a report without its checks fails} -body {
    datasheet::read_report [file join $cases no_checks]
} -returnCodes error -match glob -result {*report.json has no checks section}

test report-not-json {a report that is not JSON fails} -setup {
    set folder [makeDirectory broken_report]
    makeFile "\{\"name\": \"lasova\", \"verdict\":" report.json $folder
} -body {
    datasheet::read_report $folder
} -cleanup {
    removeDirectory broken_report
} -returnCodes error -match glob -result {*report.json is not JSON*}

test values-known {figures by row and corner} -body {
    set values [datasheet::read_values [file join $cases report spec values.csv]]
    list [dict get $values kvco ss] [dict keys [dict get $values range_high]]
} -result {{4.9 GHz/V schematic} {tt ss}}

test values-garbled {a garbled figure fails, it does not give an empty table} -body {
    datasheet::read_values [file join $cases garbled spec values.csv]
} -returnCodes error -match glob -result {*values.csv:7: not understood: kvco,ss,4.9x,GHz/V,schematic}

test values-short-line {a line with a missing field fails} -setup {
    set path [makeFile "row,where,value,unit,netlist\nrange_high,tt,9.3,GHz" values.csv]
} -body {
    datasheet::read_values $path
} -cleanup {
    removeFile values.csv
} -returnCodes error -match glob -result {*values.csv:2: 4 fields, 5 expected*}

test values-empty {a values file with a header alone, or without its header, fails} -setup {
    set empty [makeFile "row,where,value,unit,netlist" empty.csv]
    set bare [makeFile "range_high,tt,9.3,GHz,schematic" bare.csv]
} -body {
    list [catch {datasheet::read_values $empty} message] $message [catch {datasheet::read_values $bare}]
} -cleanup {
    removeFile empty.csv
    removeFile bare.csv
} -match glob -result {1 {*empty.csv: no figures} 1}

test values-missing {a report without values.csv fails} -body {
    datasheet::read_values [file join $cases no_checks spec none.csv]
} -returnCodes error -match glob -result {missing file: *none.csv}

test pending-no-reason {a pending entry without a reason fails} -setup {
    set path [makeFile "# pending\nlasova:spec:pnr_setup\n" pending]
} -body {
    datasheet::read_pending $path
} -cleanup {
    removeFile pending
} -returnCodes error -match glob -result {*pending:2: an entry without a reason*}

test toml-refused {a line the reader does not know fails} -body {
    datasheet::parse_toml "name = \"tt\"\nvdd.low = 0.665\n" case.toml
} -returnCodes error -result {case.toml:2: not understood: vdd.low = 0.665}

test config-rows {specification rows first, then the project's, with their corners} -body {
    set config [datasheet::read_config [file join $cases config.toml]]
    list [lmap row [dict get $config rows] { list [dict get $row name] [dict get $row origin] }] \
        [dict get [lindex [dict get $config rows] end-1] corners] \
        [dict get [lindex [dict get $config corners] 1] params cfac]
} -result {{{range_high specification} {blind_zone specification} {kvco specification} {blind_zone_fallback specification} {bandwidth specification} {lock specification} {pnr_setup specification} {check_direction project}} tt 1.2}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
test judge-known {status, worst corner and reason of each kind of row} -body {
    set results [case_judge]
    lmap name {range_high blind_zone kvco blind_zone_fallback pnr_setup check_direction} {
        status_of $results $name
    }
} -result {{met ss {}} {{not met} ss {the reset path is too slow at ss}} {met ss {}} {measured {} {}} {{not measured} {} {the flow is not built yet}} {met tt {}}}

test judge-corners {per corner figure, margin and status of a failing max row} -body {
    set result [datasheet::row_result [case_judge] blind_zone]
    lmap corner [dict get $result figures] {
        lassign $corner where value amount share state
        list $where $value [format %.1f $amount] [format %.1f $share] $state
    }
} -result {{tt 25.5 24.5 49.0 met} {ss 52.0 -2.0 -4.0 {not met}}}

test judge-missing-figure {a row without a figure that pending does not list fails} -body {
    case_judge "" [dict create lasova:spec:blind_zone "the reset path is too slow at ss"]
} -returnCodes error -result {row pnr_setup has no figure at tt and signoff/pending does not list it}

test judge-missing-corner {a row missing one corner fails} -body {
    set values [datasheet::read_values [file join $cases report spec values.csv]]
    dict unset values range_high ss
    case_judge $values
} -returnCodes error -result {row range_high has no figure at ss and signoff/pending does not list it}

test judge-report-disagrees {a row the report passes but its figures fail is refused} -body {
    set values [datasheet::read_values [file join $cases report spec values.csv]]
    dict set values kvco ss {5.1 GHz/V schematic}
    case_judge $values
} -returnCodes error -result {row kvco: the report says pass, its figures give not met}

test judge-unknown-row {a figure of a row the limits do not hold fails} -body {
    set values [datasheet::read_values [file join $cases report spec values.csv]]
    dict set values overlap tt {60 % schematic}
    case_judge $values
} -returnCodes error -result {values.csv holds row overlap, which the limits do not}

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
proc row {about figure} {
    dict create name case about $about figure $figure
}

test source-about {the row's text names the source} -body {
    list [datasheet::row_source [row "Blind zone (transistors)" pfd.blind_fast_ps] {schematic schematic}] \
        [datasheet::row_source [row "Bandwidth, least over ratios (model)" model.bw_min_mhz] {schematic}] \
        [lindex [datasheet::row_source [row "Jitter at 7.0 GHz (model estimate)" jitter.rj_ps] {schematic}] 0]
} -result {{schematic {pfd bench}} {model {model bench, loop gain from transistor Kvco and pump currents}} estimate}

test source-loop {the loop bench is told apart figure by figure} -body {
    lmap figure {loop.check_last_err_ps loop.power_mw loop.lock_err_ps loop.step_err_pct} {
        datasheet::row_source [row "A loop figure" $figure] {schematic}
    }
} -result {{schematic {loop bench, check run}} {schematic {loop bench, check run}} {schematic {loop bench, settling run, oscillator and dividers fitted, the rest on transistors}} {model {loop bench, model run against the settling run}}}

test source-table {a row without a source in its text takes the bench's} -body {
    datasheet::row_source [row "Logic bench line coverage" logic.line_cov_pct] {configured}
} -result {model {logic bench, controller RTL around the model fitted at ss}}

test source-disagree {a row whose text and bench table disagree fails} -body {
    datasheet::row_source [row "Model agreement (transistors)" loop.step_err_pct] {schematic}
} -returnCodes error -result {row case: its text says schematic, the bench table model}

test source-unknown {a row of an unlisted bench without a source in its text fails} -body {
    datasheet::row_source [row "Settling time" sweep.settle_ns] {configured}
} -returnCodes error -result {row case: its text names no source and bench sweep has none listed}

test source-layout {a flow figure is a layout figure of the pnr bench} -body {
    datasheet::row_source [row "Setup slack" pnr.setup_slack_ns] {configured}
} -result {layout {pnr bench, OpenSTA on the routed controller at the slow and fast corners}}

test source-netlist {a transistor figure not simulated on the schematic fails} -body {
    datasheet::row_source [row "Blind zone (transistors)" pfd.blind_fast_ps] {schematic configured}
} -returnCodes error -result {row case: a transistor figure simulated on the configured netlist}

# ------------------------------------------------------------------------------
# Other inputs
# ------------------------------------------------------------------------------
test power-known {total power at each corner and blocks where printed} -body {
    datasheet::read_power [file join $cases report] {tt ss}
} -result {tt {total 1.885 blocks {}} ss {total 1.450 blocks {vco 0.900}}}

test power-missing {a corner without a loop log fails} -body {
    datasheet::read_power [file join $cases report] {tt ss ff}
} -returnCodes error -match glob -result {missing file: *loop/ff/command.log}

test interface-readme {the README gives the two port tables and the registers} -body {
    set tables [datasheet::interface [datasheet::read_text [file join $root README.md]]]
    list [lindex [dict get $tables pll] 0] [lindex [dict get $tables pll] 1 0 0] \
        [lindex [dict get $tables controller] 1 1 0] [lindex [dict get $tables registers] 0 0]
} -result {{Port Direction Function} {vdd, vss} rst_n Address}

test interface-missing {a README without the register table fails} -body {
    datasheet::interface "The top level `spice/lasova_pll.sp` has the ports below.\n\n| Port | Direction | Function |\n|---|---|---|\n| ref | in | reference |\n"
} -returnCodes error -result {README.md has no controller table}

test commit-inputs {a recorded input that differs from the commit fails} -body {
    datasheet::check_commit HEAD {build/netlist/pfd.spice 0000 bench/osc.sp 0000}
} -returnCodes error -result {the report's input bench/osc.sp differs from commit HEAD}

test commit-nothing-to-check {a report with no tracked input cannot name its commit} -body {
    datasheet::check_commit HEAD {build/netlist/pfd.spice 0000}
} -returnCodes error -result {the report records no tracked input to check commit HEAD against}

test escape-rst {text that reStructuredText would read as markup is escaped} -body {
    list [datasheet::escape {|mean| + 3 sigma, a_b fb_ *x*}] [datasheet::from_markdown {ties `vctl` to vmid}]
} -result {{\|mean\| + 3 sigma, a_b fb\_ \*x\*} {ties ``vctl`` to vmid}}

# ------------------------------------------------------------------------------
# Spans of the description
# ------------------------------------------------------------------------------
proc figures {name unit args} {
    dict create name $name unit $unit figures [lmap {where value} $args { list $where $value }]
}

set zones [list [figures fast ps tt 25.5 ss 32.5 ff 19.5] [figures fallback ps tt 26 ss 35.5 ff 20] \
    [figures over ps tt 5.489 ss 5.697 ff 3.961] [figures one us ss 0.472] [figures hz Hz tt 6e9 ff 7e9] \
    [figures short ps tt 26 ss 35.5] [figures edge ps tt 1.5 ss 0 ff 2] [figures slow ps tt 28 ss 33 ff 20]]

test span-known {least and greatest figure of a row, or the one figure} -body {
    list [datasheet::span $zones fast] [datasheet::span $zones one]
} -result {{19.5 to 32.5 ps} {0.472 us}}

test gap-known {how far one row lies above another, corner by corner, not the gap of the spans} -body {
    list [datasheet::gap_span $zones fast fallback] [datasheet::gap_span $zones fast slow]
} -result {{0.5 to 3 ps} {0.5 to 2.5 ps}}

test gap-order {a row below the other at any corner fails, in either order} -body {
    list [catch {datasheet::gap_span $zones fallback fast} message] $message
} -result {1 {row fast does not lie above row fallback at tt}}

test gap-corners {rows with figures at different corners fail, in either order} -body {
    list [catch {datasheet::gap_span $zones short fallback} one] $one \
        [catch {datasheet::gap_span $zones fallback short} two] $two
} -result {1 {rows short and fallback have figures at different corners} 1 {rows fallback and short have figures at different corners}}

test gap-unit {rows in different units fail} -body {
    datasheet::gap_span $zones hz fallback
} -returnCodes error -result {rows hz and fallback differ in unit}

test positive-known {a row above zero at every corner} -body {
    datasheet::positive_span $zones over
} -result {3.961 to 5.697 ps}

test positive-zero {a row at zero at one corner fails} -body {
    datasheet::positive_span $zones edge
} -returnCodes error -result {row edge is not above zero at ss}

test span-missing-row {a row the report lacks fails} -body {
    datasheet::gap_span $zones fast over_delta
} -returnCodes error -result {no row over_delta}

test main-missing-report {the generator fails on a missing report and writes nothing} -body {
    set output [file join [temporaryDirectory] datasheet.rst]
    list [catch {datasheet::main [list [file join $cases no_such_report] $output]} message] $message [file exists $output]
} -match glob -result {1 {no report folder: *no_such_report} 0}

cleanupTests
