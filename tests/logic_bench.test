# ------------------------------------------------------------------------------
# logic_bench.test  --  logic bench stimulus and result helpers
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench logic.tcl]

proc ns {time} {
    format %.3f [expr {$time * 1e9}]
}

proc events_ns {} {
    lmap event $logicbench::events { lassign $event time pin value; list [ns $time] $pin $value }
}

proc reset_bench {} {
    set logicbench::events {}
    set logicbench::reads {}
    set logicbench::checks {}
}

# Band b runs at 7.1 - 0.25 b GHz at vmid, so ratio r picks band 14 - 2 r.
proc linear_model {gain} {
    set table {}
    for {set band 0} {$band < 16} {incr band} {
        lappend table [list [expr {7.1e9 - 0.25e9 * $band}] $gain]
    }
    dict create vdd 1.0 vmid 0.5 table $table
}

# A node per bit of a value from a time on, 0 before
proc bus_nodes {names value time} {
    set nodes {}
    set bit [llength $names]
    foreach name $names {
        incr bit -1
        dict set nodes $name [list {0 0} [list $time [expr {($value >> $bit) & 1}]]]
    }
    return $nodes
}

set rdata {rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0}

# vset high 100-400 ns, 600-700 ns and from 900 ns; band 10 until 300 ns, then 12,
# 13 from 300.5 ns and 15 from 500 ns
set controls [dict create \
    vset  {{0 0} {100e-9 1} {400e-9 0} {600e-9 1} {700e-9 0} {900e-9 1}} \
    lock  {{0 0} {500e-9 1} {650e-9 0} {800e-9 1}} \
    band3 {{0 1}} \
    band2 {{0 0} {300e-9 1}} \
    band1 {{0 1} {300e-9 0} {500e-9 1}} \
    band0 {{0 0} {300.5e-9 1}} \
    p2    {{0 1}} \
    p1    {{0 0}} \
    p0    {{0 1} {200e-9 0}}]

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
test slot-known {half a cycle after the reference edge at or after a time} -body {
    lmap time {0.0 3e-9 3.001e-9 12.5e-6} { ns [logicbench::slot $time] }
} -result {3.000 3.000 7.000 12503.000}

test request-events {ratio and req together, req low a cycle later} -body {
    reset_bench
    logicbench::request 103e-9 5
    events_ns
} -result {{103.000 ratio 5} {103.000 req 1} {107.000 req 0}}

test write-events {we, address and data together, we low a cycle later} -body {
    reset_bench
    logicbench::write 103e-9 3 0x85
    events_ns
} -result {{103.000 we 1} {103.000 addr 3} {103.000 wdata 0x85} {107.000 we 0}}

test read-time {the address is set and rdata taken a quarter cycle later} -body {
    reset_bench
    logicbench::read 103e-9 9 status9
    list [events_ns] [ns [dict get $logicbench::reads status9]]
} -result {{{103.000 addr 9}} 104.000}

test codes-read {eight reads a cycle apart, one per ratio} -body {
    reset_bench
    set end [logicbench::codes_read 103e-9 stored]
    list [ns $end] [dict keys $logicbench::reads] [ns [dict get $logicbench::reads stored0]] \
        [ns [dict get $logicbench::reads stored7]] [lindex [events_ns] end]
} -result {135.000 {stored0 stored1 stored2 stored3 stored4 stored5 stored6 stored7} 104.000 132.000 {131.000 addr 7}}

test stimulus-valid {the bench's events make a valid pin file} -body {
    reset_bench
    logicbench::request 103e-9 5
    logicbench::write 111e-9 8 0x85
    logicbench::codes_read 119e-9 stored
    close [file tempfile path]
    closedloop::stimulus $path $logicbench::events
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    file delete $path
    llength $lines
} -result 13

# ------------------------------------------------------------------------------
# Reads of a run
# ------------------------------------------------------------------------------
test register-known {the value on rdata at the read's time} -body {
    reset_bench
    logicbench::read 103e-9 9 status9
    logicbench::register [bus_nodes $rdata 0x91 103.5e-9] status9
} -result 145

