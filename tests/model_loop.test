# ------------------------------------------------------------------------------
# model_loop.test  --  decks of the behavioural model loop
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The model shares the namespace loop with the bench, and all.tcl runs every
# file in one interpreter, so the model is loaded into one of its own.
set model [interp create]
$model eval [list source [file join $root model model_loop.tcl]]
$model eval {proc loop::osdi {folder} { return [file join $folder vco.osdi] }}
set folder [makeDirectory model_loop]

proc fitted {args} {
    set config [$::model eval {set loop::settings}]
    dict set config out $::folder
    dict set config band 3
    dict set config fvco 7.0003e9
    dict set config kvco 4.47e9
    dict set config vctl 0.344183
    dict set config icp 48.5e-6
    dict set config ioff -1.2e-7
    dict set config ileak 3e-10
    dict set config rfac 1.2
    dict set config cfac 0.8
    dict set config tres 31.2e-12
    dict set config blind 42.3e-12
    foreach {name value} $args { dict set config $name $value }
    return $config
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# detector line of a run, its one blind zone in both of the model's slots
proc detector {tres blind} {
    return "^xpfd ref fb pc_en up dn lasova_model_pfd tres=$tres blind_fast=$blind blind_fallback=$blind gate=2.5e-12\$"
}

# ------------------------------------------------------------------------------
# Fitted oscillator, pump and filter
# ------------------------------------------------------------------------------
test fitted-band {the preset band runs at the fitted frequency and gain about the preset} -body {
    set setup [$model eval [list loop::write_deck [fitted]]]
    set text [read_text [dict get $setup deck]]
    list [regexp -line {^\+ f3  = 7.000300000e\+09  k3  = 4.470000000e\+09$} $text] \
        [regexp -line {^\+ vmid = 0.344183000  phase0 = 0.75$} $text] \
        [regexp -line {^\.ic v\(vctl\)=0.344183000 v\(vc1\)=0.344183000$} $text] \
        [regexp -line {^\+ count3=0 count2=1 count1=0 count0=0 start3=0 start2=0 start1=1 start0=1$} $text]
} -result {1 1 1 1}

test fitted-pump-filter {the measured pump and the cell's filter reach the deck with the corner factors} -body {
    set text [read_text [dict get [$model eval [list loop::write_deck [fitted r1 7000.0 c2 4e-13]]] deck]]
    list [regexp -line {^xcp up dn vctl lasova_model_cp icp=48.5e-6 ioff=-1.2e-7 ileak=3e-10$} $text] \
        [expr {[regexp -line {^xlpf vctl vc1 0 lasova_model_lpf r1=7000.0 c1=(\S+) c2=4e-13$} $text -> c1]
            && abs($c1 - 12e-12) < 1e-18}] \
        [regexp -line {^\.param vdd=0.7 rfac=1.2 cfac=0.8$} $text] \
        [regexp -line [detector 31.2e-12 42.3e-12] $text]
} -result {1 1 1 1}

test fitted-first-edge {the first reference edge leads the seventh oscillator edge's fb by the step} -body {
    set setup [$model eval [list loop::write_deck [fitted]]]
    # (7 - 0.75) / 7.0003 GHz + 21 ps - 20 ps = 892.8189 + 1 ps
    set lines [split [read_text [file rootname [dict get $setup deck]].ref] \n]
    list [format %.4f [expr {[dict get $setup first_ref] * 1e12}]] [lindex $lines 1] \
        [format %.4f [expr {[lindex $lines 3 0] * 1e9}]]
} -result {893.8189 {8.938188791908918e-10 1s} 4.8938}

test fitted-detector {a fitted blind zone of 19.5 ps reaches both of the model's slots} -body {
    set text [read_text [dict get [$model eval [list loop::write_deck [fitted tres 29.7e-12 blind 19.5e-12]]] deck]]
    regexp -line [detector 29.7e-12 19.5e-12] $text
} -result 1

test detector-missing {a run without a fitted reset time or blind zone fails} -body {
    list [catch {$model eval [list loop::write_deck [fitted tres {}]]} message] $message \
        [catch {$model eval [list loop::write_deck [fitted mode fallback blind {}]]} message] $message \
        [catch {$model eval [list loop::main [list -out $folder]]} message] $message
} -result {1 {no fitted detector tres for the fast mode} 1 {no fitted detector blind for the fallback mode}\
    1 {no fitted detector tres for the fast mode}}

# ------------------------------------------------------------------------------
# Timing from a fitted model
# ------------------------------------------------------------------------------
set fit_file [file join $root tests cases model_loop model.sp]

test fit-file-mode {each mode takes its own blind zone and the shared reset time} -body {
    list [$model eval [list loop::fitted_timing $fit_file fast]] [$model eval [list loop::fitted_timing $fit_file fallback]]
} -result {{tres 4.226000e-11 blind 3.250000e-11} {tres 4.226000e-11 blind 3.550000e-11}}

test fit-file-missing {a missing fit, a fit without the mode's blind zone or one that gives it twice fails} -body {
    set short [makeFile ".param fit_tres = 4.2e-11\n.param fit_blind_fast = 3.2e-11" short.sp]
    set twice [makeFile ".param fit_tres = 4.2e-11\n.param fit_tres = 4.3e-11\n.param fit_blind_fast = 3.2e-11" twice.sp]
    list [catch {$model eval [list loop::fitted_timing [file join $folder none.sp] fast]} message] \
        [string match {no fitted model: *} $message] \
        [catch {$model eval [list loop::fitted_timing $short fallback]} message] [string match *fit_blind_fallback* $message] \
        [catch {$model eval [list loop::fitted_timing $twice fast]} message] [string match {* 2 times, not once} $message]
} -cleanup {
    removeFile short.sp
    removeFile twice.sp
} -result {1 1 1 1 1 1}

test fitted-detector-bad {a fitted timing at or below the gates' 10 ps, or garbled, fails} -body {
    list [catch {$model eval [list loop::write_deck [fitted tres 10.5e-12]]} message] $message \
        [catch {$model eval [list loop::write_deck [fitted blind 3x]]}]
} -result {1 {detector tres 10.5e-12 s is not a number above the 10 ps of the model's gates} 1}

test fitted-garbled {a fitted oscillator without a gain or with a garbled preset fails} -body {
    list [catch {$model eval [list loop::write_deck [fitted kvco {}]]} message] $message \
        [catch {$model eval [list loop::write_deck [fitted vctl 0.34x]]}] \
        [catch {$model eval [list loop::write_deck [fitted fvco -7e9]]}]
} -result {1 {fitted oscillator: kvco  is not a positive number} 1 1}

test nominal-table {without a fit the band table and its own preset stay} -body {
    set setup [$model eval [list loop::write_deck [dict merge [$model eval {set loop::settings}] \
        [list out $folder band {} tres 42.3e-12 blind 32.5e-12]]]]
    set text [read_text [dict get $setup deck]]
    list [dict get $setup band] [regexp -line {^\+ f4  = 7.000000000e\+09  k4  = 4.000000000e\+09$} $text] \
        [regexp -line {^\+ vmid = 0.350000000  phase0 = 0.75$} $text] [format %.6f [dict get $setup vstart]]
} -result {4 1 1 0.350000}

interp delete $model
removeDirectory model_loop
cleanupTests
