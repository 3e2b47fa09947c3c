# ------------------------------------------------------------------------------
# preset_check.test  --  lock figure against a moved preset
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts preset_check.tcl]

# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
test lock-figure-known {the lock figure is read in ps and returned in s} -body {
    set text "first_err_ps = 20.022\nfb_count = 40\nlock_err_ps = 1.234\nmodel_lock_err_ps = 0.870\n"
    format %.3f [expr {[preset::lock_figure $text] * 1e12}]
} -result {1.234}

test lock-figure-missing {a run that printed no lock figure fails} -body {
    preset::lock_figure "first_err_ps = 20.022\nmodel_lock_err_ps = 0.870\n"
} -returnCodes error -result {0 figures lock_err_ps, one expected}

test lock-figure-twice {a log with two lock figures fails} -body {
    preset::lock_figure "lock_err_ps = 1.234\nlock_err_ps = 1.300\n"
} -returnCodes error -result {2 figures lock_err_ps, one expected}

test lock-figure-garbled {a garbled or negative lock figure fails} -body {
    list [catch {preset::lock_figure "lock_err_ps = 1.2x\n"}] [catch {preset::lock_figure "lock_err_ps = nan\n"}] \
        [catch {preset::lock_figure "lock_err_ps = -1.0\n"}] [catch {preset::lock_figure "lock_err_ps =\n"}]
} -result {1 1 1 1}

test charges-known {the settling run's charge figures are read as printed} -body {
    set text "settling_charge_zero_fc = -0.01234\nsettling_charge_gain_ua = 47.500\nmodel_charge_zero_fc = 0.00045\n"
    append text "pump_icp_ua = 50.362\nlock_err_ps = 0.663\n"
    preset::charges $text
} -result {settling_charge_zero_fc -0.01234 model_charge_zero_fc 0.00045 settling_charge_gain_ua 47.500 pump_icp_ua 50.362}

test charges-missing {a run without its charge figures, or with one garbled, fails} -body {
    list [catch {preset::charges "lock_err_ps = 0.663\n"} message] $message \
        [catch {preset::charges "settling_charge_zero_fc = x\nsettling_charge_gain_ua = 47.5\nmodel_charge_zero_fc = 0\npump_icp_ua = 50\n"}]
} -result {1 {0 figures settling_charge_zero_fc, one expected} 1}

# ------------------------------------------------------------------------------
# Comparing runs
# ------------------------------------------------------------------------------
test compare-known {three figures within 1 ps give their spread} -body {
    format %.3f [expr {[preset::compare {-2 1.10e-12 0 1.234e-12 2 0.80e-12} 1e-12] * 1e12}]
} -result {0.434}

test compare-order {the spread does not depend on which run comes first} -body {
    list [format %.3f [expr {[preset::compare {-2 0.5e-12 0 1.2e-12 2 1.4e-12} 1e-12] * 1e12}]] \
        [format %.3f [expr {[preset::compare {-2 1.4e-12 0 1.2e-12 2 0.5e-12} 1e-12] * 1e12}]]
} -result {0.900 0.900}

test compare-moved {a figure 1.1 ps from another fails, wherever it stands} -body {
    list [catch {preset::compare {-2 1.0e-12 0 1.2e-12 2 2.1e-12} 1e-12} message] $message \
        [catch {preset::compare {-2 2.1e-12 0 1.2e-12 2 1.0e-12} 1e-12}] \
        [catch {preset::compare {-2 1.2e-12 0 2.3e-12 2 1.5e-12} 1e-12}]
} -result {1 {the lock figure moved by 1.100 ps with the preset, more than 1.000 ps} 1 1}

test compare-limit {a spread just under the limit passes and just over it fails} -body {
    list [catch {preset::compare {-2 1.0e-12 2 1.99e-12} 1e-12}] [catch {preset::compare {-2 1.0e-12 2 2.01e-12} 1e-12}]
} -result {0 1}

test compare-too-few {a single run or an odd list fails} -body {
    list [catch {preset::compare {0 1.0e-12} 1e-12}] [catch {preset::compare {-2 1.0e-12 0} 1e-12}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Whole check
# ------------------------------------------------------------------------------
set folder [makeDirectory preset_check]
proc write_log {name text} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# a run's log with its lock figure and charge figures
proc run_log {name lock {zero -0.01000}} {
    write_log $name "lock_err_ps = $lock\nsettling_charge_zero_fc = $zero\nsettling_charge_gain_ua = 47.500\n\
model_charge_zero_fc = 0.00045\npump_icp_ua = 50.362\n"
}

test main-known {three runs are printed and pass} -body {
    set arguments [list -2 [run_log minus.log 1.100] 0 [run_log zero.log 1.234 0.02000] 2 [run_log plus.log 0.800]]
    preset::main $arguments
} -output "preset -2 mV: lock_err_ps = 1.100, charge at zero error -0.01000 fC (model 0.00045 fC),\
    charge gain 47.500 uA (pump 50.362 uA)\npreset +0 mV: lock_err_ps = 1.234, charge at zero error 0.02000 fC\
    (model 0.00045 fC), charge gain 47.500 uA (pump 50.362 uA)\npreset +2 mV: lock_err_ps = 0.800, charge at zero\
    error -0.01000 fC (model 0.00045 fC), charge gain 47.500 uA (pump 50.362 uA)\nlock figure moved by 0.434 ps,\
    within 1.000 ps\n"

test main-failed-run {a run without a lock figure fails the check and is named} -body {
    preset::main [list -2 [run_log minus.log 1.100] 0 [write_log failed.log "loop: fb was lost\n"] \
        2 [run_log plus.log 0.800]]
} -returnCodes error -match glob -result {preset 0 mV (*failed.log): 0 figures lock_err_ps, one expected}

test main-missing-log {a missing log fails} -body {
    preset::main [list -2 [file join $folder none.log] 0 [run_log zero.log 1.234]]
} -returnCodes error -match glob -result {preset -2 mV (*none.log): couldn't open*}

removeDirectory preset_check
cleanupTests
