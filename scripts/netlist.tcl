#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# netlist.tcl  --  xschem leaf cells to simulation netlists
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] values.tcl]

namespace eval netlist {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable values_file [file join $root spice loop_values.sp]
    variable supplies {vdd vss 0 gnd}
    variable wire_cap {0.15f*wl}

    # Junction geometry per fin. The model cards leave it zero, so a bare device has
    # no junction capacitance. Each fin owns the 34 nm of diffusion between two gates
    # at the 54 nm gate pitch, one 27 nm fin pitch wide, with a sidewall on each side.
    variable junction_area      918e-18
    variable junction_perimeter 68e-9
}

# node list of one element line
proc netlist::element_nodes {line} {
    set tokens [regexp -all -inline {\S+} $line]
    set name [lindex $tokens 0]
    switch -- [string tolower [string index $name 0]] {
        n - m - e - g { return [lrange $tokens 1 4] }
        q { return [lrange $tokens 1 3] }
        r - c - l - v - i - d - b - f - h { return [lrange $tokens 1 2] }
        x {
            set nodes {}
            foreach token [lrange $tokens 1 end] {
                if {[string first = $token] >= 0} { break }
                lappend nodes $token
            }
            return [lrange $nodes 0 end-1]
        }
        default { error "unknown element in line: $line" }
    }
}

# continuation lines joined to the line above
proc netlist::join_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# subcircuit blocks of a netlist as a list of {name ports body}
proc netlist::blocks {text} {
    set result {}
    set inside 0
    foreach line [join_lines $text] {
        set tokens [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $tokens 0]]
        if {$key eq ".subckt"} {
            set name [lindex $tokens 1]
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {[string first = $token] >= 0} { break }
                lappend ports $token
            }
            set body {}
            set inside 1
        } elseif {$key eq ".ends"} {
            lappend result [list $name $ports $body]
            set inside 0
        } elseif {$inside && $tokens ne "" && ![string match {[*.+]*} $key]} {
            lappend body $line
        }
    }
    return $result
}

# nets of a block that need a wire load
proc netlist::local_nets {ports body} {
    variable supplies
    set nets {}
    foreach line $body {
        if {[string match -nocase cwl_* [lindex $line 0]]} { continue }
        foreach node [element_nodes $line] {
            set key [string tolower $node]
            if {$key in $supplies || $node in $ports || $node in $nets} { continue }
            lappend nets $node
        }
    }
    return $nets
}

# junction geometry of a transistor line, from its nfin
proc netlist::junction {line} {
    variable junction_area
    variable junction_perimeter
    if {![regexp -nocase {\mnfin\s*=\s*([0-9]+)(\s|$)} $line -> fins]} {
        error "transistor without a plain nfin: $line"
    }
    set area [format %.4g [expr {$fins * $junction_area}]]
    set perimeter [format %.4g [expr {$fins * $junction_perimeter}]]
    return "asej=$area adej=$area psej=$perimeter pdej=$perimeter"
}

# problems found in a finished netlist
proc netlist::check {text} {
    set problems {}
    set blocks [blocks $text]
    if {[llength $blocks] == 0} {
        return [list "no subcircuit"]
    }
    foreach block $blocks {
        lassign $block name ports body
        set loaded {}
        foreach line $body {
            set device [lindex $line 0]
            if {[string match -nocase cwl_* $device]} {
                lappend loaded [lindex $line 1]
                continue
            }
            switch -- [string tolower [string index $device 0]] {
                n {
                    if {![regexp {delvtrand=\{agauss\(0,mm\*vtsig,1\)\}} $line]} {
                        lappend problems "$name: $device has no delvtrand"
                    }
                    if {[catch {junction $line} geometry]} {
                        lappend problems "$name: $device has no plain nfin"
                    } else {
                        foreach item $geometry {
                            if {[string first " $item" " [string tolower $line]"] < 0} {
                                lappend problems "$name: $device lacks [lindex [split $item =] 0] or has it wrong"
                            }
                        }
                    }
                }
                m {
                    lappend problems "$name: $device is not a BSIM-CMG instance"
                }
                x {
                    if {[regexp -nocase {(^|\s)m\s*=} $line]} {
                        lappend problems "$name: $device carries m="
                    }
                }
            }
            if {[regexp -nocase {\m(rfac|cfac|wl|vtsig|mm)\s*=} $line]} {
                lappend problems "$name: $device sets a corner parameter"
            }
        }
        foreach net [local_nets $ports $body] {
            if {$net ni $loaded} {
                lappend problems "$name: net $net has no wire load"
            }
        }
    }
    return $problems
}

