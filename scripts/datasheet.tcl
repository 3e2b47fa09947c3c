#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# datasheet.tcl  --  datasheet from a sign-off report
# ------------------------------------------------------------------------------
package require json
package require sha256

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Source and run of a figure, by bench or by bench.figure. A row's own text
    # decides where it names a source, and this table must then agree with it.
    # The loop bench is listed figure by figure, because its runs differ.
    variable sources {
        osc                     {schematic "osc bench"}
        pfd                     {schematic "pfd bench"}
        start                   {schematic "start bench"}
        offset                  {schematic "offset bench, 30 mismatch seeds"}
        spur                    {schematic "spur bench"}
        model                   {model     "model bench, loop gain from transistor Kvco and pump currents"}
        relock                  {model     "relock bench, model measured on transistors at ss, controller RTL"}
        logic                   {model     "logic bench, controller RTL around the model fitted at ss"}
        jitter                  {estimate  "jitter bench, transistor .noise and the ring's ISF"}
        loop.check_fb_count     {schematic "loop bench, check run"}
        loop.check_vctl_move_mv {schematic "loop bench, check run"}
        loop.check_last_err_ps  {schematic "loop bench, check run"}
        loop.power_mw           {schematic "loop bench, check run"}
        loop.lock_err_ps        {schematic "loop bench, settling run, oscillator and dividers fitted, the rest on transistors"}
        loop.step_err_pct       {model     "loop bench, model run against the settling run"}
        pnr.setup_slack_ns      {layout    "pnr bench, OpenSTA on the routed controller at the slow and fast corners"}
        pnr.hold_slack_ns       {layout    "pnr bench, OpenSTA on the routed controller at the slow and fast corners"}
        pnr.drc_errors          {layout    "pnr bench, detailed router's violations"}
        pnr.gate_failures       {layout    "pnr bench, logic bench on the routed netlist with the cells' logic models"}
    }

    variable values_header "row,where,value,unit,netlist"
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
proc datasheet::read_text {path} {
    if {![file isfile $path]} {
        error "missing file: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc datasheet::git {args} {
    variable root
    if {[auto_execok git] eq ""} {
        error "git is not installed"
    }
    exec git -C $root {*}$args
}

proc datasheet::finite {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

# ------------------------------------------------------------------------------
# TOML
# ------------------------------------------------------------------------------
# Only what the sign-off files use: tables, arrays of tables, strings, numbers,
# booleans, one-line arrays and inline tables. Anything else is refused.
proc datasheet::toml_value {text} {
    set text [string trimleft $text]
    set first [string index $text 0]

    if {$first eq "\""} {
        set value ""
        for {set index 1} {$index < [string length $text]} {incr index} {
            set char [string index $text $index]
            if {$char eq "\\"} {
                incr index
                set escaped [string index $text $index]
                switch -- $escaped {
                    n       { append value \n }
                    t       { append value \t }
                    \" - \\ { append value $escaped }
                    default { error "unknown escape \\$escaped" }
                }
            } elseif {$char eq "\""} {
                return [list $value [string range $text $index+1 end]]
            } else {
                append value $char
            }
        }
        error "unterminated string"
    }

    if {$first eq "\[" || $first eq "\{"} {
        set close [expr {$first eq "\[" ? "\]" : "\}"}]
        set items {}
        set text [string trimleft [string range $text 1 end]]
        while {[string index $text 0] ne $close} {
            if {$first eq "\{"} {
                if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $text -> key text]} {
                    error "inline table without a key"
                }
                lappend items $key
            }
            lassign [toml_value $text] value text
            lappend items $value
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} {
                set text [string trimleft [string range $text 1 end]]
            } elseif {[string index $text 0] ne $close} {
                error "expected , or $close"
            }
        }
        return [list $items [string range $text 1 end]]
    }

    if {[regexp {^(true|false)(.*)$} $text -> value rest]} {
        return [list [expr {$value eq "true"}] $rest]
    }
    if {[regexp {^([+-]?[0-9][0-9_]*(?:\.[0-9]+)?(?:[eE][+-]?[0-9]+)?)(.*)$} $text -> value rest]} {
        return [list [string map {_ ""} $value] $rest]
    }
    error "not a value: [string range $text 0 20]"
}

# list of tables, each {name array values}; the first is the root table
proc datasheet::parse_toml {text path} {
    set tables {}
    set name ""
    set array 0
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^(\[\[?)\s*([A-Za-z0-9_.-]+)\s*(\]\]?)\s*(#.*)?$} $line -> open table close]} {
            if {[string length $open] != [string length $close]} {
                error "$path:$number: unbalanced table header"
            }
            lappend tables [list $name $array $values]
            set name $table
            set array [expr {$open eq "\[\["}]
            set values {}
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key rest]} {
            error "$path:$number: not understood: $line"
        }
        if {[catch {toml_value $rest} result]} {
            error "$path:$number: $result"
        }
        lassign $result value rest
        set rest [string trim $rest]
        if {$rest ne "" && [string index $rest 0] ne "#"} {
            error "$path:$number: text after the value: $rest"
        }
        if {[dict exists $values $key]} {
            error "$path:$number: $key given twice"
        }
        dict set values $key $value
    }
    lappend tables [list $name $array $values]
    return $tables
}

