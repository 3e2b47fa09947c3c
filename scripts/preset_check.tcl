#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# preset_check.tcl  --  lock figure against a moved preset
# ------------------------------------------------------------------------------
namespace eval preset {
    variable limit 1e-12
}

# one figure of a loop bench run's printed output, as printed
proc preset::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "(?:^|\[\\s.\])$name\\s*=\\s*(\\S+)" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "[llength $values] figures $name, one expected"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$name = $value is not a figure"
    }
    return $value
}

# lock_err_ps of one loop bench run, in seconds
proc preset::lock_figure {text} {
    set value [figure $text lock_err_ps]
    if {$value < 0} { error "lock_err_ps = $value is not a figure" }
    return [expr {$value * 1e-12}]
}

# Filter charge a cycle at zero phase error in the transistor settling run and in the
# model's pump, and the settling run's charge gain, which the model takes as Icp
proc preset::charges {text} {
    set result [dict create]
    foreach name {settling_charge_zero_fc model_charge_zero_fc settling_charge_gain_ua pump_icp_ua} {
        dict set result $name [figure $text $name]
    }
    return $result
}

# Largest move of the lock figure between any two runs; a move above the limit fails.
# runs: pairs of preset offset (mV) and lock figure (s)
proc preset::compare {runs limit} {
    if {[llength $runs] < 4 || [llength $runs] % 2} {
        error "two or more runs are needed, each an offset and a figure"
    }
    set figures [dict values $runs]
    set low [tcl::mathfunc::min {*}$figures]
    set high [tcl::mathfunc::max {*}$figures]
    set move [expr {$high - $low}]
    if {$move > $limit} {
        error [format "the lock figure moved by %.3f ps with the preset, more than %.3f ps" \
            [expr {$move * 1e12}] [expr {$limit * 1e12}]]
    }
    return $move
}

proc preset::main {arguments} {
    variable limit
    if {[llength $arguments] < 4 || [llength $arguments] % 2} {
        error "usage: preset_check.tcl OFFSET_MV LOG OFFSET_MV LOG ..."
    }
    set runs {}
    foreach {offset path} $arguments {
        if {[catch {
            set handle [open $path]
            set text [read $handle]
            close $handle
            dict set runs $offset [lock_figure $text]
            dict set charge $offset [charges $text]
        } message]} {
            error "preset $offset mV ($path): $message"
        }
    }
    dict for {offset figure} $runs {
        set run [dict get $charge $offset]
        puts [format "preset %+g mV: lock_err_ps = %.3f, charge at zero error %.5f fC (model %.5f fC),\
            charge gain %.3f uA (pump %.3f uA)" $offset [expr {$figure * 1e12}] \
            [dict get $run settling_charge_zero_fc] [dict get $run model_charge_zero_fc] \
            [dict get $run settling_charge_gain_ua] [dict get $run pump_icp_ua]]
    }
    set move [compare $runs $limit]
    puts [format "lock figure moved by %.3f ps, within %.3f ps" [expr {$move * 1e12}] [expr {$limit * 1e12}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {preset::main $argv} message]} {
        puts stderr "preset-check: $message"
        exit 1
    }
}