# clean xschem output and add wire loads
proc netlist::finish {text} {
    variable wire_cap
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\*\*\s*(\.subckt|\.ends)(.*)$} $line -> key rest]} {
            set line "$key$rest"
        }
        if {[string tolower [string trim $line]] eq ".end"} { continue }
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            error "cell netlist defines a parameter: $line"
        }
        if {[regexp -nocase {^n\S*\s} $line]} {
            if {[regexp -nocase {\m(asej|adej|psej|pdej)\s*=} $line]} {
                error "transistor already carries junction geometry: $line"
            }
            set line "$line [junction $line]"
        }
        lappend lines $line
    }
    set text [join $lines \n]

    set output {}
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".ends"} {
            set block [lindex [blocks [join $current \n]\n.ends] 0]
            lassign $block name ports body
            set ground [expr {"vss" in $ports ? "vss" : "0"}]
            foreach net [local_nets $ports $body] {
                lappend output "Cwl_[string map {[ _ ] _ : _ . _} $net] $net $ground \{$wire_cap\}"
            }
        }
        lappend output $line
        if {[string tolower [lindex $line 0]] eq ".subckt"} {
            set current [list $line]
        } elseif {[info exists current]} {
            lappend current $line
        }
    }
    return "[join $output \n]\n"
}

# The design values of spice/loop_values.sp are written into the device lines
# that name them. Subcircuit parameters would serve too, but a deck listed and
# sourced again (the cp bench's loop breaks) loses them.
proc netlist::insert_values {text given} {
    set output {}
    foreach line [split $text \n] {
        if {![string match {[*.+]*} [string trimleft $line]]} {
            dict for {name value} $given {
                regsub -all -nocase "\\m$name\\M" $line $value line
            }
        }
        lappend output $line
    }
    return [join $output \n]
}

# run xschem on one schematic
proc netlist::run_xschem {schematic folder} {
    set rcfile [file join [file dirname [file dirname [file normalize [info script]]]] xschem xschemrc]
    if {[info exists ::env(HOME)]} {
        file mkdir [file join $::env(HOME) .xschem]
    }
    if {[auto_execok xschem] eq ""} {
        error "xschem is not installed"
    }
    if {[catch {exec xschem --rcfile $rcfile -n -s -q -x --tcl {set undo_type memory} \
            -o $folder $schematic 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        error "xschem failed on $schematic (exit $code): $output"
    }
    if {[regexp -nocase -line {^.*(shorted|overlapped).*$} $output line]} {
        error "xschem reports a fault in $schematic: $line"
    }
    set cell [file rootname [file tail $schematic]]
    set raw [file join $folder $cell.spice]
    if {![file exists $raw] || [file size $raw] == 0} {
        error "xschem wrote no netlist for $schematic"
    }
    set handle [open $raw]
    set text [read $handle]
    close $handle
    return $text
}

# hand-written SPICE, such as the bench drivers
proc netlist::spice_file {source target} {
    set handle [open $source]
    set text [finish [read $handle]]
    close $handle
    if {![regexp -line {^\.subckt} $text]} {
        error "no .subckt in $source"
    }
    set handle [open $target w]
    puts -nonewline $handle "* Generated by scripts/netlist.tcl from $source\n$text"
    close $handle
}

proc netlist::main {schematic target} {
    if {[file extension $schematic] eq ".sp"} {
        return [spice_file $schematic $target]
    }
    set folder [file join [file dirname $target] .xschem_[file rootname [file tail $target]]]
    file mkdir $folder
    try {
        set text [finish [run_xschem [file normalize $schematic] $folder]]
        set text [insert_values $text [values::read $netlist::values_file]]
    } finally {
        file delete -force $folder
    }
    if {![regexp -line {^\.subckt} $text]} {
        error "no .subckt in the netlist of $schematic"
    }

    # xschem's sch_path comment names this machine's folders
    regsub -all -line {^\*\* sch_path: .*$} $text "** sch_path: $schematic" text
    set handle [open $target w]
    puts -nonewline $handle "* Generated by scripts/netlist.tcl from $schematic\n$text"
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: netlist.tcl CELL.sch|FILE.sp OUT.spice"
        exit 2
    }
    if {[catch {netlist::main {*}$argv} message]} {
        puts stderr "netlist: $message"
        exit 1
    }
}