test register-unknown {an unknown rdata bit fails} -body {
    reset_bench
    logicbench::read 103e-9 9 status9
    set nodes [bus_nodes $rdata 0x91 103.5e-9]
    dict set nodes rdata4 {{0 0} {103.5e-9 x}}
    logicbench::register $nodes status9
} -returnCodes error -result {register read status9 gave an unknown value}

test band-and-ratio {band and ratio from their bits, top bit first} -body {
    list [logicbench::band $controls 100e-9] [logicbench::band $controls 400e-9] \
        [logicbench::ratio_p $controls 100e-9] [logicbench::ratio_p $controls 300e-9] \
        [logicbench::level $controls lock 500e-9]
} -result {10 13 5 4 1}

# ------------------------------------------------------------------------------
# Edges and band changes
# ------------------------------------------------------------------------------
test edges-known {rises or falls after the start of a window and up to its end} -body {
    list [logicbench::edges $controls lock 1 0 1e-6] [logicbench::edges $controls lock 0 0 1e-6] \
        [logicbench::edges $controls lock 1 500e-9 800e-9] [logicbench::edges $controls lock 1 500e-9 799e-9]
} -result {{500e-9 800e-9} 650e-9 800e-9 {}}

test edges-start-level {the level at the first row is no edge} -body {
    logicbench::edges [dict create clk_en {{0 1} {1e-6 0} {2e-6 1}}] clk_en 1 -1.0 3e-6
} -result 2e-6

test band-changes-known {each change of any bit, with the band just after it} -body {
    list [logicbench::band_changes $controls 0 1e-6] [logicbench::band_changes $controls 300e-9 1e-6] \
        [logicbench::band_changes $controls 500e-9 1e-6]
} -result {{{300e-9 12} {300.5e-9 13} {500e-9 15}} {{300.5e-9 13} {500e-9 15}} {}}

# ------------------------------------------------------------------------------
# Preset time
# ------------------------------------------------------------------------------
test longest-preset-order {the longest high time, whether it comes first or last} -body {
    # 300, 100 and 100 ns from 0 to 1 us; 100 and 600 ns from 450 ns to 1.5 us
    list [ns [logicbench::longest_preset $controls 0 1e-6]] \
        [ns [logicbench::longest_preset $controls 450e-9 1.5e-6]]
} -result {300.000 600.000}

test longest-preset-open-ends {vset high at the start or the end of the window counts from or to it} -body {
    list [ns [logicbench::longest_preset $controls 200e-9 650e-9]] \
        [ns [logicbench::longest_preset $controls 100e-9 650e-9]] \
        [ns [logicbench::longest_preset $controls 620e-9 950e-9]]
} -result {200.000 300.000 80.000}

test longest-preset-low {vset low over the whole window gives zero} -body {
    logicbench::longest_preset $controls 420e-9 590e-9
} -result 0.0

# ------------------------------------------------------------------------------
# Middle half
# ------------------------------------------------------------------------------
test inside-middle-known {vctl inside 3/8 to 5/8 of vdd, either side outside} -body {
    set samples {{0 0.3 0} {1e-6 0.7 0}}
    lmap time {0 0.15e-6 0.25e-6 0.5e-6 0.75e-6 0.85e-6} {
        lassign [logicbench::inside_middle $samples $time 1.0] inside vctl
        list $inside [format %.3f $vctl]
    }
} -result {{0 0.300} {0 0.360} {1 0.400} {1 0.500} {1 0.600} {0 0.640}}

test inside-middle-supply {the window scales with vdd} -body {
    set samples {{0 0.3 0} {1e-6 0.3 0}}
    list [lindex [logicbench::inside_middle $samples 0.5e-6 0.665] 0] \
        [lindex [logicbench::inside_middle $samples 0.5e-6 1.0] 0]
} -result {1 0}

test inside-middle-past-end {a time past the samples fails} -body {
    logicbench::inside_middle {{0 0.3 0} {1e-6 0.3 0}} 2e-6 1.0
} -returnCodes error -match glob -result {no analog sample at *}

