#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# wireload.tcl  --  row margins at wl = 1 against wl = 2
# ------------------------------------------------------------------------------
package require csv

namespace eval wireload {
    variable row_keys   {name figure min max unit stretch}
    variable csv_header {row where value unit netlist}
}

# ------------------------------------------------------------------------------
# Configuration rows
# ------------------------------------------------------------------------------
# text of a line up to a comment that is not inside a string
proc wireload::strip_comment {line} {
    set quote ""
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quote eq ""} {
            if {$char eq "#"} { return [string trimright [string range $line 0 $index-1]] }
            if {$char in {\" '}} { set quote $char }
        } elseif {$char eq "\\" && $quote eq "\""} {
            incr index
        } elseif {$char eq $quote} {
            set quote ""
        }
    }
    return [string trimright $line]
}

# open square brackets outside strings, less closed ones
proc wireload::bracket_depth {text} {
    set depth 0
    set quote ""
    set length [string length $text]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$quote ne ""} {
            if {$char eq "\\" && $quote eq "\""} {
                incr index
            } elseif {$char eq $quote} {
                set quote ""
            }
        } elseif {$char in {\" '}} {
            set quote $char
        } elseif {$char eq "\["} {
            incr depth
        } elseif {$char eq "\]"} {
            incr depth -1
        }
    }
    return $depth
}

# One value of a row key or of include: a string, a finite number, a boolean
# or an array of strings. Anything else is an error.
proc wireload::parse_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {[regexp {^'([^']*)'$} $text -> body]} {
        return $body
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        set items {}
        foreach item [split $body ,] {
            set item [string trim $item]
            if {$item eq ""} { continue }
            lappend items [parse_value $item]
        }
        return $items
    }
    set number [string map {_ ""} $text]
    if {[string is double -strict $number] && ![regexp -nocase {inf|nan} $number]} {
        return [expr {double($number)}]
    }
    error "cannot read the value $text"
}

