# ------------------------------------------------------------------------------
# osc.test  --  supply pushing of the oscillator bench
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases osc]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Stand-in runs
# ------------------------------------------------------------------------------
# The whole bench runs as signoff writes it, a header above the deck without its
# title line, on behavioural cells. The kit devices that load the pump reference
# are left out, because they took most of the run's time. The stand-in bias
# sinks its own reference current.
proc deck {push gain} {
    set bench [read_text [file join $::root bench osc.sp]]
    set include {$ROOT/build/netlist/drivers.spice}
    if {[string first $include $bench] < 0} { error "bench/osc.sp does not include the bench drivers" }
    set body {}
    foreach line [lrange [split [string map [list $include [file join $::cases drivers.spice]] $bench] \n] 1 end] {
        if {![string match N* $line]} { lappend body $line }
    }
    set header [list "* osc stand-in at tt" ".option seed=1" ".temp 25" \
        ".param vdd=0.7 rfac=1.0 cfac=1.0 wl=1 vtsig=0.01 mm=0" \
        ".param push=$push gain=$gain" \
        ".include [file join $::cases cells.spice]"]
    return "[join $header \n]\n[join $body \n]\n"
}

# figures and messages of one run
proc simulate {push gain} {
    set folder [makeDirectory osc_run]
    set init [list "set num_threads=1" "set ng_nomodcheck" "set numdgt=10"]
    foreach {name content} [list run.sp [deck $push $gain] .spiceinit "[join $init \n]\n"] {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $content
        close $handle
    }
    if {[auto_execok ngspice] eq ""} { error "ngspice is not installed" }
    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp 2>@1} output
    cd $here
    removeDirectory osc_run

    set figures [dict create]
    set messages {}
    foreach line [split $output \n] {
        if {[regexp {^osc: (.*)$} $line -> message]} {
            lappend messages $message
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $figures $messages]
}

proc figure {result name} {
    set figures [lindex $result 0]
    if {![dict exists $figures $name]} { return none }
    return [dict get $figures $name]
}

# 1 where a figure lies within tolerance of its expected value, else the figure
proc near {result name expected tolerance} {
    set value [figure $result $name]
    if {$value ne "none" && abs($value - $expected) <= $tolerance} { return 1 }
    return $value
}

# Band 5 runs at 10.5 GHz / 1.08^5 = 7.146 GHz at the window centre, so with a
# gain of 4.5 GHz/V it reaches 7.0 GHz at 0.35 - 0.146/4.5 V. A gain of
# 0.5 GHz/V leaves 7.0 GHz outside its middle half.
set lock [expr {0.35 + (7.0 - 10.5 / pow(1.08, 5)) / 4.5}]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Within 2 %, so a factor of 2 or a lost sign fails
test osc-push-positive {a supply pushing of +2 GHz/V at the lock point} -body {
    set result [simulate 2e9 4.5e9]
    list [figure $result band_7g] [near $result vctl_lock_v $lock 1e-3] \
        [near $result f_lock_ghz 7.0 0.005] \
        [near $result supply_pushing_ghz_per_v 2.0 0.04] \
        [near $result supply_pushing_signed_ghz_per_v 2.0 0.04] \
        [near $result supply_pushing_drift_pct 0 0.01] [lindex $result 1]
} -result {5 1 1 1 1 1 {}}

test osc-push-negative {a supply pushing of -3 GHz/V keeps its sign apart} -body {
    set result [simulate -3e9 4.5e9]
    list [near $result supply_pushing_ghz_per_v 3.0 0.06] \
        [near $result supply_pushing_signed_ghz_per_v -3.0 0.06] [lindex $result 1]
} -result {1 1 {}}

# ------------------------------------------------------------------------------
# No figure
# ------------------------------------------------------------------------------
test osc-push-outside {7.0 GHz outside the middle half gives no figure} -body {
    set result [simulate 2e9 0.5e9]
    list [figure $result band_7g] [figure $result supply_pushing_ghz_per_v] \
        [figure $result supply_pushing_signed_ghz_per_v] [lindex $result 1]
} -result {5 none none {{7.0 GHz lies outside the middle half of band 5, so no supply pushing}}}

cleanupTests
