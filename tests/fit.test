# ------------------------------------------------------------------------------
# fit.test  --  model fit from block bench output
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fit.tcl]

proc case {name} {
    file join $::root tests cases fit $name
}

# The case files laid out as signoff leaves its runs, under the test folder.
# They are kept flat, because the project ignores spec/ folders and .log files.
proc corner_folder {} {
    set folder [file join [temporaryDirectory] fit_corner]
    file delete -force $folder
    foreach {source bench name} {osc_run.sp osc run.sp osc_points.txt osc osc_points.txt
            pfd_run.txt pfd run.log cp_run.txt cp run.log} {
        set place [file join $folder $bench spec $bench tt]
        file mkdir $place
        file copy [case $source] [file join $place $name]
    }
    return $folder
}

# ------------------------------------------------------------------------------
# Oscillator table
# ------------------------------------------------------------------------------
# Band b runs at 8 - 0.3 b GHz at vmid with 4 GHz/V over the whole window.
test tuning-bands {every band's four points are read} -body {
    set points [fit::tuning [fit::read_text [case osc_points.txt]]]
    list [dict size $points] [llength [dict get $points 15]]
} -result {16 4}

test band-line {frequency at vmid and gain of band 10} -body {
    set points [fit::tuning [fit::read_text [case osc_points.txt]]]
    lassign [fit::band_line [dict get $points 10] 0.7] frequency gain
    list [format %.6g $frequency] [format %.6g $gain]
} -result {5e+09 4e+09}

test band-line-wrong-supply {points of another supply have no middle half} -body {
    set points [fit::tuning [fit::read_text [case osc_points.txt]]]
    fit::band_line [dict get $points 0] 0.665
} -returnCodes error -result {no points at both ends of the middle half}

test band-line-falling {a band that slows with vctl is refused} -body {
    fit::band_line {{0.2625 6e9} {0.4375 5.9e9}} 0.7
} -returnCodes error -result {the band does not speed up with vctl}

test tuning-missing-band {a table without band 15 is refused} -body {
    set text [regsub -all -line {^15 .*$} [fit::read_text [case osc_points.txt]] {}]
    fit::tuning $text
} -returnCodes error -result {band 15 has no tuning points}

test tuning-garbled {a garbled point is refused} -body {
    fit::tuning "3 0.2625 nan"
} -returnCodes error -result {unreadable tuning point: 3 0.2625 nan}

test tuning-failed-level {a level that the bench left at -1 is refused} -body {
    fit::tuning "3 0.2625 -1"
} -returnCodes error -result {band 3 has no frequency at 0.2625 V}

# ------------------------------------------------------------------------------
# Detector, pump and preset
# ------------------------------------------------------------------------------
test figures-read {figures of a bench log} -body {
    set figures [fit::figures [fit::read_text [case pfd_run.txt]]]
    list [fit::figure $figures blind_fast_ps pfd] [fit::figure $figures lock_pulse_ps pfd]
} -result {25.5 80.0}

test figures-missing {a figure that the bench did not print is an error} -body {
    fit::figure [fit::figures [fit::read_text [case pfd_run.txt]]] td_ps pfd
} -returnCodes error -result {pfd printed no td_ps}

test figures-garbled {a garbled figure is an error} -body {
    fit::figure [fit::figures "lock_pulse_ps = 8O.0"] lock_pulse_ps pfd
} -returnCodes error -result {pfd printed a garbled lock_pulse_ps: 8O.0}

# A 0.4 ps lag of fb with 80 ps pulses and 50 uA needs 0.25 uA more sink
# than source; the sign follows the offset.
test pump-offset {offset current that gives the static offset} -body {
    list [format %.4g [fit::pump_offset 0.4e-12 80e-12 50e-6]] [format %.4g [fit::pump_offset -0.4e-12 80e-12 50e-6]]
} -result {-2.5e-07 2.5e-07}

test pump-offset-width {a pulse width that is not positive is refused} -body {
    fit::pump_offset 0.4e-12 0 50e-6
} -returnCodes error -result {the lock pulse width is not positive}

# 87.5 mV left at 1/e^4 of itself after 32 ns on 12 pF gives 32n / (4 x 12p).
test preset-resistance {switch resistance from the remaining error} -body {
    format %.2f [fit::preset_resistance 0.0875 [expr {0.0875 * exp(-4)}] 32e-9 12e-12]
} -result 666.67

test preset-no-error {no error left cannot be fitted} -body {
    fit::preset_resistance 0.0875 0 32e-9 12e-12
} -returnCodes error -match glob -result {the preset error 0 does not lie between*}

test corner-header {the corner parameters above the cells of a deck run} -body {
    fit::corner [fit::read_text [case osc_run.sp]]
} -result {vdd 0.7 rfac 1.0 cfac 1.0}

test corner-no-header {a deck without the cells line is refused} -body {
    fit::corner ".param vdd=0.7\n"
} -returnCodes error -result {the deck run holds no corner header}

test read-missing {a missing bench file is an error} -body {
    fit::read_text [case none.log]
} -returnCodes error -match glob -result {no file *none.log}

# ------------------------------------------------------------------------------
# Whole corner
# ------------------------------------------------------------------------------
# The preset leaves 0.201 mV of 0.175 V after 32 ns on 12 pF:
# 32n / (ln(0.175 / 0.000201) x 12p) = 393.9 ohm.
test run-corner {the fitted file of a corner folder} -setup {
    set folder [corner_folder]
} -body {
    set target [file join $folder model.sp]
    fit::run tt $folder $target
    set given [values::read $target]
    list [format %.4g [values::number [dict get $given fit_f10]]] \
        [format %.4g [values::number [dict get $given fit_k10]]] \
        [format %.4g [values::number [dict get $given fit_icp]]] \
        [format %.4g [values::number [dict get $given fit_ioff]]] \
        [format %.1f [values::number [dict get $given fit_rset]]] \
        [format %.4g [values::number [dict get $given fit_blind_fallback]]]
} -cleanup {
    file delete -force $folder
} -result {5e+09 4e+09 5e-05 -2.5e-07 393.9 2.6e-11}

test run-other-corner {a corner that has no runs in the folder is refused} -setup {
    set folder [corner_folder]
} -body {
    fit::run ss $folder [file join $folder model.sp]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {no file *spec/osc/ss/run.sp}

test run-no-cp {a folder without the cp run is refused} -setup {
    set folder [corner_folder]
    file delete -force [file join $folder cp]
} -body {
    fit::run tt $folder [file join $folder model.sp]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {no file *cp/spec/cp/tt/run.log}

cleanupTests
