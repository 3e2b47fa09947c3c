# ------------------------------------------------------------------------------
# values.tcl  --  .param lines and SPICE numbers
# ------------------------------------------------------------------------------

namespace eval values {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# value of a plain SPICE number such as 4.7k, 2p or 1.5e-3
proc values::number {text} {
    variable scales
    set word [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $word -> mantissa suffix]} {
        error "not a SPICE number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

# a finite decimal number; Tcl also takes nan and inf as doubles
proc values::finite {text} {
    if {![string is double -strict $text]} { return 0 }
    if {[catch {expr {abs($text) < Inf}} finite]} { return 0 }
    return $finite
}

# name and text of every .param assignment in a SPICE text, in order
proc values::parse {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} { continue }
        set rest [regsub -all {\s*=\s*} [string trim $rest] =]
        foreach item [regexp -all -inline {\S+} $rest] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $item -> name value]} {
                error "unreadable .param item: $item"
            }
            set name [string tolower $name]
            if {[dict exists $result $name]} { error "parameter $name is defined twice" }
            dict set result $name $value
        }
    }
    return $result
}

proc values::read {path} {
    if {![file exists $path]} { error "no file $path" }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set result [parse $text]
    if {[dict size $result] == 0} { error "no .param line in $path" }
    return $result
}

# numbers of the named parameters, each required
proc values::numbers {path names} {
    set given [read $path]
    set result [dict create]
    foreach name $names {
        if {![dict exists $given $name]} { error "$path has no parameter $name" }
        dict set result $name [number [dict get $given $name]]
    }
    return $result
}

# names of the given values that appear as plain numbers in a text; in an
# xschem file only the device values count, not the coordinates
proc values::carried {text given {kind plain}} {
    if {$kind eq "xschem"} {
        set text [join [regexp -all -inline {value=\S+} $text] \n]
    }
    set found {}
    foreach token [regexp -all -inline {[A-Za-z0-9_.+-]+} $text] {
        if {[catch {number $token} value]} { continue }
        dict for {name target} $given {
            if {$name ni $found && abs($value - $target) <= 1e-6 * abs($target)} {
                lappend found $name
            }
        }
    }
    return [lsort $found]
}
