#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# drc.tcl  --  platform KLayout DRC of the controller and gcd
# ------------------------------------------------------------------------------
namespace eval drc {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable design    lasova_ctrl
    variable reference gcd
    variable threads   2
}

# ------------------------------------------------------------------------------
# XML
# ------------------------------------------------------------------------------
proc drc::unescape {text} {
    set result ""
    while {[regexp -indices {&([^;&]*);?} $text whole entity]} {
        lassign $whole first last
        set name [string range $text {*}$entity]
        if {[string index $text $last] ne ";"} { error "an unterminated entity in \"$text\"" }
        append result [string range $text 0 [expr {$first - 1}]]
        if {[dict exists {lt < gt > amp & quot \" apos '} $name]} {
            append result [dict get {lt < gt > amp & quot \" apos '} $name]
        } elseif {[regexp {^#x([0-9a-fA-F]+)$} $name -> hex]} {
            append result [format %c [scan $hex %x]]
        } elseif {[regexp {^#([0-9]+)$} $name -> code]} {
            append result [format %c [scan $code %d]]
        } else {
            error "an unknown entity &$name; in \"$text\""
        }
        set text [string range $text [expr {$last + 1}] end]
    }
    return $result$text
}

# The document as a tree of {name text children}. A tag left open, a closing
# tag that does not match, or text outside the root element is an error.
proc drc::parse_xml {text} {
    set stack [list [list "" "" {}]]
    set position 0
    set tags [regexp -all -indices -inline {<[^<>]*>} $text]
    foreach range $tags {
        lassign $range first last
        set between [string range $text $position [expr {$first - 1}]]
        set position [expr {$last + 1}]
        if {[string first < $between] >= 0 || [string first > $between] >= 0} {
            error "a stray angle bracket before offset $first"
        }
        if {[llength $stack] == 1 && [string trim $between] ne ""} {
            error "text outside the root element before offset $first"
        }
        lset stack end 1 "[lindex $stack end 1]$between"

        set tag [string range $text $first $last]
        if {[regexp {^<\?.*\?>$} $tag] || [regexp {^<!--.*-->$} $tag]} { continue }
        if {[regexp {^</([A-Za-z_][-\w.]*)\s*>$} $tag -> name]} {
            if {[llength $stack] == 1 || [lindex $stack end 0] ne $name} {
                error "closing tag </$name> at offset $first does not match"
            }
            set node [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            lset stack end 2 [concat [lindex $stack end 2] [list $node]]
            continue
        }
        if {![regexp {^<([A-Za-z_][-\w.]*)(?:\s+[^<>]*?)?\s*(/?)>$} $tag -> name empty]} {
            error "a malformed tag at offset $first"
        }
        if {[llength $stack] == 1 && [llength [lindex $stack 0 2]] > 0} {
            error "a second root element <$name> at offset $first"
        }
        if {$empty eq "/"} {
            lset stack end 2 [concat [lindex $stack end 2] [list [list $name "" {}]]]
        } else {
            lappend stack [list $name "" {}]
        }
    }
    if {[string trim [string range $text $position end]] ne ""} { error "text after the root element" }
    if {[llength $stack] != 1} { error "element <[lindex $stack end 0]> is never closed" }
    set roots [lindex $stack 0 2]
    if {[llength $roots] != 1} { error "no root element" }
    return [lindex $roots 0]
}

proc drc::children {node name} {
    set found {}
    foreach child [lindex $node 2] {
        if {[lindex $child 0] eq $name} { lappend found $child }
    }
    return $found
}

proc drc::child {node name} {
    set found [children $node $name]
    if {[llength $found] != 1} {
        error "<[lindex $node 0]> has [llength $found] <$name> elements, one expected"
    }
    return [lindex $found 0]
}

proc drc::text {node name} {
    return [unescape [lindex [child $node $name] 1]]
}

# ------------------------------------------------------------------------------
# Marker database
# ------------------------------------------------------------------------------
# A category path as KLayout writes it: words, or quoted names with backslash
# escapes, joined by dots. Only the first level names a rule of the deck.
proc drc::category_path {reference} {
    set path {}
    set rest $reference
    while 1 {
        if {[regexp {^'((?:[^'\\]|\\.)*)'(.*)$} $rest -> quoted rest]} {
            regsub -all {\\(.)} $quoted {\1} name
        } elseif {![regexp {^([A-Za-z0-9_$]+)(.*)$} $rest -> name rest]} {
            error "category reference \"$reference\" cannot be read"
        }
        lappend path $name
        if {$rest eq ""} { return $path }
        if {[string index $rest 0] ne "."} { error "category reference \"$reference\" cannot be read" }
        set rest [string range $rest 1 end]
    }
}

# The deck's own name, or for a blank name the rule that its description
# begins with, marked as unnamed. A few outputs of the deck lack the comma
# between name and description, so the name holds the rule twice and then
# the description, and only the rule is kept.
proc drc::label {name description} {
    set name [string trim $name]
    if {[regexp {^(\S+?)\1\s+:\s} $name -> rule]} { return $rule }
    if {$name ne ""} { return $name }
    if {[regexp {^\s*([A-Z][A-Z0-9]*(?:\.[-A-Za-z0-9]+)+)\s*:} $description -> rule]} {
        return "$rule (unnamed)"
    }
    return "(unnamed)"
}

# A lyrdb file as a dict: top (cell name), labels (category name to label) and
# markers (a list of {label cell value}, one a marker).
proc drc::read_report {path} {
    if {![file isfile $path]} { error "no marker database $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {parse_xml $text} tree]} { error "$path is not a marker database: $tree" }
    if {[lindex $tree 0] ne "report-database"} {
        error "$path is not a marker database: its root is <[lindex $tree 0]>"
    }
    if {[catch {
        set top [string trim [text $tree top-cell]]
        if {$top eq ""} { error "no top cell" }
        set labels [dict create]
        foreach category [children [child $tree categories] category] {
            set name [text $category name]
            set description [expr {[llength [children $category description]] ? [text $category description] : ""}]
            if {[dict exists $labels $name]} { error "category \"$name\" is defined twice" }
            dict set labels $name [label $name $description]
        }

        set cells [dict create]
        foreach cell [children [child $tree cells] cell] {
            set name [text $cell name]
            set variant [expr {[llength [children $cell variant]] ? [text $cell variant] : ""}]
            dict set cells [expr {$variant eq "" ? $name : "$name:$variant"}] $name
        }

        set markers {}
        foreach item [children [child $tree items] item] {
            set path [category_path [string trim [text $item category]]]
            set rule [lindex $path 0]
            if {![dict exists $labels $rule]} { error "a marker names the unknown category \"$rule\"" }
            set cell [string trim [text $item cell]]
            if {![dict exists $cells $cell]} { error "a marker names the unknown cell \"$cell\"" }
            set values [children [child $item values] value]
            if {[llength $values] == 0} { error "a marker of \"$rule\" has no shape" }
            lappend markers [list [dict get $labels $rule] [dict get $cells $cell] [unescape [lindex $values 0 1]]]
        }
    } message]} {
        error "$path: $message"
    }
    return [dict create top $top labels $labels markers $markers]
}

# Markers counted by rule, those of the top cell apart from those inside
# other cells: a dict top {label count} cells {label count}.
proc drc::tally {report} {
    set top [dict get $report top]
    set counts [dict create top {} cells {}]
    foreach marker [dict get $report markers] {
        lassign $marker label cell
        dict update counts [expr {$cell eq $top ? "top" : "cells"}] group {
            dict incr group $label
        }
    }
    return $counts
}

proc drc::total {counts} {
    set sum 0
    foreach count [dict values $counts] { incr sum $count }
    return $sum
}

# Rules down the side and one column per design, for the markers of the top
# cell (group top) or of those inside other cells (group cells), with a dot
# where a design has no marker of a rule. designs: pairs of name and tally.
proc drc::table {designs group title} {
    set rules {}
    foreach {name counts} $designs {
        lappend rules {*}[dict keys [dict get $counts $group]]
    }
    set rules [lsort -dictionary -unique $rules]
    set width [tcl::mathfunc::max 24 {*}[lmap rule $rules {expr {[string length $rule] + 2}}]]
    set columns [lmap {name counts} $designs {expr {max(12, [string length $name] + 2)}}]

    set lines {}
    set line [format %-*s $width $title]
    foreach {name counts} $designs column $columns { append line [format %*s $column $name] }
    lappend lines $line
    foreach rule [concat $rules [list Total]] {
        set line [format %-*s $width $rule]
        foreach {name counts} $designs column $columns {
            set found [dict get $counts $group]
            if {$rule eq "Total"} {
                set value [total $found]
            } else {
                set value [expr {[dict exists $found $rule] ? [dict get $found $rule] : "."}]
            }
            append line [format %*s $column $value]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# every marker on a line: rule, cell and shape, in microns
proc drc::listing {report} {
    set lines {}
    foreach marker [lsort -dictionary -index 0 [dict get $report markers]] {
        lassign $marker label cell value
        lappend lines [format "%-22s %-28s %s" $label $cell $value]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
proc drc::flow_home {} {
    set home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    if {![file isfile [file join $home Makefile]]} { error "no OpenROAD flow at $home" }
    return $home
}

proc drc::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "[file tail [lindex $args 0]] failed, see $log"
    }
}

# One design through the flow to its final GDS. A calling make's variables
# are not handed down, as in the pnr bench.
proc drc::flow {config work name} {
    set gds [file join $work flow results asap7 $name base 6_final.gds]
    if {[file isfile $gds]} { return $gds }
    file delete -force [file join $work flow]
    file mkdir $work
    puts "running the flow for $name in $work"
    run [file join $work flow.log] env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C [flow_home] \
        DESIGN_CONFIG=$config WORK_HOME=[file join $work flow] NUM_CORES=1 finish
    if {![file isfile $gds]} { error "the flow left no GDS for $name in $work" }
    return $gds
}

# The routed controller of the pnr bench, from signoff's run folder or from a
# run of bench/pnr.tcl on its own
proc drc::routed {folder} {
    variable design
    foreach work [list [file join $folder spec pnr tt] $folder] {
        set gds [file join $work flow results asap7 $design base 6_final.gds]
        if {[file isfile $gds]} { return $gds }
    }
    return ""
}

# The deck asks for eight threads, so it runs from a copy that asks for fewer.
proc drc::deck {folder} {
    variable threads
    set path [file join [flow_home] platforms asap7 drc asap7.lydrc]
    if {![file isfile $path]} { error "no KLayout deck $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regsub -all -line {^threads\(\d+\)$} $text "threads($threads)" text] != 1} {
        error "the deck $path does not set its threads on one line"
    }
    set copy [file join $folder asap7.lydrc]
    set handle [open $copy w]
    puts -nonewline $handle $text
    close $handle
    return $copy
}

proc drc::klayout {deck gds report} {
    if {[auto_execok klayout] eq ""} { error "klayout is not installed" }
    file delete $report
    run [file rootname $report].log klayout -b -zz -rd in_gds=$gds -rd report_file=$report -r $deck
    if {![file isfile $report]} { error "KLayout wrote no marker database for $gds" }
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc drc::main {arguments} {
    variable root
    variable design
    variable reference
    variable threads
    set pnr [file join $root build pnr]
    set out [file join $root build drc]
    foreach {option value} $arguments {
        switch -- $option {
            -pnr     { set pnr $value }
            -out     { set out $value }
            -threads { set threads $value }
            default  { error "usage: drc.tcl ?-pnr FOLDER? ?-out FOLDER? ?-threads N?" }
        }
    }
    if {![string is integer -strict $threads] || $threads < 1} { error "-threads takes a whole number" }
    set out [file normalize $out]
    file mkdir $out

    set gds [routed [file normalize $pnr]]
    if {$gds eq ""} {
        puts "no routed controller in $pnr"
        set gds [flow [file join $root flow config.mk] [file join $out $design] $design]
    }
    set designs [list $design $gds $reference \
        [flow [file join [flow_home] designs asap7 $reference config.mk] [file join $out $reference] $reference]]

    set deck [deck $out]
    set tallies {}
    foreach {name gds} $designs {
        puts "$name: $gds"
        set report [file join $out $name.lyrdb]
        klayout $deck $gds $report
        set result [read_report $report]
        set handle [open [file join $out $name.markers] w]
        puts $handle [listing $result]
        close $handle
        lappend tallies $name [tally $result]
    }
    puts [table $tallies top "Top cell"]
    puts ""
    puts [table $tallies cells "Inside other cells"]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {drc::main $argv} message]} {
        puts stderr "drc: $message"
        exit 1
    }
}
