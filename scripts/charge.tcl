# ------------------------------------------------------------------------------
# charge.tcl  --  pump charge per reference edge at a held phase
# ------------------------------------------------------------------------------

namespace eval charge {
    variable drivers [file join [file dirname [file dirname [file normalize [info script]]]] \
        build netlist drivers.spice]
    variable period     4e-9
    variable fb_high    2.9e-9
    variable first_edge 0.1e-9
    variable window     0.3e-9
    variable pump       50e-6
    variable invalid    -1e30
    variable level      0.5
    variable nodeset    {}
}

# ------------------------------------------------------------------------------
# Zero crossing
# ------------------------------------------------------------------------------
proc charge::is_number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# phase where the line through two points crosses zero charge
proc charge::secant {phase1 charge1 phase2 charge2} {
    foreach value [list $phase1 $charge1 $phase2 $charge2] {
        if {![is_number $value]} {
            error "unreadable point \"$value\""
        }
    }
    if {$phase1 == $phase2 || $charge1 == $charge2} {
        error "no secant through equal points"
    }
    return [expr {$phase1 - $charge1 * ($phase2 - $phase1) / ($charge2 - $charge1)}]
}

# Pump current at the corner. The pump reference is vdd across a resistor of R1's
# kind, so the current follows vdd / rfac from 50 uA at 0.7 V.
proc charge::pump_current {} {
    variable pump
    foreach name {SIGNOFF_VDD SIGNOFF_RFAC} {
        if {![info exists ::env($name)] || ![is_number $::env($name)] || $::env($name) <= 0} {
            error "$name is not set to a positive number"
        }
    }
    expr {$pump * $::env(SIGNOFF_VDD) / 0.7 / $::env(SIGNOFF_RFAC)}
}

# Slope of each adjacent pair in A/s of phase (charge per second of phase). A slope
# outside half to twice the pump current is not the pump's. Near zero phase it
# reaches 1.6 times the pump current, where both pulses overlap.
proc charge::check_slopes {points} {
    set current [pump_current]
    set slope_low [expr {0.5 * $current}]
    set slope_high [expr {2.0 * $current}]
    set sorted [lsort -real -index 0 $points]
    foreach first [lrange $sorted 0 end-1] second [lrange $sorted 1 end] {
        lassign $first phase1 charge1
        lassign $second phase2 charge2
        if {$phase2 == $phase1} {
            error "two points at one phase"
        }
        set slope [expr {($charge2 - $charge1) / ($phase2 - $phase1)}]
        if {$slope < $slope_low || $slope > $slope_high} {
            error [format "charge slope %.1f uA between %.2f and %.2f ps, %.0f to %.0f uA expected" \
                [expr {$slope * 1e6}] [expr {$phase1 * 1e12}] [expr {$phase2 * 1e12}] \
                [expr {$slope_low * 1e6}] [expr {$slope_high * 1e6}]]
        }
    }
}

# Phase of zero net charge from the adjacent pair of points that brackets it. Returns
# an empty list when no pair brackets zero.
proc charge::zero {points} {
    if {[llength $points] < 2} {
        error "[llength $points] points, two or more needed"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            error "point \"$point\" is not a phase and a charge"
        }
        foreach value $point {
            if {![is_number $value]} {
                error "unreadable point \"$point\""
            }
        }
    }
    check_slopes $points
    set sorted [lsort -real -index 0 $points]
    foreach first [lrange $sorted 0 end-1] second [lrange $sorted 1 end] {
        lassign $first phase1 charge1
        lassign $second phase2 charge2
        if {$charge1 <= 0 && $charge2 >= 0} {
            return [secant $phase1 $charge1 $phase2 $charge2]
        }
    }
    return {}
}

