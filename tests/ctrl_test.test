# ------------------------------------------------------------------------------
# ctrl_test.test  --  directed and reset tests on patched copies of the RTL
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ctrl]

# A folder in the system's temporary area holding rtl/ and both testbenches,
# never the project's own tree
proc copy_tree {} {
    close [file tempfile folder]
    file delete $folder
    file mkdir $folder
    file copy [file join $::root rtl] [file join $folder rtl]
    foreach bench {ctrl_tb reset_tb} {
        file copy [file join $::root tests logic $bench.sv] $folder
    }
    return $folder
}

proc apply_patch {folder name} {
    exec patch -s -d $folder -p1 -i [file join $::cases $name.patch]
}

# A testbench built and run as its make target does: the exit status, the
# verdict line and the ERROR lines
proc bench_run {folder bench verdict} {
    set sources [lsort [glob -directory [file join $folder rtl] *.sv]]
    set program [file join $folder $bench.vvp]
    exec iverilog -g2012 -o $program [file join $folder $bench.sv] {*}$sources 2>@1
    set status [catch {exec vvp -n $program 2>@1} output]
    set last [lindex [regexp -all -inline -line "^$verdict.*\$" $output] end]
    set errors [regexp -all -inline -line {^ERROR at [0-9.]+ ns: .*$} $output]
    return [list [expr {$status == 0 && $last eq "$verdict PASS"}] $last $errors]
}

# the messages of the ERROR lines, without their times, once each
proc messages {errors} {
    lsort -unique [lmap line $errors { regsub {^ERROR at [0-9.]+ ns: } $line {} }]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
test ctrl-clean {both tests pass on the RTL as committed} -setup {
    set folder [copy_tree]
} -body {
    list [lrange [bench_run $folder ctrl_tb "CTRL TEST"] 0 1] [lrange [bench_run $folder reset_tb "RESET TEST"] 0 1]
} -cleanup {
    file delete -force $folder
} -result {{1 {CTRL TEST PASS}} {1 {RESET TEST PASS}}}

test ctrl-clk-en-late {clk_en a cycle late after a loss fails on clk_en without lock} -setup {
    set folder [copy_tree]
} -body {
    apply_patch $folder clk_en_after_loss
    lassign [bench_run $folder ctrl_tb "CTRL TEST"] pass verdict errors
    list $pass [messages $errors]
} -cleanup {
    file delete -force $folder
} -result {0 {{clk_en high with lock low}}}

test ctrl-centring-invalid {a centring step on an invalid entry fails the invalid-entry step} -setup {
    set folder [copy_tree]
} -body {
    apply_patch $folder centring_invalid_entry
    lassign [bench_run $folder ctrl_tb "CTRL TEST"] pass verdict errors
    list $pass [lsearch -all -inline -glob [messages $errors] *entry*]
} -cleanup {
    file delete -force $folder
} -result {0 {{band with entry 0 invalid is 15, expected 14} {entry 0 written invalid is 15, expected 5}\
{lock rises with entry 0 invalid is 1, expected 0} {vlow with entry 0 invalid is 0, expected 1}}}

test ctrl-retry-invalid {a neighbour band tried on an invalid entry fails the timeout step} -setup {
    set folder [copy_tree]
} -body {
    apply_patch $folder retry_invalid_entry
    lassign [bench_run $folder ctrl_tb "CTRL TEST"] pass verdict errors
    list $pass [llength [lsearch -all -glob [messages $errors] {band after the timeout with entry 0 invalid is *}]]
} -cleanup {
    file delete -force $folder
} -result {0 1}

test ctrl-bias-fast-long {bias_fast held through the whole wait fails both tests at edge 130} -setup {
    set folder [copy_tree]
} -body {
    apply_patch $folder bias_fast_whole_wait
    lassign [bench_run $folder ctrl_tb "CTRL TEST"] pass verdict errors
    lassign [bench_run $folder reset_tb "RESET TEST"] reset_pass reset_verdict
    list $pass [lindex [messages $errors] 0] $reset_pass [regsub { at [0-9.]+ ns$} $reset_verdict {}]
} -cleanup {
    file delete -force $folder
} -result {0 {bias_fast is 1 130 edges after the release} 0 {RESET TEST FAIL: bias_fast is 1 130 edges after the release}}

test ctrl-request-after-search {a request during a search served only after the lock at the searched ratio fails} -setup {
    set folder [copy_tree]
} -body {
    apply_patch $folder request_after_search_lock
    lassign [bench_run $folder ctrl_tb "CTRL TEST"] pass verdict errors
    list $pass [messages $errors]
} -cleanup {
    file delete -force $folder
} -result {0 {{clk_en rose at ratio 0 with the request for 2 pending} {lock rises after the request during the search is 1, expected 2}\
{p after the request during the search is 0, expected 2}}}

test ctrl-tree-untouched {the patches leave the tree's sequencer.sv as it was} -setup {
    set folder [copy_tree]
    set handle [open [file join $root rtl sequencer.sv]]
    set before [read $handle]
    close $handle
} -body {
    foreach name {clk_en_after_loss centring_invalid_entry retry_invalid_entry bias_fast_whole_wait
        request_after_search_lock} {
        file delete -force [file join $folder rtl]
        file copy [file join $root rtl] [file join $folder rtl]
        apply_patch $folder $name
    }
    set handle [open [file join $root rtl sequencer.sv]]
    set after [read $handle]
    close $handle
    expr {$after eq $before}
} -cleanup {
    file delete -force $folder
} -result 1

test ctrl-patch-headers {every patch says first that it is a deliberate test bug} -body {
    lmap path [lsort [glob -directory $cases *.patch]] {
        set handle [open $path]
        set first [gets $handle]
        close $handle
        string match "Deliberate test bug*" $first
    }
} -result {1 1 1 1 1}

test ctrl-patch-garbled {a patch that does not apply is an error} -setup {
    set folder [copy_tree]
    set saved $cases
    close [file tempfile garbled .patch]
    set cases [file dirname $garbled]
    set handle [open $garbled w]
    puts $handle "--- a/rtl/sequencer.sv\n+++ b/rtl/sequencer.sv\n@@ -1,1 +1,1 @@\n-no such line\n+other line"
    close $handle
} -body {
    apply_patch $folder [file rootname [file tail $garbled]]
} -cleanup {
    set cases $saved
    file delete -force $folder $garbled
} -returnCodes error -match glob -result *

cleanupTests