# ------------------------------------------------------------------------------
# Band frequency
# ------------------------------------------------------------------------------
test frequency-known {a band's frequency moves with vctl by its gain} -body {
    format %.4g [logicbench::frequency [linear_model 2e9] 2 0.6]
} -result 6.8e+09

# ------------------------------------------------------------------------------
# Search candidates and the low scale
# ------------------------------------------------------------------------------
test candidates-clear {a band well clear of the target on both sides is the only candidate} -body {
    # N = 20: band 8 runs at 5.1 GHz, band 9 at 4.85 GHz
    logicbench::search_candidates [dict get [linear_model 2e9] table] 3
} -result 8

test candidates-either-side {a slower band within one count, or a kept band within one count above} -body {
    set slow {}
    set fast {}
    for {set band 0} {$band < 16} {incr band} {
        lappend slow [list [expr {7.1e9 - 0.25e9 * $band + ($band == 9 ? 0.1e9 : 0)}] 2e9]
        lappend fast [list [expr {7.1e9 - 0.25e9 * $band - ($band == 8 ? 0.06e9 : 0)}] 2e9]
    }
    list [logicbench::search_candidates $slow 3] [logicbench::search_candidates $fast 3]
} -result {{8 9} {7 8}}

test low-scale-known {the slowest candidate locks at 0.3125 vdd} -body {
    set model [linear_model 2e9]
    set scale [logicbench::low_scale $model 3]
    list [format %.5f $scale] [format %.4f [closedloop::lock_voltage [dict get $model table] 0.5 8 3 250e6 $scale]]
} -result {1.05820 0.3125}

test low-scale-out-of-range {a fastest candidate below 0.15 vdd fails} -body {
    set table {}
    for {set band 0} {$band < 16} {incr band} {
        lappend table [list [expr {7.1e9 - 0.25e9 * $band + ($band == 9 ? 0.1e9 : 0)}] 0.5e9]
    }
    logicbench::low_scale [dict create vdd 1.0 vmid 0.5 table $table] 3
} -returnCodes error -result {band 8 of N = 20 would lock at 12.5 mV, below 0.15 vdd}

# ------------------------------------------------------------------------------
# clk_en against lock at every reference edge
# ------------------------------------------------------------------------------
# Reference edges at 1 ns + k 4 ns; lock high from the edge at 9 ns to the edge
# at 21 ns, each output 10 ps after its edge.
set gating_lock {{0 0} {9.01e-9 1} {21.01e-9 0}}

test gating-with-lock {clk_en falling at the edge where lock falls passes} -body {
    logicbench::gating [dict create lock $gating_lock clk_en {{0 0} {13.01e-9 1} {21.01e-9 0}}] 0 40e-9
} -result {edges 10 falls 1 faults {}}

test gating-late {clk_en falling one edge after lock gives one fault at that edge} -body {
    set gated [logicbench::gating [dict create lock $gating_lock clk_en {{0 0} {13.01e-9 1} {25.01e-9 0}}] 0 40e-9]
    list [dict get $gated falls] [lmap time [dict get $gated faults] {ns $time}]
} -result {1 21.000}

test gating-early {clk_en rising before lock gives a fault, clk_en falling before lock none} -body {
    set early [logicbench::gating [dict create lock $gating_lock clk_en {{0 0} {5.01e-9 1} {17.01e-9 0}}] 0 40e-9]
    lmap time [dict get $early faults] {ns $time}
} -result 5.000

test gating-unknown {an unknown clk_en is a fault, an unknown lock with clk_en low is not} -body {
    set gated [logicbench::gating [dict create lock {{0 x} {9.01e-9 1}} clk_en {{0 0} {13.01e-9 x} {17.01e-9 0}}] 0 20e-9]
    lmap time [dict get $gated faults] {ns $time}
} -result 13.000

test gating-window {only the edges inside the window are sampled} -body {
    set gated [logicbench::gating [dict create lock $gating_lock clk_en {{0 0} {13.01e-9 1} {25.01e-9 0}}] 22e-9 40e-9]
    list [dict get $gated edges] [dict get $gated faults]
} -result {4 {}}