# [[spec]] rows of a configuration and of the files it includes, included
# files first. Include paths are taken from the working directory, as signoff
# takes them.
proc wireload::read_rows {path} {
    variable row_keys
    if {[catch {open $path} handle]} {
        error "cannot read $path"
    }
    set lines [split [read $handle] \n]
    close $handle

    set included {}
    set rows {}
    set table ""
    set row {}
    set count [llength $lines]
    for {set number 1} {$number <= $count} {incr number} {
        set line [strip_comment [lindex $lines $number-1]]
        set where "$path:$number"
        if {[string trim $line] eq ""} { continue }

        if {[regexp {^\s*\[\[\s*([\w.-]+)\s*\]\]\s*$} $line -> name] ||
                [regexp {^\s*\[\s*([\w.-]+)\s*\]\s*$} $line -> name]} {
            if {$table eq "spec"} { lappend rows $row }
            set table $name
            set row {}
            continue
        }
        if {![regexp {^\s*([\w.-]+)\s*=\s*(.*)$} $line -> key text]} {
            error "$where: cannot read the line"
        }

        # arrays and strings that run over several lines
        if {[regexp {^("""|''')} $text -> fence]} {
            while {[string first $fence $text 3] < 0} {
                if {$number >= $count} { error "$where: $key is never closed" }
                append text \n [lindex $lines $number]
                incr number
            }
            continue
        }
        while {[bracket_depth $text] > 0} {
            if {$number >= $count} { error "$where: $key is never closed" }
            append text " " [strip_comment [lindex $lines $number]]
            incr number
        }

        if {$table eq "" && $key eq "include"} {
            if {[catch {parse_value $text} files]} { error "$where: $files" }
            foreach file $files {
                lappend included {*}[read_rows $file]
            }
        } elseif {$table eq "spec" && $key in $row_keys} {
            if {[dict exists $row $key]} { error "$where: $key is set twice" }
            if {[catch {parse_value $text} value]} { error "$where: $value" }
            if {$key in {min max} && ![string is double -strict $value]} {
                error "$where: $key is not a number"
            }
            dict set row $key $value
        }
    }
    if {$table eq "spec"} { lappend rows $row }

    set names {}
    foreach row [concat $included $rows] {
        if {![dict exists $row name]} { error "$path: a row has no name" }
        set name [dict get $row name]
        if {$name in $names} { error "$path: row $name is given twice" }
        lappend names $name
    }
    return [concat $included $rows]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Values of a run's spec/values.csv, as a dict of row name to a list of
# numbers. A row printed as nan or with no value gets an empty list, so it
# shows as missing.
proc wireload::read_values {path} {
    variable csv_header
    if {[catch {open $path} handle]} {
        error "cannot read $path"
    }
    set lines [split [read $handle] \n]
    close $handle

    if {[catch {csv::split [lindex $lines 0]} header] || $header ne $csv_header} {
        error "$path: the header is not [join $csv_header ,]"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} { continue }
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $csv_header]} {
            error "$path:$number: cannot read the line"
        }
        lassign $fields row where value
        if {![regexp {^\w+$} $row]} {
            error "$path:$number: $row is not a row name"
        }
        if {![dict exists $values $row]} { dict set values $row {} }
        if {$value eq "" || [string tolower $value] eq "nan"} { continue }
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            error "$path:$number: $value is not a number"
        }
        dict lappend values $row [expr {double($value)}]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
# Margin of one value to a row's limits, positive inside, and the same as a
# percent of the binding limit. Both are empty for a row without limits; the
# percent alone is empty where the binding limit is zero.
proc wireload::margin {row value} {
    set candidates {}
    if {[dict exists $row min]} {
        lappend candidates [list [expr {$value - [dict get $row min]}] [dict get $row min]]
    }
    if {[dict exists $row max]} {
        lappend candidates [list [expr {[dict get $row max] - $value}] [dict get $row max]]
    }
    if {[llength $candidates] == 0} { return {{} {}} }
    lassign [lindex [lsort -real -index 0 $candidates] 0] margin bar
    set percent [expr {$bar == 0 ? "" : 100.0 * $margin / abs($bar)}]
    return [list $margin $percent]
}

# the value with the least margin, or for a row without limits the greatest
proc wireload::worst {row values} {
    if {[llength $values] == 0} { return "" }
    if {![dict exists $row min] && ![dict exists $row max]} {
        return [tcl::mathfunc::max {*}$values]
    }
    set pairs {}
    foreach value $values {
        lappend pairs [list [lindex [margin $row $value] 0] $value]
    }
    return [lindex [lsort -real -index 0 $pairs] 0 1]
}

proc wireload::limit_text {row} {
    set low [expr {[dict exists $row min] ? [format %g [dict get $row min]] : ""}]
    set high [expr {[dict exists $row max] ? [format %g [dict get $row max]] : ""}]
    if {$low ne "" && $high ne ""} { return "$low to $high" }
    if {$low ne ""} { return "at least $low" }
    if {$high ne ""} { return "at most $high" }
    return "none"
}

# One result per row whose figure comes from one of the benches. State is
# missing, lost (margin negative at wl = 2 only), fails (negative at wl = 1)
# or ok.
proc wireload::compare {rows first second benches} {
    set results {}
    foreach row $rows {
        if {![dict exists $row figure]} { continue }
        set bench [lindex [split [dict get $row figure] .] 0]
        if {$bench ni $benches} { continue }

        set result [dict create name [dict get $row name] limit [limit_text $row] \
            unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}] \
            stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]]
        set state ok
        foreach wl {1 2} values [list $first $second] {
            set list [expr {[dict exists $values [dict get $row name]] ? [dict get $values [dict get $row name]] : {}}]
            set value [worst $row $list]
            lassign {} margin percent
            if {$value eq ""} {
                set state missing
            } else {
                lassign [margin $row $value] margin percent
            }
            dict set result value$wl $value
            dict set result margin$wl $margin
            dict set result percent$wl $percent
        }

        set change ""
        if {$state ne "missing" && [dict get $result margin1] ne ""} {
            set change [expr {[dict get $result margin2] - [dict get $result margin1]}]
            if {[dict get $result margin1] < 0} {
                set state fails
            } elseif {[dict get $result margin2] < 0} {
                set state lost
            }
        }
        dict set result change $change
        dict set result state $state
        lappend results $result
    }
    return $results
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
proc wireload::number {value} {
    if {$value eq ""} { return "" }
    return [format %.4g $value]
}

proc wireload::margin_text {result wl} {
    set margin [dict get $result margin$wl]
    if {$margin eq ""} { return "" }
    set percent [dict get $result percent$wl]
    if {$percent eq ""} { return [number $margin] }
    return "[number $margin] ([format %.1f $percent] %)"
}

proc wireload::mark {result} {
    set marks {}
    if {[dict get $result state] ne "ok"} { lappend marks [dict get $result state] }
    if {[dict get $result stretch]} { lappend marks stretch }
    return [join $marks ", "]
}

proc wireload::change_text {result} {
    set change [dict get $result change]
    if {$change eq ""} { return "" }
    return [format %+.4g $change]
}

proc wireload::table {results} {
    set lines [list [list row limit unit "wl = 1" margin "wl = 2" margin change ""]]
    foreach result $results {
        set missing [expr {[dict get $result state] eq "missing"}]
        set cells [list [dict get $result name] [dict get $result limit] [dict get $result unit]]
        foreach wl {1 2} {
            set value [dict get $result value$wl]
            lappend cells [expr {$value eq "" ? "missing" : [number $value]}] [margin_text $result $wl]
        }
        lappend cells [change_text $result] [mark $result]
        lappend lines $cells
    }

    set widths {}
    foreach column [lindex $lines 0] { lappend widths 0 }
    foreach cells $lines {
        set index 0
        foreach cell $cells {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set text {}
    foreach cells $lines {
        set parts {}
        foreach cell $cells width $widths { lappend parts [format "%-*s" $width $cell] }
        lappend text [string trimright [join $parts "  "]]
    }
    return [join $text \n]
}

proc wireload::markdown {results} {
    set text [list "| Row | Limit | wl = 1 (margin) | wl = 2 (margin) | Margin change |" "|---|---|---|---|---|"]
    foreach result $results {
        set unit [dict get $result unit]
        set limit [dict get $result limit]
        set cells [list [dict get $result name] [expr {$limit eq "none" ? $limit : [string trim "$limit $unit"]}]]
        foreach wl {1 2} {
            set value [dict get $result value$wl]
            if {$value eq ""} {
                lappend cells missing
                continue
            }
            set cell [string trim "[number $value] $unit"]
            if {[dict get $result percent$wl] ne ""} {
                append cell " ([format %.1f [dict get $result percent$wl]] %)"
            } elseif {[dict get $result margin$wl] ne ""} {
                append cell " ([number [dict get $result margin$wl]])"
            }
            lappend cells $cell
        }
        set change [change_text $result]
        if {$change ne ""} { set change [string trim "$change $unit"] }
        set mark [mark $result]
        if {$mark ne ""} { set change [string trim "$change, $mark" ", "] }
        lappend cells $change
        lappend text "| [join $cells " | "] |"
    }
    return [join $text \n]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
proc wireload::main {arguments} {
    set format text
    set benches {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -markdown { set format markdown }
            -benches  { set arguments [lassign $arguments benches] }
            default   { error "unknown option $option" }
        }
    }
    if {[llength $arguments] != 3 || [llength $benches] == 0} {
        error "usage: wireload.tcl ?-markdown? -benches BENCHES CONFIG WL1_VALUES WL2_VALUES"
    }
    lassign $arguments config first second

    set rows [read_rows $config]
    set results [compare $rows [read_values $first] [read_values $second] $benches]
    if {[llength $results] == 0} {
        error "no row of $config comes from $benches"
    }
    puts [expr {$format eq "markdown" ? [markdown $results] : [table $results]}]

    set missing {}
    set lost {}
    foreach result $results {
        switch -- [dict get $result state] {
            missing { lappend missing [dict get $result name] }
            lost    { if {![dict get $result stretch]} { lappend lost [dict get $result name] } }
        }
    }
    if {[llength $missing]} {
        error "no figure for [join $missing {, }]"
    }
    if {[llength $lost]} {
        error "lost at wl = 2: [join $lost {, }]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {wireload::main $argv} message]} {
        puts stderr "wireload: $message"
        exit 1
    }
}
