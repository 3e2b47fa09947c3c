# ------------------------------------------------------------------------------
# netlist.test  --  wire loads, mismatch and parameters of cell netlists
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netlist.tcl]

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc case {name} {
    read_file [file join $::root tests cases netlist $name]
}

# ------------------------------------------------------------------------------
# Finishing raw xschem output
# ------------------------------------------------------------------------------
test finish-uncomment {the subcircuit lines are uncommented and .end dropped} -body {
    set text [netlist::finish [case raw_inverter.spice]]
    list [regexp -line {^\.subckt inv2 vdd vss a y$} $text] [regexp -line {^\.ends$} $text] \
        [regexp -line {^\.end$} $text]
} -result {1 1 0}

test finish-wire-loads {each local net gets one load, ports and supplies none} -body {
    set text [netlist::finish [case raw_inverter.spice]]
    lsort [regexp -all -inline -line {^Cwl_\S+ \S+} $text]
} -result {{Cwl_mid mid}}

test finish-clean {a finished netlist has no problem} -body {
    netlist::check [netlist::finish [case raw_inverter.spice]]
} -result {}

test finish-junction {every transistor gets geometry in proportion to its fins} -body {
    set text [netlist::finish [case raw_inverter.spice]]
    regexp -line {^NM3 .*$} $text line
    lrange $line end-3 end
} -result {asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07}

test finish-junction-twelve {a 12-fin device carries twelve times one fin's geometry} -body {
    netlist::junction {NM1 d g s b nmos_lvt l=20n nfin=12}
} -result {asej=1.102e-14 adej=1.102e-14 psej=8.16e-07 pdej=8.16e-07}

test finish-junction-given {a schematic that sets its own geometry is refused} -body {
    netlist::finish [case raw_geometry.spice]
} -returnCodes error -match glob -result {*already carries junction geometry*}

test finish-param {a cell that defines a corner parameter is refused} -body {
    netlist::finish [case raw_param.spice]
} -returnCodes error -match glob -result {*defines a parameter*}

test nodes-subckt {an instance's nodes stop before its subcircuit name} -body {
    netlist::element_nodes {x1 vdd vss in out inv l=2}
} -result {vdd vss in out}

test nodes-unknown {an unknown element is an error} -body {
    netlist::element_nodes {k1 l1 l2 0.9}
} -returnCodes error -match glob -result {unknown element*}

# ------------------------------------------------------------------------------
# Checks on bad netlists
# ------------------------------------------------------------------------------
test check-missing-load {a local net without its load is found} -body {
    netlist::check [case no_load.spice]
} -result {{inv2: net mid has no wire load}}

test check-missing-mismatch {a transistor without delvtrand is found} -body {
    netlist::check [case no_mismatch.spice]
} -result {{inv2: NM2 has no delvtrand}}

test check-junction {a transistor without junction geometry, or with another nfin's, is found} -body {
    netlist::check [case bare_junction.spice]
} -result {{inv2: NM2 lacks asej or has it wrong} {inv2: NM2 lacks adej or has it wrong}\
    {inv2: NM2 lacks psej or has it wrong} {inv2: NM2 lacks pdej or has it wrong}\
    {inv2: NM3 lacks asej or has it wrong} {inv2: NM3 lacks adej or has it wrong}\
    {inv2: NM3 lacks psej or has it wrong} {inv2: NM3 lacks pdej or has it wrong}}

test check-multiplier {an instance with m= is found} -body {
    netlist::check [case multiplier.spice]
} -result {{top: x1 carries m=}}

test check-empty {an empty netlist fails} -body {
    netlist::check ""
} -result {{no subcircuit}}

# scratch folder outside the project
proc scratch {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base lasova_netlist_[pid]]
    file mkdir $folder
    return $folder
}

test xschem-short {a schematic with two labels on one pin fails in xschem itself} -body {
    netlist::main [file join $::root tests cases netlist shorted.sch] [file join [scratch] shorted.spice]
} -cleanup {
    file delete -force [scratch]
} -returnCodes error -match glob -result {xschem failed on *shorted.sch (exit *}

test xschem-short-leaves-nothing {a failed run leaves no file behind} -body {
    set folder [scratch]
    catch {netlist::main [file join $::root tests cases netlist shorted.sch] [file join $folder shorted.spice]}
    glob -nocomplain -tails -directory $folder * {.[a-z_]*}
} -cleanup {
    file delete -force [scratch]
} -result {}

test xschem-missing {without xschem on the path netlisting fails as such} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join [scratch] empty]
    auto_reset
    netlist::main [file join $::root tests cases netlist shorted.sch] [file join [scratch] shorted.spice]
} -cleanup {
    set ::env(PATH) $saved
    auto_reset
    file delete -force [scratch]
} -returnCodes error -result {xschem is not installed}

# ------------------------------------------------------------------------------
# Built netlists of every cell
# ------------------------------------------------------------------------------
proc cells {} {
    set text [read_file [file join $::root signoff lasova.toml]]
    regexp {cells\s*=\s*\[([^\]]*)\]} $text -> list
    regsub -all {[",]} $list " " list
    return $list
}

test cells-listed {the configuration lists the nine blocks} -body {
    lsort [cells]
} -result {bias buf cp div2 divn lpf pfd vco vmon}

foreach cell [cells] {
    test built-$cell "the netlist of $cell exists and passes every check" -body {
        set path [file join $::root build netlist $cell.spice]
        if {![file exists $path] || [file size $path] == 0} {
            error "missing or empty: $path"
        }
        netlist::check [read_file $path]
    } -result {}
}

# ------------------------------------------------------------------------------
# Bench drivers
# ------------------------------------------------------------------------------
proc driver_problems {text} {
    set problems {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^n\S*\s} $line]} { continue }
        if {[regexp {delvtrand} $line]} {
            lappend problems "[lindex $line 0] carries mismatch"
        }
        foreach item [netlist::junction $line] {
            if {[string first " $item" " $line"] < 0} {
                lappend problems "[lindex $line 0] lacks $item"
            }
        }
    }
    return $problems
}

test drivers-built {the bench drivers carry junctions and no mismatch} -body {
    set path [file join $::root build netlist drivers.spice]
    if {![file exists $path]} { error "missing: $path" }
    set text [read_file $path]
    list [llength [regexp -all -inline -line {^N\S+ } $text]] [driver_problems $text] \
        [regexp -line {^Cwl_mid mid vss } $text]
} -result {6 {} 1}

test drivers-bare {a driver without geometry is found} -body {
    driver_problems "Nn y a vss vss nmos_lvt l=20n nfin=2"
} -result {{Nn lacks asej=1.836e-15} {Nn lacks adej=1.836e-15} {Nn lacks psej=1.36e-07} {Nn lacks pdej=1.36e-07}}

test drivers-no-subckt {hand-written SPICE without a subcircuit is refused} -setup {
    set handle [file tempfile source .sp]
    puts $handle "* nothing here"
    close $handle
    set target [file rootname $source].spice
} -body {
    netlist::spice_file $source $target
} -cleanup {
    file delete -force $source $target
} -returnCodes error -match glob -result {no .subckt in *}

# ------------------------------------------------------------------------------
# Hand-written levels above the cells
# ------------------------------------------------------------------------------
test top-level {the top level loads its own nets and carries no m=} -body {
    netlist::check [read_file [file join $::root spice lasova_pll.sp]]
} -result {}

cleanupTests