# Next phase to run when no pair brackets zero: the secant through the two points
# nearest zero, carried a margin past it so that the new point brackets it.
proc charge::next_phase {points margin} {
    set sorted [lsort -real -index 0 $points]
    if {[lindex $sorted 0 1] > 0} {
        lassign [lindex $sorted 0] phase1 charge1
        lassign [lindex $sorted 1] phase2 charge2
        return [expr {[secant $phase1 $charge1 $phase2 $charge2] - $margin}]
    }
    lassign [lindex $sorted end-1] phase1 charge1
    lassign [lindex $sorted end] phase2 charge2
    return [expr {[secant $phase1 $charge1 $phase2 $charge2] + $margin}]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# detector, pump, bias and filter with the pfd bench's drivers
proc charge::circuit {{dref 0} {dfb 0}} {
    variable drivers
    variable period
    variable fb_high
    variable first_edge
    variable level
    variable nodeset
    set hints {}
    if {[llength $nodeset] > 0} {
        lappend hints "" "* operating point of the circuit without mismatch, as a starting point"
        foreach {node value} $nodeset {
            lappend hints ".nodeset v($node)=$value"
        }
    }
    concat [list \
        ".param period = $period" \
        ".param start  = $first_edge" \
        ".param fbhigh = $fb_high" \
        ".param dref   = $dref" \
        ".param dfb    = $dfb" \
        "" \
        "* supplies and static controls" \
        "vsup    vdd    0  {vdd}" \
        "vsuppfd vddpfd 0  {vdd}" \
        "vsupcp  vddcp  0  {vdd}" \
        "vmode   pc_en  0  {vdd}" \
        "venable cp_en  0  {vdd}" \
        "vpreset vset   0  0" \
        "" \
        "* clocks squared up by two inverters each" \
        ".include $drivers" \
        "vrefsrc refsrc 0 pulse(0 {vdd} {start+dref} 15.25p 15.25p {period/2-18.25p} {period})" \
        "vfbsrc  fbsrc  0 pulse(0 {vdd} {start+dfb}  15.25p 15.25p {fbhigh-18.25p}   {period})" \
        "xref1   refsrc ref1 vdd 0 drive_inv" \
        "xref2   ref1   ref  vdd 0 drive_inv" \
        "xfb1    fbsrc  fb1  vdd 0 drive_inv" \
        "xfb2    fb1    fb   vdd 0 drive_inv" \
        "" \
        "* detector, pump, bias and filter" \
        "xpfd  vddpfd 0 ref fb pc_en up upb dn dnb pfd" \
        ".ic v(xpfd.u1u)={vdd} v(xpfd.u1d)={vdd} v(xpfd.t1u)={vdd} v(xpfd.t1d)={vdd} v(xpfd.rst)=0" \
        "xcp   vddcp 0 up upb dn dnb cp_en vset vmid iref vctl vc1 cp" \
        "xbias vddcp 0 ibias iref vmid vthl vthh bias" \
        "xlpf  vctl vc1 0 lpf" \
        "nibias ibias ibias 0 0 nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07" \
        ".ic v(vctl)={$level*vdd} v(vc1)={$level*vdd}" \
        "" \
        "* abstol as in the pfd bench. KLU gave equal charges in 20 % less time." \
        ".options method=trap abstol=1e-11 klu"] $hints
}

# One transient per phase, each from the operating point at vctl = vdd/2. A run
# stops 0.3 ns after the first reference edge, when both pulses and the pump's
# switching are over. The probe is vbp at the operating point, which moves with
# the mismatch draw and must be equal in every run of one seed.
proc charge::deck {title phases {seed ""}} {
    variable first_edge
    variable window
    variable invalid
    set finish [expr {$first_edge + $window}]
    set lines [list $title]
    if {$seed ne ""} {
        lappend lines \
            "* the first seed option in parse order decides the draw" \
            ".option seed=$seed" \
            ".include $::env(SIGNOFF_HEADER)" \
            "* mm = 1 here, because every corner's header holds mm = 0" \
            ".param mm = 1"
    } else {
        lappend lines ".include $::env(SIGNOFF_HEADER)"
    }
    lappend lines ".include $::env(SIGNOFF_NETLIST)" "" {*}[circuit] "" ".control"
    set index 0
    foreach phase $phases {
        incr index
        set lag [format %.6g [expr {abs($phase)}]]
        if {$phase < 0} {
            lappend lines "alterparam dref = $lag" "alterparam dfb = 0"
        } else {
            lappend lines "alterparam dref = 0" "alterparam dfb = $lag"
        }
        lappend lines \
            "destroy all" \
            "reset" \
            "let stop = -1" \
            "let charge = $invalid" \
            "let probe = $invalid" \
            "tran 1p $finish 0 1p" \
            "let last = length(time) - 1" \
            "let stop = time\[last\]" \
            "let held = @c.xlpf.c1\[capacitance\] * v(vc1) + @c.xlpf.c2\[capacitance\] * v(vctl)" \
            "let charge = held\[last\] - held\[0\]" \
            "let probe = v(xcp.vbp)\[0\]" \
            "echo \"stop_$index = \$&stop\"" \
            "echo \"charge_$index = \$&charge\"" \
            "echo \"probe_$index = \$&probe\""
    }
    lappend lines "echo \"charge_done = 1\"" ".endc" ".end"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
proc charge::run_folder {name text} {
    set folder [file join $::env(SIGNOFF_DIR) $name]
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $text
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "osdi [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]"
    puts $handle "set num_threads=1"
    close $handle
    return $folder
}

# First line of simulator output that reports a failure, or nothing. A singular
# matrix warned about during gmin stepping is not one, because the stepping goes on.
proc charge::fault {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|\merror:|timestep too small|aborted} $line]
                || ([regexp -nocase {singular matrix} $line] && ![regexp -nocase {^\s*warning:} $line])} {
            return [string trim $line]
        }
    }
    return ""
}

