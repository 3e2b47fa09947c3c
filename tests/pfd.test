# ------------------------------------------------------------------------------
# pfd.test  --  figures of the detector bench
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts relock_fit.tcl]

# The bench's own figure section runs on set zones and timing, so the tests
# need ngspice but no circuit of the detector.
set figures_section [join [relockfit::section \
    [relockfit::sections [split [fit::read_text [file join $root bench pfd.sp]] \n]] Figures] \n]

# ------------------------------------------------------------------------------
# Stand-in runs
# ------------------------------------------------------------------------------
# zones in ps in the bench's item order, -1 for a search that did not converge;
# T_D, T_res and the lock pulse in ps, -1 for one that was not measured
proc deck {zones td release pulse} {
    set lines [list "pfd figures stand-in" "r1 a 0 1k" "v1 a 0 0.7" ".control" \
        "let invalid = -1e30" \
        "let points = 2" \
        "let phases = vector(2)" \
        "let charges = vector(2) * 0 + invalid" \
        "let degrees = vector(4) - 2" \
        "let gains = vector(4) * 0 + invalid" \
        "let power = -1" \
        "let blind = vector(8)"]
    set index 0
    foreach zone $zones {
        lappend lines "let blind\[$index\] = [expr {$zone < 0 ? -1 : $zone * 1e-12}]"
        incr index
    }
    foreach {name value} [list tdvalue $td releasevalue $release pulsevalue $pulse] {
        lappend lines "let $name = [expr {$value < 0 ? -1 : $value * 1e-12}]"
    }
    lappend lines $::figures_section ".endc" ".end"
    return "[join $lines \n]\n"
}

proc simulate {zones td release pulse} {
    set folder [makeDirectory pfd_run]
    foreach {name content} [list run.sp [deck $zones $td $release $pulse] .spiceinit "set num_threads=1\n"] {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $content
        close $handle
    }
    if {[auto_execok ngspice] eq ""} { error "ngspice is not installed" }
    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp 2>@1} output
    cd $here
    removeDirectory pfd_run

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# the named figures to 0.01 ps, "none" for one not printed
proc pick {figures names} {
    lmap name $names {
        if {[dict exists $figures $name]} {
            format %.2f [dict get $figures $name]
        } else {
            string cat none
        }
    }
}

set timing {td_ps reset_release_ps delta_ps lock_pulse_ps}
set zones {blind_fast_ps blind_fallback_ps fast_over_delta_ps fallback_over_delta_ps}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# T_D 31.3 ps, release 51.3 ps and a lock pulse of 29.7 ps, shorter than T_D as
# at every corner, so that a delta taken from the pulse would turn negative
test pfd-timing-known {delta is the release less T_D, and the lock pulse has its own name} -body {
    pick [simulate {25.5 25 22.5 22 27 26.5 25 24.5} 31.3 51.3 29.7] $timing
} -result {31.30 51.30 20.00 29.70}

test pfd-zones-known {each mode's worst zone less delta} -body {
    pick [simulate {25.5 25 22.5 22 27 26.5 25 24.5} 31.3 51.3 29.7] $zones
} -result {25.50 27.00 5.50 7.00}

test pfd-zones-below {a zone under delta keeps its sign} -body {
    pick [simulate {18 17.5 16 15 19 19 17 17} 31.3 51.3 29.7] $zones
} -result {18.00 19.00 -2.00 -1.00}

test pfd-zones-order {the worst zone is found wherever it lies in its mode} -body {
    list [pick [simulate {22 22.5 25 25.5 24.5 25 26.5 27} 31.3 51.3 29.7] $zones] \
        [pick [simulate {22 25.5 22.5 25 26.5 27 24.5 25} 31.3 51.3 29.7] $zones]
} -result {{25.50 27.00 5.50 7.00} {25.50 27.00 5.50 7.00}}

# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
test pfd-zone-missing {a search that did not converge leaves no zone figure} -body {
    list [pick [simulate {25.5 25 -1 22 27 26.5 25 24.5} 31.3 51.3 29.7] $zones] \
        [pick [simulate {25.5 25 22.5 22 27 26.5 25 -1} 31.3 51.3 29.7] $zones]
} -result {{none none none none} {none none none none}}

test pfd-td-missing {without T_D no delta and no zone against it} -body {
    pick [simulate {25.5 25 22.5 22 27 26.5 25 24.5} -1 51.3 29.7] [list {*}$timing {*}$zones]
} -result {none none none 29.70 25.50 27.00 none none}

test pfd-release-missing {without the release no delta and no zone against it} -body {
    pick [simulate {25.5 25 22.5 22 27 26.5 25 24.5} 31.3 -1 29.7] [list {*}$timing {*}$zones]
} -result {none none none 29.70 25.50 27.00 none none}

test pfd-release-early {a release before T_D gives no delta} -body {
    pick [simulate {25.5 25 22.5 22 27 26.5 25 24.5} 51.3 31.3 29.7] [list {*}$timing {*}$zones]
} -result {none none none 29.70 25.50 27.00 none none}

cleanupTests