# ------------------------------------------------------------------------------
# Sign-off configuration
# ------------------------------------------------------------------------------
# Rows of the included limits come first, marked as the specification's, then
# the configuration's own rows, marked as the project's.
proc datasheet::read_config {path} {
    variable root
    set own [parse_toml [read_text $path] $path]
    set files {}
    set included [dict get [lindex $own 0 2]]
    if {[dict exists $included include]} {
        set include [dict get $included include]
        if {[file pathtype $include] ne "absolute"} {
            set include [file join $root $include]
        }
        lappend files specification [parse_toml [read_text $include] $include]
    }
    lappend files project $own

    set corners {}
    set rows {}
    foreach {origin tables} $files {
        foreach table $tables {
            lassign $table name array values
            if {$name eq "corner" && $array} {
                foreach key {name process vdd temp params} {
                    if {![dict exists $values $key]} {
                        error "$path: a corner has no $key"
                    }
                }
                lappend corners $values
            } elseif {$name eq "spec" && $array} {
                lappend rows [list $origin $values]
            }
        }
    }
    if {![llength $corners]} {
        error "$path: no corners"
    }
    if {![llength $rows]} {
        error "$path: no rows"
    }

    set names [lmap corner $corners { dict get $corner name }]
    set normal {}
    foreach row $rows {
        lassign $row origin values
        foreach key {name about figure} {
            if {![dict exists $values $key]} {
                error "$path: a row has no $key"
            }
        }
        set entry [dict create origin $origin min "" max "" unit "" stretch 0 corners $names]
        foreach key {name about figure min max unit stretch corners} {
            if {[dict exists $values $key]} {
                dict set entry $key [dict get $values $key]
            }
        }
        foreach corner [dict get $entry corners] {
            if {$corner ni $names} {
                error "$path: row [dict get $entry name] holds unknown corner $corner"
            }
        }
        lappend normal $entry
    }
    return [dict create corners $corners rows $normal]
}

# key and reason of every entry
proc datasheet::read_pending {path} {
    set pending [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path:$number: an entry without a reason: $line"
        }
        dict set pending $key $reason
    }
    return $pending
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
proc datasheet::read_report {folder} {
    if {![file isdirectory $folder]} {
        error "no report folder: $folder"
    }
    set path [file join $folder report.json]
    set text [read_text $path]
    if {[catch {json::json2dict $text} report]} {
        error "$path is not JSON: $report"
    }
    foreach key {name verdict figures checks inputs} {
        if {![dict exists $report $key]} {
            error "$path has no $key section"
        }
    }
    if {![dict exists $report checks spec items]} {
        error "$path has no spec check"
    }
    set items [dict create]
    foreach item [dict get $report checks spec items] {
        if {![dict exists $item name] || ![dict exists $item status]} {
            error "$path: a spec item without a name or status"
        }
        dict set items [dict get $item name] $item
    }
    return [dict create name [dict get $report name] verdict [dict get $report verdict] \
        figures [dict get $report figures] items $items inputs [dict get $report inputs]]
}

# row -> corner -> {value unit netlist}
proc datasheet::read_values {path} {
    variable values_header
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[string trim [lindex $lines 0]] ne $values_header} {
        error "$path: the first line is not $values_header"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path:$number: [llength $fields] fields, 5 expected: $line"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^\w+$} $row] || ![regexp {^\w+$} $where] || ![finite $value] || $netlist eq ""} {
            error "$path:$number: not understood: $line"
        }
        if {[dict exists $values $row $where]} {
            error "$path:$number: $row at $where given twice"
        }
        dict set values $row $where [list $value $unit $netlist]
    }
    if {![dict size $values]} {
        error "$path: no figures"
    }
    return $values
}

