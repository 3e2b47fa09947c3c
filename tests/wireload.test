# ------------------------------------------------------------------------------
# wireload.test  --  margins of the wire load comparison
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wireload.tcl]

set benches {osc pfd spur loop}

proc case {name} {
    file join $::root tests cases wireload $name
}

# Include paths are read from the working directory, as make runs the script.
proc in_root {script} {
    set here [pwd]
    cd $::root
    set status [catch {uplevel 1 $script} result options]
    cd $here
    return -options $options $result
}

proc rows {} {
    in_root { wireload::read_rows [case config.toml] }
}

proc row {name} {
    foreach row [rows] {
        if {[dict get $row name] eq $name} { return $row }
    }
    error "no row $name"
}

proc results {first second} {
    wireload::compare [rows] [wireload::read_values [case $first]] [wireload::read_values [case $second]] $::benches
}

# name, state and rounded margin change of each result
proc summary {results} {
    set lines {}
    foreach result $results {
        set change [dict get $result change]
        if {$change ne ""} { set change [format %.3f $change] }
        lappend lines [list [dict get $result name] [dict get $result state] $change]
    }
    return $lines
}

proc rounded {pair} {
    lmap value $pair { if {$value eq ""} { string cat } else { format %.3f $value } }
}

# exit status and output of the script as make runs it
proc run {args} {
    in_root {
        set status [catch {exec tclsh [file join $::root scripts wireload.tcl] \
            -benches $::benches {*}$args 2>@1} output]
    }
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

# ------------------------------------------------------------------------------
# Configuration rows
# ------------------------------------------------------------------------------
test wireload-rows {included rows come first, and comments and arrays are passed over} -body {
    lmap row [rows] { dict get $row name }
} -result {floor ceiling window negative zero_floor shifting measured tight routed}

test wireload-row-keys {limits, unit and stretch of a row} -body {
    list [row ceiling] [row measured]
} -result {{name ceiling figure pfd.ceiling_ps max 50.0 unit ps} {name measured figure pfd.fallback_ps unit ps stretch 1}}

test wireload-rows-garbled {a limit that is not a number stops the reading} -body {
    wireload::read_rows [case garbled.toml]
} -returnCodes error -match glob -result {*garbled.toml:4: cannot read the value seven}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
test wireload-margin-min {a lower limit: value less limit, and its percent} -body {
    rounded [wireload::margin [row floor] 7.5]
} -result {0.500 7.143}

test wireload-margin-max {an upper limit: limit less value} -body {
    list [rounded [wireload::margin [row ceiling] 30]] [rounded [wireload::margin [row negative] -40]]
} -result {{20.000 40.000} {8.000 25.000}}

test wireload-margin-both {two limits: the nearer one binds} -body {
    list [rounded [wireload::margin [row window] 4.8]] [rounded [wireload::margin [row window] 3.9]]
} -result {{0.200 4.000} {0.400 11.429}}

test wireload-margin-zero {a limit of zero gives no percent} -body {
    rounded [wireload::margin [row zero_floor] 12]
} -result {12.000 {}}

test wireload-margin-sides {one value above a bound is inside a lower limit and outside an upper one} -body {
    set floor [dict create name floor min 7.0]
    set ceiling [dict create name ceiling max 7.0]
    list [rounded [wireload::margin $floor 7.5]] [rounded [wireload::margin $ceiling 7.5]] \
        [rounded [wireload::margin $floor 6.5]] [rounded [wireload::margin $ceiling 6.5]]
} -result {{0.500 7.143} {-0.500 -7.143} {-0.500 -7.143} {0.500 7.143}}

test wireload-margin-none {a row without limits has no margin} -body {
    wireload::margin [row measured] 26
} -result {{} {}}

test wireload-worst {the worst value is picked in either order} -body {
    list [wireload::worst [row floor] {7.9 7.1}] [wireload::worst [row floor] {7.1 7.9}] \
        [wireload::worst [row ceiling] {44.0 30.0}] [wireload::worst [row ceiling] {30.0 44.0}] \
        [wireload::worst [row window] {3.7 4.9}] [wireload::worst [row window] {4.9 3.7}]
} -result {7.1 7.1 44.0 44.0 4.9 4.9}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
test wireload-compare {margin changes, a lost row and a lost stretch row} -body {
    summary [results wl1.csv wl2.csv]
} -result {{floor ok -0.300} {ceiling ok -4.000} {window ok 0.200} {negative ok -4.000} {zero_floor ok -2.000} {shifting lost -2.500} {measured ok {}} {tight lost -6.000}}

test wireload-regained {a margin that turns positive at wl = 2 is marked as failing at wl = 1} -body {
    lrange [lindex [summary [results wl2.csv wl1.csv]] 5] 0 1
} -result {shifting fails}

test wireload-places {several places of a row give its worst} -body {
    set result [lindex [results two_places.csv wl1.csv] 2]
    list [dict get $result value1] [format %.3f [dict get $result margin1]]
} -result {4.9 0.100}

test wireload-missing-row {a row without a figure at wl = 2 is missing} -body {
    set result [lindex [results wl1.csv missing.csv] 2]
    list [dict get $result name] [dict get $result state] [dict get $result value2] [dict get $result change]
} -result {window missing {} {}}

test wireload-values-garbled {a values file that cannot be read stops the comparison} -body {
    lmap name {garbled_header.csv garbled_line.csv garbled_value.csv none.csv} {
        catch {wireload::read_values [case $name]} message
        regsub {^.*/} $message ""
    }
} -result {{garbled_header.csv: the header is not row,where,value,unit,netlist} {garbled_line.csv:3: cannot read the line} {garbled_value.csv:3: 34.0ps is not a number} none.csv}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
test wireload-run-lost {a lost row that binds fails the run, a lost stretch row does not} -body {
    lassign [run [case config.toml] [case wl1.csv] [case wl2.csv]] status output
    list $status [lindex [split $output \n] end] [regexp {(?n)^shifting .* lost$} $output] \
        [regexp {(?n)^tight .* lost, stretch$} $output]
} -result {1 {wireload: lost at wl = 2: shifting} 1 1}

test wireload-run-same {equal runs pass} -body {
    lassign [run [case config.toml] [case wl1.csv] [case wl1.csv]] status output
    list $status [llength [split $output \n]]
} -result {0 9}

test wireload-run-missing {a missing row fails the run} -body {
    lassign [run [case config.toml] [case wl1.csv] [case missing.csv]] status output
    list $status [lindex [split $output \n] end] [regexp {(?n)^window .* missing .*missing$} $output]
} -result {1 {wireload: no figure for window} 1}

test wireload-run-garbled {a garbled values file fails the run} -body {
    lassign [run [case config.toml] [case wl1.csv] [case garbled_line.csv]] status output
    list $status [string match "wireload: *garbled_line.csv:3: cannot read the line" $output]
} -result {1 1}

test wireload-run-markdown {the Markdown table has a row per result} -body {
    lassign [run -markdown [case config.toml] [case wl1.csv] [case wl1.csv]] status output
    list $status [lindex [split $output \n] 2]
} -result {0 {| floor | at least 7 GHz | 7.5 GHz (7.1 %) | 7.5 GHz (7.1 %) | +0 GHz |}}

cleanupTests
