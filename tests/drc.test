# ------------------------------------------------------------------------------
# drc.test  --  KLayout marker database reading and tables
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts drc.tcl]

proc case {name} {
    file join $::root tests cases drc $name
}

proc sorted {counts} {
    set result {}
    foreach group {top cells} {
        lappend result $group [lsort -stride 2 -dictionary [dict get $counts $group]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
test drc-known {markers of the top cell and of other cells are counted apart} -body {
    sorted [drc::tally [drc::read_report [case controller.lyrdb]]]
} -result {top {{M1.S.2 (unnamed)} 2 M1.S.6 3 V1.S.4 1} cells {LIG.S.4-5 2 V1.S.4 1}}

test drc-top {the top cell and the markers' cells come from the database} -body {
    set report [drc::read_report [case controller.lyrdb]]
    list [dict get $report top] [lsort -unique [lmap marker [dict get $report markers] {lindex $marker 1}]]
} -result {lasova_ctrl {DFFHQNx1_ASAP7_75t_R VIA_VIA12 lasova_ctrl}}

test drc-shape {each marker keeps its shape, entities undone} -body {
    set report [drc::read_report [case controller.lyrdb]]
    lindex [lsearch -inline -index 0 -all [dict get $report markers] V1.S.4] 0
} -result {V1.S.4 lasova_ctrl {edge-pair: (1.08,4.408;1.08,4.41)/(1.062,4.43;1.062,4.428)}}

test drc-reference {a second design gives its own counts} -body {
    sorted [drc::tally [drc::read_report [case reference.lyrdb]]]
} -result {top {{M1.S.2 (unnamed)} 2 M1.S.6 1 M4.S.5 1 V1.S.4 1} cells {LIG.S.4-5 2 V1.S.4 1}}

test drc-missing {a missing file fails} -body {
    drc::read_report [case absent.lyrdb]
} -returnCodes error -match glob -result {no marker database *absent.lyrdb}

test drc-truncated {a file cut short fails} -body {
    drc::read_report [case truncated.lyrdb]
} -returnCodes error -match glob -result {*truncated.lyrdb is not a marker database: *}

test drc-empty {an empty file and a file of another kind fail} -setup {
    set empty [makeFile "" empty.lyrdb]
    set other [makeFile "<?xml version=\"1.0\"?>\n<layer-properties>\n</layer-properties>\n" other.lyrdb]
} -body {
    list [catch {drc::read_report $empty}] [catch {drc::read_report $other} message] \
        [string match {*its root is <layer-properties>} $message]
} -cleanup {
    removeFile empty.lyrdb
    removeFile other.lyrdb
} -result {1 1 1}

test drc-unknown-rule {a marker of a category the database does not define fails} -body {
    drc::read_report [case unknown_rule.lyrdb]
} -returnCodes error -match glob -result {*unknown category "V2.S.4"}

test drc-unknown-cell {a marker in a cell variant the database does not list fails} -body {
    drc::read_report [case unknown_cell.lyrdb]
} -returnCodes error -match glob -result {*unknown cell "DFFHQNx1_ASAP7_75t_R:m0"}

test drc-no-top {a database without a top cell fails} -body {
    drc::read_report [case no_top.lyrdb]
} -returnCodes error -match glob -result {*no top cell}

# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------
test drc-unnamed {a blank rule name takes its description's rule, marked as unnamed} -body {
    list [drc::label "  " "M1.S.2 : Min. spacing : 25nm"] [drc::label "" "V0.S.1 : Min. spacing"] \
        [drc::label " " "no rule here"] [drc::label M1.S.6 "M1.S.6 : corner"]
} -result {{M1.S.2 (unnamed)} {V0.S.1 (unnamed)} (unnamed) M1.S.6}

test drc-run-together {a name that ran into its description keeps only the rule} -body {
    list [drc::label "LIG.SDT.S.8LIG.SDT.S.8 : Min. spacing between LIG and SDT : 14nm" ""] \
        [drc::label "V1.AUX.1V1.AUX.1 : V1 must be inside M1 and M2" ""] [drc::label "M1.S.1 : spacing" ""]
} -result {LIG.SDT.S.8 V1.AUX.1 {M1.S.1 : spacing}}

test drc-category-path {quoted, escaped and plain category references} -body {
    list [drc::category_path 'M1.S.6'] [drc::category_path {'  '}] [drc::category_path {'it\'s'.sub}] \
        [drc::category_path plain]
} -result {M1.S.6 {{  }} {it's sub} plain}

test drc-category-garbled {a reference that cannot be read fails} -body {
    list [catch {drc::category_path {'open}}] [catch {drc::category_path {'a'b}}] [catch {drc::category_path ""}]
} -result {1 1 1}

test drc-entities {entities are undone and an unknown one fails} -body {
    list [drc::unescape {a &lt;b&gt; &amp;amp; &#65;&#x42; [x] $y}] [catch {drc::unescape {&nbsp;}}] \
        [catch {drc::unescape {a & b}}]
} -result {{a <b> &amp; AB [x] $y} 1 1}

test drc-xml-nesting {a closing tag that does not match fails} -body {
    list [catch {drc::parse_xml "<a><b></a></b>"}] [catch {drc::parse_xml "<a><b/></a><c/>"}] \
        [lindex [drc::parse_xml "<a><b>x</b><c/></a>"] 2]
} -result {1 1 {{b x {}} {c {} {}}}}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
test drc-table {two designs side by side, a dot where a design has no marker of a rule} -body {
    set controller [drc::tally [drc::read_report [case controller.lyrdb]]]
    set reference [drc::tally [drc::read_report [case reference.lyrdb]]]
    drc::table [list lasova_ctrl $controller gcd $reference] top "Top cell"
} -result {Top cell                  lasova_ctrl         gcd
M1.S.2 (unnamed)                    2           2
M1.S.6                              3           1
M4.S.5                              .           1
V1.S.4                              1           1
Total                               6           5}

test drc-table-order {the columns follow the designs in either order} -body {
    set controller [drc::tally [drc::read_report [case controller.lyrdb]]]
    set reference [drc::tally [drc::read_report [case reference.lyrdb]]]
    lrange [split [drc::table [list gcd $reference lasova_ctrl $controller] top "Top cell"] \n] 2 3
} -result {{M1.S.6                             1            3} {M4.S.5                             1            .}}

test drc-table-cells {markers inside other cells have a table of their own} -body {
    set controller [drc::tally [drc::read_report [case controller.lyrdb]]]
    drc::table [list lasova_ctrl $controller] cells "Inside other cells"
} -result {Inside other cells        lasova_ctrl
LIG.S.4-5                           2
V1.S.4                              1
Total                               3}

cleanupTests