# "name = number" lines of a log as a dict; a garbled number fails
proc charge::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![is_number $value]} {
            error "unreadable value in \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

# one batch run; returns the figures that its log holds
proc charge::simulate {name text done} {
    set folder [run_folder $name $text]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp -o run.log << "" 2>@1} output]
    cd $here
    set log [file join $folder run.log]
    if {[catch {
        set handle [open $log]
        set text [read $handle]
        close $handle
    }]} {
        error "$name: ngspice left no log ($output)"
    }
    set failure [fault $text]
    if {$failure ne ""} {
        error "$name: $failure, see $log"
    }
    set values [figures $text]
    if {![dict exists $values $done]} {
        error "$name: ngspice did not finish, see $log"
    }
    return $values
}

# Held-phase runs; returns {phase charge} points and the operating-point probe. A run
# that stops early or lacks a figure fails.
proc charge::points {name phases {seed ""}} {
    variable first_edge
    variable window
    variable invalid
    set values [simulate $name [deck "lasova pump charge at held phases" $phases $seed] charge_done]
    set finish [expr {$first_edge + $window}]
    set points {}
    set probes {}
    set index 0
    foreach phase $phases {
        incr index
        foreach figure {stop charge probe} {
            if {![dict exists $values ${figure}_$index]} {
                error "$name: no ${figure}_$index"
            }
        }
        if {[dict get $values stop_$index] < $finish - 1e-12} {
            error [format "%s: run %d stopped at %.1f ps" $name $index [expr {[dict get $values stop_$index] * 1e12}]]
        }
        foreach figure {charge probe} {
            if {[dict get $values ${figure}_$index] <= $invalid} {
                error "$name: run $index gave no $figure"
            }
        }
        lappend points [list $phase [dict get $values charge_$index]]
        lappend probes [dict get $values probe_$index]
    }
    return [list $points $probes]
}

# Static offset: two held phases, further ones past the secant until a pair brackets
# zero, then one more at the bracketing secant, whose pair gives the result. The
# charge curve is steepest near zero phase, where both pulses overlap, so the
# secant over the first pair alone was off by up to 0.36 ps against a 5 ps sweep.
# Every run of one search must show the same operating point.
proc charge::search {name {seed ""} {phases {-10e-12 10e-12}} {tries 3}} {
    lassign [points $name $phases $seed] points probes
    return [settle $name $seed $points $probes $tries 1]
}

# The search's common part, from the points already run. Further runs are named
# name_index from first on.
proc charge::settle {name seed points probes tries first} {
    set refined 0
    for {set try 1} {1} {incr try} {
        set reference [lindex $probes 0]
        foreach probe $probes {
            if {abs($probe - $reference) > 1e-6} {
                error "$name: operating point moved between runs ($reference, $probe V)"
            }
        }
        set offset [zero $points]
        if {$offset ne "" && $refined} {
            return [list $offset $points]
        }
        if {$try > $tries} {
            error "$name: no zero of the charge within [llength $points] phases"
        }
        if {$offset ne ""} {
            set next $offset
            set refined 1
        } else {
            set next [next_phase $points 2e-12]
        }
        lassign [points ${name}_[expr {$first + $try - 1}] [list $next] $seed] more extra
        lappend points {*}$more
        lappend probes {*}$extra
    }
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
# Node voltages of the first point of an ascii raw file as a node and value list.
# Internal device nodes (with #) are left out, because .nodeset cannot name them.
proc charge::raw_nodes {text} {
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count]
            || ![regexp {\nVariables:\s*\n(.*?)\nValues:\s*\n(.*)$} $text -> names values]} {
        error "raw file without its variables and values"
    }
    set names [split [string trim $names] \n]
    set values [regexp -all -inline {\S+} $values]
    if {[llength $names] != $count || [llength $values] < $count + 1 || [lindex $values 0] ne "0"} {
        error "raw file with [llength $names] of $count variables or a short first point"
    }
    set result {}
    foreach line $names value [lrange $values 1 $count] {
        lassign [regexp -all -inline {\S+} $line] index name type
        if {![is_number $value]} {
            error "unreadable value \"$value\" of $name"
        }
        if {$type eq "voltage" && [regexp {^v\(([^#()]+)\)$} $name -> node]} {
            lappend result $node $value
        }
    }
    if {[llength $result] == 0} {
        error "raw file without node voltages"
    }
    return $result
}

# Operating point of the circuit without mismatch at the present level, as the
# .nodeset list for the runs of every seed. With it the transient's operating point
# took a few iterations against about 500 in gmin stepping.
proc charge::operating_point {name} {
    variable nodeset
    set nodeset {}
    set lines [list "lasova pump operating point" ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" "" {*}[circuit] "" ".control" \
        "tran 1p 1p" "set filetype=ascii" "write operating.raw" "echo \"operating_done = 1\"" ".endc" ".end"]
    simulate $name "[join $lines \n]\n" operating_done
    set handle [open [file join $::env(SIGNOFF_DIR) $name operating.raw]]
    set text [read $handle]
    close $handle
    return [raw_nodes $text]
}
