# ------------------------------------------------------------------------------
# reset_test.test  --  Icarus reset test on a copy of the RTL
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bug  [file join $root tests cases reset results_no_reset.patch]

# A folder in the system's temporary area holding rtl/ and reset_tb.sv, never
# the project's own tree.
proc copy_tree {} {
    close [file tempfile folder]
    file delete $folder
    file mkdir $folder
    file copy [file join $::root rtl] [file join $folder rtl]
    file copy [file join $::root tests logic reset_tb.sv] $folder
    return $folder
}

proc apply_patch {folder patch} {
    exec patch -s -d $folder -p1 -i $patch
}

# The reset test built and run as make reset-test does, with its exit status
# and its last verdict line
proc reset_run {folder} {
    set sources [lsort [glob -directory [file join $folder rtl] *.sv]]
    set program [file join $folder reset_tb.vvp]
    exec iverilog -g2012 -o $program [file join $folder reset_tb.sv] {*}$sources 2>@1
    set status [catch {exec vvp -n $program 2>@1} output]
    set verdict [lindex [regexp -all -inline -line {^RESET TEST.*$} $output] end]
    return [list [expr {$status == 0 && $verdict eq "RESET TEST PASS"}] $verdict]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
test reset-clean {the RTL as committed passes} -setup {
    set folder [copy_tree]
} -body {
    reset_run $folder
} -cleanup {
    file delete -force $folder
} -result {1 {RESET TEST PASS}}

test reset-results-unreset {search results without their reset fail at address 11} -setup {
    set folder [copy_tree]
} -body {
    apply_patch $folder $bug
    lassign [reset_run $folder] pass verdict
    list $pass [string match {RESET TEST FAIL: rdata at 11 *} $verdict]
} -cleanup {
    file delete -force $folder
} -result {0 1}

test reset-tree-untouched {the patch leaves the tree's regs.sv as it was} -setup {
    set folder [copy_tree]
    set handle [open [file join $root rtl regs.sv]]
    set before [read $handle]
    close $handle
} -body {
    apply_patch $folder $bug
    set handle [open [file join $root rtl regs.sv]]
    set after [read $handle]
    close $handle
    list [expr {$after eq $before}] [regexp {results\[i\]\s+<= '0;} $after]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test reset-patch-garbled {a patch that does not apply is an error} -setup {
    set folder [copy_tree]
    close [file tempfile garbled]
    set handle [open $garbled w]
    puts $handle "--- a/rtl/regs.sv\n+++ b/rtl/regs.sv\n@@ -1,1 +1,1 @@\n-no such line\n+other line"
    close $handle
} -body {
    apply_patch $folder $garbled
} -cleanup {
    file delete -force $folder $garbled
} -returnCodes error -match glob -result *

cleanupTests