test gating-missing {a run without clk_en fails} -body {
    logicbench::gating [dict create lock $gating_lock] 0 40e-9
} -returnCodes error -result {no clk_en in the run's controls}

# ------------------------------------------------------------------------------
# bias_fast timing
# ------------------------------------------------------------------------------
# rst_n rises at 20 ns, so the edge at 21 ns samples it first and the reset
# leaves its two flops at 25 ns; the search presents band 8 at 1057 ns.
proc bias_run {changes} {
    set bands [bus_nodes {band3 band2 band1 band0} 15 11e-12]
    foreach name {band2 band1 band0} { dict lappend bands $name {1057.01e-9 0} }
    dict set bands bias_fast $changes
    return $bands
}

test bias-known {a fall 128 cycles after the release, the first band 130 cycles later} -body {
    logicbench::bias_timing [bias_run {{0 0} {11e-12 1} {537.01e-9 0}}] 20e-9
} -result {128 130}

test bias-late {a fall one cycle late moves both counts} -body {
    logicbench::bias_timing [bias_run {{0 0} {11e-12 1} {541.01e-9 0}}] 20e-9
} -result {129 129}

test bias-reset-low {bias_fast low in reset fails} -body {
    logicbench::bias_timing [bias_run {{0 0} {537.01e-9 0}}] 20e-9
} -returnCodes error -result {bias_fast is not high in reset}

test bias-no-fall {bias_fast that never falls, or rises again, fails} -body {
    list [catch {logicbench::bias_timing [bias_run {{0 0} {11e-12 1}}] 20e-9} message] $message \
        [catch {logicbench::bias_timing [bias_run {{0 0} {11e-12 1} {537.01e-9 0} {900e-9 1}}] 20e-9} message] \
        [string range $message 0 36]
} -result {1 {bias_fast changes 0 times after reset: } 1 {bias_fast changes 2 times after reset}}

test bias-between-edges {a fall between reference edges fails} -body {
    logicbench::bias_timing [bias_run {{0 0} {11e-12 1} {539e-9 0}}] 20e-9
} -returnCodes error -result {128.500 cycles is not a whole count}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
test check-list {each check keeps its case, name, pass as 0 or 1 and detail} -body {
    reset_bench
    logicbench::check calibration codes 1 "codes 14 12"
    logicbench::check calibration locked 0
    logicbench::check slow_n28 cal_fail 3 "cal_fail at 2.000 us"
    set logicbench::checks
} -result {{calibration codes 1 {codes 14 12}} {calibration locked 0 {}} {slow_n28 cal_fail 1 {cal_fail at 2.000 us}}}

test us-known {times in microseconds, none for a missing time} -body {
    list [logicbench::us 1.2346e-6] [logicbench::us ""]
} -result {1.235 none}

# ------------------------------------------------------------------------------
# Fitted model
# ------------------------------------------------------------------------------
set filter_case [file join $root tests cases logic_bench lpf.spice]
set filter_fit [dict create r1 7000.0 c1 12e-12 c2 0.4e-12 blind_fast 32e-12 blind_fallback 41e-12]

test filter-check-same {a netlist with the fit's R1, C1 and C2 passes} -body {
    logicbench::filter_check $filter_fit $filter_case
} -result {}

test filter-check-differs {another C1, or C1 and C2 swapped, fails naming the value} -body {
    list [catch {logicbench::filter_check [dict replace $filter_fit c1 11e-12] $filter_case} message] \
        [string map [list $filter_case NETLIST] $message] \
        [catch {logicbench::filter_check [dict replace $filter_fit c1 0.4e-12 c2 12e-12] $filter_case} message] \
        [string map [list $filter_case NETLIST] $message]
} -result {1 {the fit's c1 (1.1e-11) differs from 1.2e-11 in NETLIST} 1 {the fit's c1 (4e-13) differs from 1.2e-11 in NETLIST}}

test filter-check-no-filter {a netlist without the filter fails} -body {
    logicbench::filter_check $filter_fit [file join $root tests cases relock_fit pump_run.txt]
} -returnCodes error -result {no lpf subcircuit in the netlist}

test model-from-fit {the fit with the bench's step limit, and no single blind zone} -body {
    set model [logicbench::model $filter_fit]
    list [expr {[dict get $model max_step] == 200e-12}] [expr {[dict get $model blind_fast] == 32e-12}] \
        [dict exists $model blind]
} -result {1 1 0}

# A stand-in for signoff on the path: the first exits with an error, the second
# succeeds without writing the fit file.
proc fake_signoff {name status} {
    set folder [file join [temporaryDirectory] $name]
    file mkdir $folder
    set path [file join $folder signoff]
    set handle [open $path w]
    puts $handle "#!/bin/sh\necho \"fit: no lpf in the netlist\"\nexit $status"
    close $handle
    file attributes $path -permissions 0755
    return $folder
}

test fit-failed {a fit run that fails stops the bench with its log} -setup {
    set saved $env(PATH)
    set env(PATH) [fake_signoff fake_fail 1]:$saved
} -body {
    set folder [file join [temporaryDirectory] logic_fit_fail]
    list [catch {logicbench::fit $folder} message] [lindex [split $message \n] end]
} -cleanup {
    set env(PATH) $saved
    file delete -force [file join [temporaryDirectory] fake_fail] [file join [temporaryDirectory] logic_fit_fail]
} -result {1 {fit: no lpf in the netlist}}

test fit-no-file {a fit run that leaves no fit file fails} -setup {
    set saved $env(PATH)
    set env(PATH) [fake_signoff fake_quiet 0]:$saved
} -body {
    set folder [file join [temporaryDirectory] logic_fit_quiet]
    list [catch {logicbench::fit $folder} message] [string map [list $folder FOLDER] $message]
} -cleanup {
    set env(PATH) $saved
    file delete -force [file join [temporaryDirectory] fake_quiet] [file join [temporaryDirectory] logic_fit_quiet]
} -result {1 {no file FOLDER/fit/spec/fit/ss/fit.txt}}

# ------------------------------------------------------------------------------
# Options and report
# ------------------------------------------------------------------------------
close [file tempfile netlist]

test options-default {no option runs the RTL} -body {
    logicbench::options {}
} -result {netlist {}}

test options-netlist {-netlist takes an existing file} -body {
    expr {[dict get [logicbench::options [list -netlist $netlist]] netlist] eq [file normalize $netlist]}
} -result 1

test options-bad {an unknown option, a missing file name or a missing file fails} -body {
    list [catch {logicbench::options [list -netlist $netlist -coverage]} message] [lindex $message 0] \
        [catch {logicbench::options -netlist} message] $message \
        [catch {logicbench::options {-netlist /nonexistent/6_final.v}} message] $message
} -result {1 unknown 1 {-netlist needs a file} 1 {no netlist /nonexistent/6_final.v}}

test options-exit {the script stops with an error before any run on a bad option} -body {
    catch {exec tclsh [file join $root bench logic.tcl] -netlist 2>@1} message options
    set code [dict get $options -errorcode]
    list [lindex $code 0] [lindex $code 2] [lindex [split $message \n] 0]
} -result {CHILDSTATUS 1 {logic: -netlist needs a file}}

set report_checks {{calibration codes 1 {codes 13 11}} {fb_silent busy 0 {}}}

test report-netlist {without coverage the report gives no line coverage} -body {
    logicbench::report $report_checks 12.34 {}
} -output {calibration        codes                      pass codes 13 11
fb_silent          busy                       FAIL 
checks = 2
ngspice_cpu_s = 12.3
failures = 1
} -result 1

test report-rtl {with coverage the uncovered lines and the percentage are given} -body {
    logicbench::report [lrange $report_checks 0 0] 1.0 {percent 93.956 uncovered {{rtl/regs.sv:7 x <= 1;}}}
} -output {calibration        codes                      pass codes 13 11
not covered: rtl/regs.sv:7 x <= 1;
checks = 1
ngspice_cpu_s = 1.0
line_cov_pct = 93.96
failures = 0
} -result 0

file delete $netlist

reset_bench

cleanupTests