# The commit must hold every recorded input that it tracks, byte for byte.
proc datasheet::check_commit {commit inputs} {
    if {[catch {git rev-parse --verify --quiet "$commit^{commit}"} full]} {
        error "no commit $commit in this repository"
    }
    set checked 0
    dict for {path hash} $inputs {
        if {[string match build/* $path]} {
            continue
        }
        if {[catch {
            set handle [open |[list git -C $datasheet::root show $full:$path] rb]
            set data [read $handle]
            close $handle
        }]} {
            error "the report's input $path is not in commit $commit"
        }
        if {[sha2::sha256 -hex -- $data] ne $hash} {
            error "the report's input $path differs from commit $commit"
        }
        incr checked
    }
    if {!$checked} {
        error "the report records no tracked input to check commit $commit against"
    }
    return $checked
}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
# {margin limit} toward the nearer limit, positive when met; empty without a limit
proc datasheet::margin {figure min max} {
    set best {}
    if {$min ne ""} {
        set best [list [expr {double($figure) - $min}] $min]
    }
    if {$max ne ""} {
        set high [expr {double($max) - $figure}]
        if {![llength $best] || $high < [lindex $best 0]} {
            set best [list $high $max]
        }
    }
    return $best
}

# Percent of the limit, empty at a zero limit or in decibels, where a share of
# the limit means nothing.
proc datasheet::percent {margin limit unit} {
    if {$limit == 0 || [string match -nocase db* $unit]} {
        return ""
    }
    expr {100.0 * $margin / abs($limit)}
}

# corner of the least margin, the first of equals; empty without a limit
proc datasheet::worst {figures min max} {
    set corner ""
    set least ""
    dict for {where figure} $figures {
        set result [margin $figure $min $max]
        if {![llength $result]} {
            return ""
        }
        if {$least eq "" || [lindex $result 0] < $least} {
            set least [lindex $result 0]
            set corner $where
        }
    }
    return $corner
}

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
proc datasheet::about_source {about} {
    if {[regexp {(?:\(|[,;]\s*)model estimate\)$} $about]} {
        return estimate
    }
    if {[regexp {(?:\(|[,;]\s*)model\)$} $about]} {
        return model
    }
    if {[regexp {(?:\(|[,;]\s*)transistors\)$} $about]} {
        return schematic
    }
    return ""
}

# {source run} of a row; netlists are the views its figures were simulated on
proc datasheet::row_source {row netlists} {
    variable sources
    set name [dict get $row name]
    set figure [dict get $row figure]
    set bench [lindex [split $figure .] 0]
    set tag [about_source [dict get $row about]]

    set entry {}
    foreach key [list $figure $bench] {
        if {[dict exists $sources $key]} {
            set entry [dict get $sources $key]
            break
        }
    }
    if {$tag eq "" && ![llength $entry]} {
        error "row $name: its text names no source and bench $bench has none listed"
    }
    if {$tag ne "" && [llength $entry] && $tag ne [lindex $entry 0]} {
        error "row $name: its text says $tag, the bench table [lindex $entry 0]"
    }
    set kind [expr {$tag ne "" ? $tag : [lindex $entry 0]}]
    set run [expr {[llength $entry] ? [lindex $entry 1] : "$bench bench"}]

    foreach netlist $netlists {
        if {$kind eq "schematic" && $netlist ne "schematic"} {
            error "row $name: a transistor figure simulated on the $netlist netlist"
        }
    }
    return [list $kind $run]
}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
# One result a row: the row with its source, status, reason and per-corner
# figures {corner value margin percent status}.
proc datasheet::judge {config values pending report} {
    set design [dict get $report name]
    set known [lmap row [dict get $config rows] { dict get $row name }]
    foreach name [dict keys $values] {
        if {$name ni $known} {
            error "values.csv holds row $name, which the limits do not"
        }
    }

    set results {}
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        set min [dict get $row min]
        set max [dict get $row max]
        set key "$design:spec:$name"
        set figures [dict create]
        set netlists {}
        set missing {}

        if {[dict exists $values $name]} {
            dict for {where entry} [dict get $values $name] {
                if {$where ni [dict get $row corners]} {
                    error "row $name has a figure at $where, where it does not apply"
                }
            }
        }
        foreach corner [dict get $row corners] {
            if {![dict exists $values $name $corner]} {
                lappend missing $corner
                continue
            }
            lassign [dict get $values $name $corner] value unit netlist
            if {$unit ne [dict get $row unit]} {
                error "row $name at $corner is in '$unit', the limit in '[dict get $row unit]'"
            }
            dict set figures $corner $value
            lappend netlists $netlist
        }
        if {[llength $missing] && ![dict exists $pending $key]} {
            error "row $name has no figure at [join $missing {, }] and signoff/pending does not list it"
        }

        set corners {}
        set status met
        foreach corner [dict get $row corners] {
            if {$corner in $missing} {
                lappend corners [list $corner "" "" "" "not measured"]
                set status "not measured"
                continue
            }
            set value [dict get $figures $corner]
            set result [margin $value $min $max]
            if {![llength $result]} {
                lappend corners [list $corner $value "" "" measured]
                if {$status eq "met"} {
                    set status measured
                }
                continue
            }
            lassign $result amount limit
            set share [percent $amount $limit [dict get $row unit]]
            set state [expr {$amount >= 0 ? "met" : "not met"}]
            if {$state ne "met" && $status ne "not measured"} {
                set status "not met"
            }
            lappend corners [list $corner $value $amount $share $state]
        }

        set reason ""
        if {$status in {"not met" "not measured"}} {
            set reason [expr {[dict exists $pending $key] ? [dict get $pending $key] : "not listed in signoff/pending"}]
        }

        if {[dict exists $report items $name]} {
            set passed [expr {[dict get $report items $name status] eq "pass"}]
            if {$passed != ($status eq "met")} {
                error "row $name: the report says [dict get $report items $name status], its figures give $status"
            }
        } elseif {![dict get $row stretch]} {
            error "row $name: the report does not judge it"
        }

        set worst [worst $figures $min $max]
        if {$worst ne "" && [dict exists $report figures spec.$name]} {
            set recorded [dict get $report figures spec.$name]
            set value [dict get $figures $worst]
            if {abs($recorded - $value) > 1e-6 * max(abs($value), 1e-12)} {
                error "row $name: the report's figure $recorded is not the worst of values.csv ($value at $worst)"
            }
        }

        set source {}
        if {[dict size $figures]} {
            set source [row_source $row $netlists]
        }
        lappend results [dict merge $row [dict create source $source status $status reason $reason \
            worst $worst figures $corners]]
    }
    return $results
}

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
# corner -> {total blocks}; blocks are power_BLOCK_mw lines, where printed
proc datasheet::read_power {folder corners} {
    set power [dict create]
    foreach corner $corners {
        set path [file join $folder spec loop $corner command.log]
        set total {}
        set blocks {}
        foreach line [split [read_text $path] \n] {
            if {[regexp {^power_mw\s*=\s*(\S+)\s*$} $line -> value]} {
                lappend total $value
            } elseif {[regexp {^power_(\w+)_mw\s*=\s*(\S+)\s*$} $line -> block value]} {
                if {![finite $value]} {
                    error "$path: power of $block is not a number: $value"
                }
                dict set blocks $block $value
            }
        }
        if {[llength $total] != 1 || ![finite [lindex $total 0]]} {
            error "$path: [llength $total] power figures, one number expected"
        }
        dict set power $corner [dict create total [lindex $total 0] blocks $blocks]
    }
    return $power
}

# ------------------------------------------------------------------------------
# Interface tables of the README
# ------------------------------------------------------------------------------
# list of {intro header rows}; intro is the paragraph just before the table
proc datasheet::markdown_tables {text} {
    set tables {}
    set paragraph {}
    set table {}
    set fenced 0
    set closed 1
    foreach line [concat [split $text \n] [list ""]] {
        if {[string match ```* [string trim $line]]} {
            set fenced [expr {!$fenced}]
            set paragraph {}
            continue
        }
        if {$fenced} {
            continue
        }
        if {[string match |* [string trim $line]]} {
            set cells [lmap cell [lrange [split [string map {\\| \x01} [string trim $line]] |] 1 end-1] {
                string trim [string map {\x01 |} $cell]
            }]
            if {![regexp {^\|[\s|:-]+\|$} [string trim $line]]} {
                lappend table $cells
            }
            continue
        }
        if {[llength $table]} {
            lappend tables [list [join $paragraph " "] [lindex $table 0] [lrange $table 1 end]]
            set table {}
            set paragraph {}
            set closed 1
        }
        if {[string match #* $line]} {
            set paragraph {}
            set closed 1
        } elseif {[string trim $line] eq ""} {
            set closed 1
        } else {
            if {$closed} {
                set paragraph {}
                set closed 0
            }
            lappend paragraph [string trim $line]
        }
    }
    return $tables
}

# pll, controller and registers as {header rows}
proc datasheet::interface {text} {
    set found [dict create]
    foreach table [markdown_tables $text] {
        lassign $table intro header rows
        set name ""
        if {$header eq {Port Direction Function} && [string match *lasova_pll.sp* $intro]} {
            set name pll
        } elseif {$header eq {Port Direction Function} && [string match -nocase *controller* $intro]} {
            set name controller
        } elseif {$header eq {Address Bits Reset Access Function}} {
            set name registers
        }
        if {$name eq ""} {
            continue
        }
        if {[dict exists $found $name]} {
            error "README.md has two $name tables"
        }
        dict set found $name [list $header $rows]
    }
    foreach name {pll controller registers} {
        if {![dict exists $found $name]} {
            error "README.md has no $name table"
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
# {commit run} of a committed plot; run is the commit its clean-clone run
# tested, where the commit message names one
proc datasheet::plot_origin {path} {
    variable root
    set name [string range [file normalize $path] [string length $root]+1 end]
    if {[git status --porcelain -- $name] ne ""} {
        error "$name has changes that are not committed, so its run is unknown"
    }
    set log [git log -1 --format=%h%n%s -- $name]
    if {$log eq ""} {
        error "$name is not committed, so its run is unknown"
    }
    lassign [split $log \n] commit subject
    set run ""
    regexp {run of ([0-9a-f]{7,40})} $subject -> run
    return [list $commit $run]
}

# ------------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------------
proc datasheet::escape {text} {
    set text [string map {\\ \\\\ * \\* ` \\` | \\|} $text]
    regsub -all {(\w)_(?=\W|$)} $text {\1\\_} text
    return $text
}

# markdown cell with `code` spans
proc datasheet::from_markdown {text} {
    set result ""
    foreach piece [regexp -all -inline {`[^`]*`|[^`]+} $text] {
        if {[string match `* $piece]} {
            append result "``[string trim $piece `]``"
        } else {
            append result [escape $piece]
        }
    }
    return $result
}

proc datasheet::wrap {text width} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$word eq ""} {
            continue
        }
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return $lines
}

# grid table; widths are the wrapping widths of the columns
proc datasheet::grid {header rows widths} {
    set wrapped {}
    set sizes [lmap cell $header { string length $cell }]
    foreach row [concat [list $header] $rows] {
        set cells {}
        set column 0
        foreach cell $row width $widths {
            set lines [wrap $cell $width]
            foreach line $lines {
                lset sizes $column [expr {max([lindex $sizes $column], [string length $line], 1)}]
            }
            lappend cells $lines
            incr column
        }
        lappend wrapped $cells
    }

    set rule +[join [lmap size $sizes { string repeat - [expr {$size + 2}] }] +]+
    set double [string map {- =} $rule]
    set out [list $rule]
    set first 1
    foreach cells $wrapped {
        set height [tcl::mathfunc::max {*}[lmap lines $cells { llength $lines }]]
        for {set index 0} {$index < $height} {incr index} {
            set line |
            foreach lines $cells size $sizes {
                append line " [format %-*s $size [lindex $lines $index]] |"
            }
            lappend out $line
        }
        lappend out [expr {$first ? $double : $rule}]
        set first 0
    }
    return "[join $out \n]\n"
}

proc datasheet::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n"
}

proc datasheet::number {value} {
    if {$value == 0} {
        return 0
    }
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

proc datasheet::with_unit {value unit} {
    if {$unit eq ""} {
        return $value
    }
    return "$value $unit"
}

proc datasheet::limit_text {min max unit} {
    if {$min ne "" && $max ne ""} {
        if {$min == $max} {
            return [with_unit [number $min] $unit]
        }
        return [with_unit "[number $min] to [number $max]" $unit]
    }
    if {$min ne ""} {
        return "at least [with_unit [number $min] $unit]"
    }
    if {$max ne ""} {
        return "at most [with_unit [number $max] $unit]"
    }
    return "no limit"
}

proc datasheet::margin_text {amount share unit} {
    if {$amount eq ""} {
        return ""
    }
    if {[string match -nocase db* $unit]} {
        set unit dB
    }
    set text [with_unit [number $amount] $unit]
    if {$share ne ""} {
        append text " ([format %.1f $share] %)"
    }
    return $text
}

proc datasheet::row_result {results name} {
    foreach result $results {
        if {[dict get $result name] eq $name} {
            return $result
        }
    }
    error "no row $name"
}

# figures of a row by corner, corners without a figure left out
proc datasheet::corner_figures {results name} {
    set figures {}
    foreach corner [dict get [row_result $results $name] figures] {
        if {[lindex $corner 1] ne ""} {
            dict set figures [lindex $corner 0] [lindex $corner 1]
        }
    }
    if {![dict size $figures]} {
        error "row $name has no figure"
    }
    return $figures
}

# least and greatest of some figures, with their unit
proc datasheet::range_text {values unit} {
    set low [number [tcl::mathfunc::min {*}$values]]
    set high [number [tcl::mathfunc::max {*}$values]]
    if {$low ne $high} {
        append low " to $high"
    }
    return [with_unit $low $unit]
}

# least and greatest figure of a row, with its unit
proc datasheet::span {results name} {
    range_text [dict values [corner_figures $results $name]] [dict get [row_result $results $name] unit]
}

# least and greatest figure of a row that must lie above zero at every corner
proc datasheet::positive_span {results name} {
    set figures [corner_figures $results $name]
    dict for {where value} $figures {
        if {$value <= 0} {
            error "row $name is not above zero at $where"
        }
    }
    range_text [dict values $figures] [dict get [row_result $results $name] unit]
}

# least and greatest amount by which row upper lies above row lower, corner by
# corner; both rows need the same unit and corners, and upper must lie above lower
proc datasheet::gap_span {results lower upper} {
    set low [corner_figures $results $lower]
    set high [corner_figures $results $upper]
    set unit [dict get [row_result $results $lower] unit]
    if {[dict get [row_result $results $upper] unit] ne $unit} {
        error "rows $lower and $upper differ in unit"
    }
    if {[lsort [dict keys $low]] ne [lsort [dict keys $high]]} {
        error "rows $lower and $upper have figures at different corners"
    }
    set gaps {}
    dict for {where value} $high {
        set gap [expr {$value - [dict get $low $where]}]
        if {$gap <= 0} {
            error "row $upper does not lie above row $lower at $where"
        }
        lappend gaps $gap
    }
    range_text $gaps $unit
}

proc datasheet::source_text {result} {
    if {![llength [dict get $result source]]} {
        return ""
    }
    lassign [dict get $result source] kind run
    return "$kind, $run"
}

proc datasheet::results_table {results origin} {
    set rows {}
    foreach result $results {
        if {[dict get $result origin] ne $origin} {
            continue
        }
        set label "``[dict get $result name]``[expr {[dict get $result stretch] ? " (stretch)" : ""}]:\
            [escape [dict get $result about]]"
        set limit [limit_text [dict get $result min] [dict get $result max] [dict get $result unit]]
        set source [escape [source_text $result]]
        set first 1
        foreach corner [dict get $result figures] {
            lassign $corner where value amount share state
            set figure ""
            if {$value ne ""} {
                set figure [with_unit [number $value] [dict get $result unit]]
            }
            if {$state in {"not met" "not measured"}} {
                append state ": [escape [dict get $result reason]]"
            }
            if {[dict get $result stretch] && $state ne "not measured"} {
                append state " (stretch)"
            }
            if {$first} {
                lappend rows [list $label $limit $where $figure \
                    [margin_text $amount $share [dict get $result unit]] $state $source]
            } else {
                lappend rows [list "" "" $where $figure [margin_text $amount $share [dict get $result unit]] $state ""]
            }
            set first 0
        }
    }
    return [grid {Row Limit Corner Figure Margin Status Source} $rows {44 20 6 12 22 32 30}]
}

# relative path of a file in the project, seen from the folder of the output
proc datasheet::relative {path output} {
    set from [file split [file dirname [file normalize $output]]]
    set to [file split [file normalize $path]]
    set common 0
    while {$common < [llength $from] && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    return [join [concat $parts [lrange $to $common end]] /]
}

proc datasheet::plot_caption {path title redraw commit} {
    lassign [plot_origin $path] committed run
    set caption "$title. "
    if {$run eq ""} {
        append caption "Committed in $committed, whose message names no run."
    } elseif {[string match $run* $commit] || [string match $commit* $run]} {
        append caption "Drawn from the clean-clone run of $run, the run of section 4, and committed in $committed."
    } else {
        append caption "Drawn from the clean-clone run of $run and committed in $committed, so its figures can\
            differ a little from those of the run of section 4."
    }
    return "[escape $caption] ``$redraw`` draws it again."
}

proc datasheet::plots {output commit corners} {
    variable root
    set text ""
    set order [lmap corner $corners { dict get $corner name }]
    set kinds {
        tuning      {Frequency of every band against vctl at %1$s (schematic, osc bench)}
        lock        {Phase error after a 20 ps step at 7.0 GHz, %1$s in %2$s mode: settling run with the oscillator\
                     and dividers fitted and the rest on transistors, check run on transistors alone (schematic) and\
                     model run (model), loop bench}
        phase_noise {Closed-loop phase noise of each source at 7.0 GHz, %1$s (estimate from transistor .noise and\
                     the ring's ISF, jitter bench)}
    }
    foreach {kind title} $kinds {
        set found [glob -nocomplain -directory [file join $root doc plots] ${kind}_*.png]
        if {![llength $found]} {
            error "doc/plots holds no ${kind}_*.png"
        }
        set plots {}
        foreach path $found {
            set parts [lrange [split [file rootname [file tail $path]] _] [llength [split $kind _]] end]
            lassign $parts corner mode
            if {$corner ni $order} {
                error "[file tail $path] names no corner of the limits"
            }
            lappend plots [list [lsearch $order $corner] $path $corner $mode]
        }
        foreach plot [lsort -integer -index 0 [lsort -index 1 $plots]] {
            lassign $plot index path corner mode
            switch -- $kind {
                tuning      { set redraw "make osc CORNER=$corner" }
                lock        { set redraw "make loop CORNER=$corner MODE=$mode" }
                phase_noise { set redraw "make jitter CORNER=$corner" }
            }
            set caption [plot_caption $path [format [regsub -all {\s+} $title " "] $corner $mode] $redraw $commit]
            append text ".. figure:: [relative $path $output]\n   :width: 80%\n\n"
            foreach line [wrap $caption 100] {
                append text "   $line\n"
            }
            append text \n
        }
    }
    return $text
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
proc datasheet::document {context} {
    dict with context {}
    set verdict "SIGNOFF $verdict"
    set corner_names [lmap corner $corners { dict get $corner name }]
    set run "the sign-off run of commit $commit"

    set text ".. [string repeat - 78]\n"
    append text ".. datasheet.rst  --  generated by scripts/datasheet.tcl, do not edit\n"
    append text ".. [string repeat - 78]\n"
    append text ".. From the sign-off report of commit $commit ($report_folder) with verdict $verdict.\n"
    append text ".. Written again by make datasheet REPORT=$report_folder.\n\n"
    set title "lasova datasheet"
    append text "[string repeat = [string length $title]]\n$title\n[string repeat = [string length $title]]\n\n"
    append text "Generated from $run (``signoff run signoff/lasova.toml``), which ended in $verdict.\n\n"

    # description
    append text [heading "1. Description" =] \n
    append text [join [wrap "lasova is an integer-N charge-pump PLL that clocks one tile of a many-core processor\
        from 3.5 to 7.0 GHz. It multiplies a 250 MHz reference by an even N from 14 to 28 in 500 MHz steps. A\
        controller clocked by the reference searches a band code for every ratio once after reset and stores it,\
        so a level change relocks with the stored code and without a new search, with codes found near the\
        present temperature and supply. The design is on ASAP7 low-threshold FinFETs and is pre-layout, so no\
        figure here comes from an extracted layout." 110] \n]\n\n
    append text "The PLL contains the blocks below.\n\n"
    append text [grid {Block Function} {
        {pfd "precharged latch-based phase-frequency detector with matched delay cells on both inputs"}
        {cp "current-steering charge pump with a replica branch, and the vset switch that presets vctl and C1 to vmid"}
        {lpf "loop filter, R1 in series with C1, and C2 on vctl"}
        {vco "V-I converter starving a 3-stage ring, with a thermometer capacitor bank of 16 bands"}
        {div2 "TSPC divide-by-2"}
        {divn "counter from 7 to 14 that loads p and band at its terminal count"}
        {vmon "two clocked comparators that flag vctl below 0.375 vdd or above 0.625 vdd"}
        {bias "beta multiplier with start-up, V/R pump reference and the ladder for vmid and the vmon thresholds"}
        {buf "output buffer into 20 fF, clk held low while clk_en is low"}
        {lasova_ctrl "SystemVerilog controller: band search, lock detection, relock and registers"}
    } {12 80}]\n
    set fast [span $results blind_zone]
    set fallback [span $results blind_zone_fallback]
    set relock_fast [span $results relock_fast]
    set relock_fallback [span $results relock_fallback]
    set over_delta [positive_span $results blind_zone_over_delta]
    set saving [gap_span $results blind_zone blind_zone_fallback]
    append text [join [wrap "The detector has two modes, selected by pc_en. In the fast mode two pull-ups\
        precharge the dynamic nodes from each input edge until just after its delayed copy, so that a reset\
        released near 2 pi finds the node charging. The pull-ups act on the node above the series device that\
        the reset holds off, so in this release the fast-mode zone lies $over_delta above the margin between the\
        reset release and the input delay and $saving below the fallback zone (schematic, pfd bench). Its blind\
        zone is $fast over the corners (schematic, pfd bench). With pc_en low the pull-ups are off and the\
        detector is a plain latch-based PFD, the fallback mode, with a blind zone of $fallback (schematic, pfd\
        bench). At ss, after any ratio step with the vset preset and with codes found at that corner, the loop\
        relocks within $relock_fast in fast mode and $relock_fallback in fallback mode (model, relock bench).\
        These figures come from $run." 110] \n]\n\n

    # interface
    append text [heading "2. Interface" =] \n
    set intros {
        pll        {2.1 PLL ports} {The top level ``spice/lasova_pll.sp`` has the ports below.}
        controller {2.2 Controller ports} {The controller ``lasova_ctrl`` (``rtl/``) has the ports below. Every input other than fb is synchronous to ref.}
        registers  {2.3 Registers} {The controller's registers are listed below. Reserved bits read 0.}
    }
    foreach {name heading intro} $intros {
        lassign [dict get $interface $name] header rows
        append text [heading $heading -] \n $intro \n\n
        set converted [lmap row $rows { lmap cell $row { from_markdown $cell } }]
        set widths [lrepeat [llength $header] 24]
        lset widths end 70
        append text [grid $header $converted $widths] \n
    }

    # conditions
    append text [heading "3. Operating conditions" =] \n
    append text "Every figure is judged at the corners below.\n\n"
    set rows {}
    foreach corner $corners {
        set params [dict get $corner params]
        set row [list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
        foreach key {rfac cfac wl} {
            if {![dict exists $params $key]} {
                error "corner [dict get $corner name] has no $key"
            }
            lappend row [dict get $params $key]
        }
        lappend rows $row
    }
    append text [grid {Corner Process "vdd (V)" "Temperature (C)" rfac cfac wl} $rows {8 8 8 16 6 6 4}] \n
    append text [join [wrap "Resistors and capacitors are ideal, because the PDK has none, and are scaled by rfac\
        and cfac. Every net inside a cell that is not a port or a supply carries an estimated wire load scaled by\
        wl. Threshold mismatch is applied only in the offset bench." 110] \n]\n\n

    # results
    append text [heading "4. Results" =] \n
    append text [join [wrap "Every figure in this section comes from $run and is judged against its row's limit\
        at each corner where the row applies. The margin is the distance to the nearer limit, positive when the\
        limit is met, and is also given in percent of that limit where the limit is not zero and the unit is\
        linear. Stretch rows are marked. The source of each figure is one of the four below, followed by the\
        bench and run that printed it." 110] \n]\n\n
    append text [grid {Source Meaning} {
        {schematic "transistors of the schematic netlists, with junction geometry and estimated wire loads"}
        {model "the behavioural model or the loop-gain equations, with block values measured on transistors"}
        {estimate "random jitter estimated from transistor .noise and the ring's impulse sensitivity"}
        {layout "the controller's routed layout from the stock OpenROAD flow on the kit's standard cells"}
    } {10 90}] \n
    append text [heading "4.1 Specification" -] \n
    append text "The rows of the specification (``signoff/lasova.limits.toml``) are listed below.\n\n"
    append text [results_table $results specification] \n
    append text [heading "4.2 Project rows" -] \n
    append text [join [wrap "The rows that the project adds in ``signoff/lasova.toml`` are listed below." 110] \n]\n\n
    append text [results_table $results project] \n
    append text [join [wrap "The jitter rows exclude supply noise. The jitter bench prints its share apart, as\
        rj_supply_ps, for white noise of 100 nV/rtHz over 1 to 125 MHz on the supplies of the oscillator and its\
        bias, through the oscillator's supply pushing at the lock point and the loop's transfer. It also prints\
        fom_estimate_db, 10 log10 of rj_ps in seconds squared times the power in mW of the oscillator, its bias,\
        div2 and the output buffer, an estimate that leaves out the detector, pump, divider and monitor." 110] \n]\n\n

    # power
    append text [heading "5. Power" =] \n
    set row [row_result $results power]
    set rows {}
    foreach corner $corner_names {
        set value [dict get $power $corner total]
        set note [expr {$corner in [dict get $row corners] ? "row ``power``" : "printed by the bench, no row"}]
        lappend rows [list $corner "[number $value] mW" $note]
    }
    append text [join [wrap "The loop bench's check run gives the supply power of the whole PLL at 7.0 GHz,\
        with the output buffer into 20 fF, over the ten reference cycles after the phase step (schematic, check run\
        of the loop bench in $run). The power row is judged at\
        [join [dict get $row corners] {, }] only, against\
        [limit_text [dict get $row min] [dict get $row max] [dict get $row unit]], and the other corners are\
        given as the bench printed them." 110] \n]\n\n
    append text [grid {Corner Power Note} $rows {8 12 40}] \n
    set blocks [dict create]
    dict for {corner entry} $power {
        dict for {block value} [dict get $entry blocks] {
            dict set blocks $block $corner $value
        }
    }
    if {[dict size $blocks]} {
        append text "The bench also gives the power of each block below.\n\n"
        set rows {}
        dict for {block entry} $blocks {
            set row [list $block]
            foreach corner $corner_names {
                lappend row [expr {[dict exists $entry $corner] ? "[number [dict get $entry $corner]] mW" : ""}]
            }
            lappend rows $row
        }
        append text [grid [concat Block $corner_names] $rows [lrepeat [expr {[llength $corner_names] + 1}] 12]] \n
    } else {
        append text [join [wrap "The check run records only the total supply current, so the power of each\
            block was not measured." 110] \n]\n\n
    }

    # figures
    append text [heading "6. Figures" =] \n
    append text [join [wrap "The plots below are committed in ``doc/plots/`` and drawn by the make targets\
        named in each caption." 110] \n]\n\n
    append text [plots $output $commit $corners]

    # open items
    append text [heading "7. Open items" =] \n
    if {[dict size $pending]} {
        append text "The items of ``signoff/pending`` are listed below with their reasons.\n\n"
        set rows {}
        dict for {key reason} $pending {
            lappend rows [list "``$key``" [escape $reason]]
        }
        append text [grid {Item Reason} $rows {40 80}]
    } else {
        append text "``signoff/pending`` lists no item.\n"
    }
    return $text
}

proc datasheet::main {arguments} {
    variable root
    set options [dict create -commit "" -config [file join $root signoff lasova.toml] \
        -pending [file join $root signoff pending] -readme [file join $root README.md]]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        dict set options $option $value
    }
    if {[llength $arguments] != 2} {
        error "usage: datasheet.tcl ?-commit COMMIT? ?-config TOML? ?-pending FILE? ?-readme FILE? REPORT OUTPUT"
    }
    lassign $arguments folder output

    set report [read_report $folder]
    set values [read_values [file join $folder spec values.csv]]
    set config [read_config [dict get $options -config]]
    set pending [read_pending [dict get $options -pending]]

    # A ci_COMMIT folder names its commit, and any other report is taken as
    # the checked-out commit's. Either way the report's inputs must match it.
    set commit [dict get $options -commit]
    if {$commit eq "" && ![regexp {^ci_([0-9a-f]{7,40})$} [file tail $folder] -> commit]} {
        set commit [git rev-parse --short HEAD]
    }
    check_commit $commit [dict get $report inputs]

    set results [judge $config $values $pending $report]
    set corners [dict get $config corners]
    set context [dict create commit $commit verdict [dict get $report verdict] report_folder $folder \
        corners $corners results $results pending $pending output $output \
        power [read_power $folder [lmap corner $corners { dict get $corner name }]] \
        interface [interface [read_text [dict get $options -readme]]]]
    set text [document $context]

    set part $output.part
    set handle [open $part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $part $output
    puts "datasheet: $output from the report of commit $commit, verdict SIGNOFF [dict get $report verdict]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
