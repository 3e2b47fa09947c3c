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
} -returnCodes error -result {0 lock figures, one expected}

test lock-figure-twice {a log with two lock figures fails} -body {
    preset::lock_figure "lock_err_ps = 1.234\nlock_err_ps = 1.300\n"
} -returnCodes error -result {2 lock figures, one expected}

test lock-figure-garbled {a garbled or negative lock figure fails} -body {
    list [catch {preset::lock_figure "lock_err_ps = 1.2x\n"}] [catch {preset::lock_figure "lock_err_ps = nan\n"}] \
        [catch {preset::lock_figure "lock_err_ps = -1.0\n"}] [catch {preset::lock_figure "lock_err_ps =\n"}]
} -result {1 1 1 1}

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

test main-known {three runs are printed and pass} -body {
    set arguments [list -2 [write_log minus.log "lock_err_ps = 1.100\n"] 0 [write_log zero.log "lock_err_ps = 1.234\n"] \
        2 [write_log plus.log "lock_err_ps = 0.800\n"]]
    preset::main $arguments
} -output "preset -2 mV: lock_err_ps = 1.100\npreset +0 mV: lock_err_ps = 1.234\npreset +2 mV: lock_err_ps = 0.800\nlock\
figure moved by 0.434 ps, within 1.000 ps\n"

test main-failed-run {a run without a lock figure fails the check and is named} -body {
    preset::main [list -2 [write_log minus.log "lock_err_ps = 1.100\n"] 0 [write_log failed.log "loop: fb was lost\n"] \
        2 [write_log plus.log "lock_err_ps = 0.800\n"]]
} -returnCodes error -match glob -result {preset 0 mV (*failed.log): 0 lock figures, one expected}

test main-missing-log {a missing log fails} -body {
    preset::main [list -2 [file join $folder none.log] 0 [write_log zero.log "lock_err_ps = 1.234\n"]]
} -returnCodes error -match glob -result {preset -2 mV (*none.log): couldn't open*}

removeDirectory preset_check
cleanupTests
