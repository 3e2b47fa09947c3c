# ------------------------------------------------------------------------------
# closed_loop.test  --  closed-loop model stimulus, deck and results
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model closed_loop.tcl]

# result files go to the system's temporary folder, never into the project
set scratch {}
proc scratch_file {text} {
    set handle [file tempfile path]
    puts -nonewline $handle $text
    close $handle
    lappend ::scratch $path
    return $path
}

set folders {}
proc scratch_folder {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    lappend ::folders $path
    return $path
}

proc file_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    split [string trimright $text \n] \n
}

# eprint's layout: a banner, the node names one a line, then the rows
proc eprint_text {names rows} {
    set text "\n**** Results Data ****\n\nTime or Step\n[join $names \n]\n\n\n"
    foreach row $rows {
        append text [format %.9e [lindex $row 0]]
        foreach state [lrange $row 1 end] { append text "    $state" }
        append text \n
    }
    return $text
}

# Band b runs at 7.1 - 0.25 b GHz at vmid with 2 GHz/V, so ratio r picks band 14 - 2 r.
proc linear_table {} {
    set table {}
    for {set band 0} {$band < 16} {incr band} {
        lappend table [list [expr {7.1e9 - 0.25e9 * $band}] 2e9]
    }
    return $table
}

proc loop_config {args} {
    dict merge [dict create vdd 0.665 rfac 1.2 cfac 1.2 vmid 0.3325 table [linear_table] \
        icp 4e-5 ioff -2e-6 ileak 0.0 r1 2000 c1 10e-12 c2 1e-12 rset 460 tres 4e-11 blind_fast 3e-11 \
        blind_fallback 3.5e-11 stop 10e-6 max_step 200e-12 scale {}] $args
}

proc scale_source {deck} {
    regexp -line {^vscale\s+scale 0 pwl\((.*)\)$} $deck -> levels
    return $levels
}

# PWL times in whole picoseconds
proc picoseconds {levels} {
    concat {*}[lmap {time value} $levels { list [format %.0f [expr {$time * 1e12}]] $value }]
}

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
test stimulus-start {the first line holds every pin's start level} -body {
    set path [scratch_file ""]
    closedloop::stimulus $path {}
    file_lines $path
} -result {{0.000000000000e+00 0s 0s 0s 0s 0s 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 1s 1s}}

test stimulus-buses {bus values go out top bit first, one line a time in order} -body {
    set path [scratch_file ""]
    closedloop::stimulus $path {{30e-9 wdata 131} {20e-9 rst_n 1} {0 ratio 1} {30e-9 addr 8} {30e-9 we 1}}
    file_lines $path
} -result {{0.000000000000e+00 0s 0s 0s 0s 1s 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 1s 1s}\
{2.000000000000e-08 1s 0s 0s 0s 1s 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 1s 1s}\
{3.000000000000e-08 1s 0s 0s 0s 1s 1s 1s 1s 0s 0s 0s 1s 0s 0s 0s 0s 0s 1s 1s 1s 1s}}

test stimulus-held {a level holds until the pin's next event} -body {
    set path [scratch_file ""]
    closedloop::stimulus $path {{10e-9 req 1} {14e-9 req 0} {12e-9 preset_on 0} {10e-9 ratio 6}}
    lmap line [file_lines $path] { lrange $line 0 5 }
} -result {{0.000000000000e+00 0s 0s 0s 0s 0s} {1.000000000000e-08 0s 1s 1s 1s 0s} {1.200000000000e-08 0s 1s 1s 1s 0s}\
{1.400000000000e-08 0s 0s 1s 1s 0s}}

test stimulus-unknown-pin {an unknown pin fails} -body {
    closedloop::stimulus [scratch_file ""] {{10e-9 ratio2 1}}
} -returnCodes error -result {unknown pin ratio2}

test stimulus-not-whole {a fraction, a word or a negative value fails} -body {
    set path [scratch_file ""]
    list [catch {closedloop::stimulus $path {{10e-9 ratio 1.5}}}] \
        [catch {closedloop::stimulus $path {{10e-9 req high}}}] \
        [catch {closedloop::stimulus $path {{10e-9 addr -1}}}]
} -result {1 1 1}

test stimulus-too-wide {a value wider than its pin fails} -body {
    set path [scratch_file ""]
    list [catch {closedloop::stimulus $path {{10e-9 ratio 7}}}] \
        [catch {closedloop::stimulus $path {{10e-9 ratio 8}}} message] $message \
        [catch {closedloop::stimulus $path {{10e-9 wdata 256}}}] \
        [catch {closedloop::stimulus $path {{10e-9 we 2}}}]
} -result {0 1 {ratio = 8 does not fit in 3 bits} 1 1}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
test deck-values {supply, bands, pump and run settings reach the deck} -body {
    set deck [closedloop::deck [loop_config] run/oscdiv.osdi run/ctrl.vvp run/pins.txt]
    list [regexp -line -inline {^\.param .*$} $deck] \
        [regexp -line -inline {^\+ f0 .*$} $deck] [regexp -line -inline {^\+ f15 .*$} $deck] \
        [regexp -line -inline {^xcp .*$} $deck] [regexp -line -inline {^tran .*$} $deck] \
        [regexp -line -inline {^pre_osdi .*$} $deck] [regexp -line -inline {^\.model bench_pins .*$} $deck] \
        [regexp {@[A-Z]+@} $deck]
} -result {{{.param vdd=0.665 rfac=1.2 cfac=1.2}} {{+ f0  = 7.100000e+09  k0  = 2.000000e+09}}\
{{+ f15 = 3.350000e+09  k15 = 2.000000e+09}}\
{{xcp     up dn cp_en vctl lasova_model_gated_cp icp=4e-5 ioff=-2e-6 ileak=0.0}} {{tran 2n 1.000000e-05 0 2.000e-10}} {{pre_osdi run/oscdiv.osdi}}\
{{.model bench_pins d_source(input_file="pins.txt")}} 0}

test deck-detector {pc_en selects the detector's blind zone, each mode's from the config} -body {
    regexp -line -inline {^xpfd .*$} [closedloop::deck [loop_config] a b c]
} -result {{xpfd    ref fb pc_en up dn lasova_model_pfd tres=4e-11 blind_fast=3e-11 blind_fallback=3.5e-11}}

test deck-blind-zones {both blind zones are needed, and a single blind zone is not enough} -body {
    set single [dict merge [dict remove [loop_config] blind_fast blind_fallback] {blind 3e-11}]
    list [catch {closedloop::deck [dict remove [loop_config] blind_fallback] a b c} message] \
        [string match {*blind_fallback*} $message] \
        [catch {closedloop::deck [loop_config blind_fast 0] a b c} message] $message \
        [catch {closedloop::deck $single a b c}]
} -result {1 1 1 {blind_fast is not a positive number: 0} 1}

test deck-cycles {the phase is saved and written in binary before the linearised data, only on request} -body {
    set plain [closedloop::deck [loop_config] a b c]
    set phase [closedloop::deck [loop_config cycles 1] a b c]
    set lines [split $phase \n]
    set written [lsearch $lines {write cycles.raw cycles}]
    list [regexp -line -inline {^save .*$} $plain] [string match *cycles.raw* $plain] \
        [regexp -line -inline {^save .*$} $phase] [lrange $lines $written-1 $written+1] \
        [regexp -line -inline {^nosc .*$} $phase]
} -result {{{save vctl vc1}} 0 {{save vctl vc1 cycles}} {{set filetype=binary} {write cycles.raw cycles}\
{linearize vctl vc1}} {{nosc vdd 0 vctl scale vband3 vband2 vband1 vband0 vp2 vp1 vp0 fbv cycles loop_oscdiv}}}

test deck-cycles-bad {cycles takes 0 or 1} -body {
    closedloop::deck [loop_config cycles yes] a b c
} -returnCodes error -result {cycles is 0 or 1, not yes}

test deck-scale-flat {no scale point leaves the oscillator at its own frequency} -body {
    scale_source [closedloop::deck [loop_config] a b c]
} -result {0 1.0}

test deck-scale-steps {points are sorted, a step rises in 1 ps and a ramp over its time} -body {
    set scale {{6e-6 1.0} {2e-6 0.95} {4e-6 1.05 1e-6}}
    picoseconds [scale_source [closedloop::deck [loop_config scale $scale] a b c]]
} -result {0 1.0 2000000 1.0 2000001 0.95 4000000 0.95 5000000 1.05 6000000 1.05 6000001 1.0}

test deck-scale-late-step {a step after 10 us still rises in 1 ps, not at one time} -body {
    # ngspice warns of non-increasing PWL time points where both print alike
    set levels [scale_source [closedloop::deck [loop_config scale {{66.2555e-6 0.95}}] a b c]]
    lassign $levels - - before - after
    list [llength $levels] [expr {$after > $before}] [format %.3f [expr {($after - $before) * 1e12}]]
} -result {6 1 1.000}

test deck-missing-value {a missing value fails} -body {
    closedloop::deck [dict remove [loop_config] rset] a b c
} -returnCodes error -match glob -result {*rset*}

test deck-not-positive {a zero, negative or garbled value fails} -body {
    list [catch {closedloop::deck [loop_config c1 0] a b c} message] $message \
        [catch {closedloop::deck [loop_config icp -4e-5] a b c}] \
        [catch {closedloop::deck [loop_config stop 10u] a b c}]
} -result {1 {c1 is not a positive number: 0} 1 1}

test deck-band-count {a band table without 16 entries fails} -body {
    list [catch {closedloop::deck [loop_config table [lrange [linear_table] 0 14]] a b c} message] $message \
        [catch {closedloop::deck [loop_config table [concat [linear_table] {{3e9 2e9}}]] a b c}]
} -result {1 {the band table has 15 bands, 16 expected} 1}

test deck-negative-offset {the pump offset and leakage may be zero or negative} -body {
    set deck [closedloop::deck [loop_config ioff 0.0 ileak -1e-9] a b c]
    regexp -line -inline {ioff=\S+ ileak=\S+} $deck
} -result {{ioff=0.0 ileak=-1e-9}}

# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------
# ref and fb rise together at 1 ns, then ref alone at a later time, with pc_en held;
# returns the up changes
proc detector_run {pc_en late} {
    close [file tempfile folder]
    file delete $folder
    file mkdir $folder
    set pins "0 0s 0s ${pc_en}s\n1e-9 1s 1s ${pc_en}s\n1.03e-9 0s 0s ${pc_en}s\n$late 1s 0s ${pc_en}s\n"
    set deck "model detector\n.param vdd=0.7 rfac=1 cfac=1\n.include [file join $::root model blocks.sp]\n"
    append deck "apins \[ref fb pc_en\] pins\n.model pins d_source(input_file=\"pins.txt\")\n"
    append deck "xpfd ref fb pc_en up dn lasova_model_pfd tres=40p blind_fast=30p blind_fallback=80p\n"
    append deck "vload a 0 0\nrload a 0 1\n.control\ntran 1p 1.5n\neprint up > up.txt\n.endc\n.end\n"
    foreach {name text} [list pins.txt $pins run.sp $deck .spiceinit "set num_threads=1\n"] {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    if {[auto_execok ngspice] eq ""} { error "ngspice is not installed" }
    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp 2>@1}
    cd $here
    set changes [dict get [closedloop::events [file join $folder up.txt] up] up]
    file delete -force $folder
    return [lmap change $changes { list [format %.3f [expr {[lindex $change 0] * 1e9}]] [lindex $change 1] }]
}

# The reset rises tres (40 ps) after both edges and falls after the blind zone of
# the mode: 1.070 ns with pc_en high, 1.120 ns with it low. A ref edge before then
# is lost.
test detector-blind-zone {pc_en high selects the fast blind zone, low the fallback's} -body {
    set result {}
    foreach pc_en {1 0} {
        lappend result [lmap late {1.06e-9 1.08e-9 1.11e-9 1.13e-9} {
            expr {[lindex [detector_run $pc_en $late] end 1] eq "1"}
        }]
    }
    return $result
} -result {{0 1 1 1} {0 0 0 1}}

test detector-pulse {the up pulse of coincident edges is tres wide in either mode} -body {
    list [lrange [detector_run 1 1.3e-9] 1 2] [lrange [detector_run 0 1.3e-9] 1 2]
} -result {{{1.010 1} {1.050 0}} {{1.010 1} {1.050 0}}}

# ------------------------------------------------------------------------------
# Event tables
# ------------------------------------------------------------------------------
test events-changes {only changes are kept, an unknown level becomes x} -body {
    set path [scratch_file [eprint_text {lock vset} {
        {0 0s 1s} {1e-9 0s 1s} {2e-9 1s 1s} {3e-9 Us 0s} {4e-9 1s 0s}}]]
    closedloop::events $path {lock vset}
} -result {lock {{0.000000000e+00 0} {2.000000000e-09 1} {3.000000000e-09 x} {4.000000000e-09 1}}\
vset {{0.000000000e+00 1} {3.000000000e-09 0}}}

test events-one-node {a single node's table passes over the banner lines} -body {
    set path [scratch_file [eprint_text ref {{0 0s} {1.0017e-9 1s} {3.0017e-9 0s} {5.0017e-9 1s}}]]
    closedloop::rising [dict get [closedloop::events $path ref] ref]
} -result {1.001700000e-09 5.001700000e-09}

test events-no-table {a file without the table, or of other nodes, fails} -body {
    set banner [scratch_file "\n**** Results Data ****\n\nTime or Step\nref\n\n\n"]
    set other [scratch_file [eprint_text {ref fb} {{0 0s 0s} {1e-9 1s 0s}}]]
    list [catch {closedloop::events $banner ref} message] $message \
        [catch {closedloop::events $other {lock}}]
} -match glob -result {1 {* holds no event table of ref} 1}

test events-missing-file {a missing file fails} -body {
    set path [scratch_file ""]
    file delete $path
    closedloop::events $path ref
} -returnCodes error -match glob -result {no file *}

# ------------------------------------------------------------------------------
# Inputs as the controller saw them
# ------------------------------------------------------------------------------
# A trace line of the d_cosim wrapper with fb, vlow and vhigh given and every
# other input low, ref and rst_n high
proc trace_line {time fb vlow vhigh} {
    return "in $time 11$fb$vlow$vhigh[string repeat 0 18]"
}

# A run folder with the controller's trace and ngspice's tables of fb and of the
# recorded nodes, each row {time fb vlow vhigh} in seconds
proc cosim_folder {spice seen} {
    set folder [scratch_folder]
    set trace {}
    foreach row $seen {
        lassign $row time fb vlow vhigh
        append trace [trace_line [format %.0f [expr {$time * 1e12}]] $fb $vlow $vhigh] \n
        append trace "out [format %.0f [expr {$time * 1e12}]] [string repeat 0 25]\n"
    }
    set fb {}
    set controls {}
    foreach row $spice {
        lassign $row time level vlow vhigh
        lappend fb [list $time ${level}s]
        set states {}
        foreach name $closedloop::recorded {
            lappend states [expr {$name eq "vlow" ? $vlow : $name eq "vhigh" ? $vhigh : 0}]s
        }
        lappend controls [concat $time $states]
    }
    foreach {name text} [list ctrl_trace.txt $trace fb.txt [eprint_text fb $fb] \
            controls.txt [eprint_text $closedloop::recorded $controls]] {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

set cosim_rows {{0 0 0 0} {1.0e-9 1 0 0} {3.0e-9 0 0 0} {5.001e-9 1 1 0} {7.0e-9 0 1 0} {9.001e-9 1 0 1}}

test traced-changes {input changes from the trace, in seconds, out lines skipped} -body {
    set path [scratch_file "[trace_line 0 0 0 0]\nout 0 [string repeat 0 25]\n[trace_line 1000 1 0 0]\n[trace_line 2000 1 1 0]\n"]
    set seen [closedloop::traced $path {vlow fb}]
    list [dict get $seen vlow] [dict get $seen fb]
} -result {{{0.0 0} {2e-9 1}} {{0.0 0} {1e-9 1}}}

test traced-bad {an unknown input, a garbled line, a short bit field or no input line fails} -body {
    set good [scratch_file "[trace_line 0 0 0 0]\n"]
    set garbled [scratch_file "[trace_line 0 0 0 0]\nin 10x0 [string repeat 0 23]\n"]
    set short [scratch_file "in 0 [string repeat 0 22]\n"]
    set bits [scratch_file "in 0 [string repeat 0 22]2\n"]
    set outputs [scratch_file "out 0 [string repeat 0 25]\n"]
    list [catch {closedloop::traced $good {clk_en}} message] $message \
        [catch {closedloop::traced $garbled fb} message] [string match {*line 2 is garbled*} $message] \
        [catch {closedloop::traced $short fb}] [catch {closedloop::traced $bits fb}] \
        [catch {closedloop::traced $outputs fb} message] [string match {*holds no input line} $message]
} -result {1 {clk_en is not a controller input} 1 1 1 1 1 1}

test undelivered-none {every change seen at its time passes} -body {
    closedloop::undelivered [cosim_folder $cosim_rows $cosim_rows]
} -result {}

test undelivered-lost {a vlow change the controller missed, and a late fb edge, are named} -body {
    set missed [lreplace $cosim_rows 3 4 {5.001e-9 1 0 0} {7.0e-9 0 0 0}]
    set late [lreplace $cosim_rows 3 3 {5.004e-9 1 1 0}]
    list [closedloop::undelivered [cosim_folder $cosim_rows $missed]] \
        [closedloop::undelivered [cosim_folder $cosim_rows $late]]
} -result {{{vlow changes 2 times, the controller saw 0}}\
{{fb to 1 at 0.005001 us, the controller saw 1 at 0.005004 us} {vlow to 1 at 0.005001 us, the controller saw 1 at 0.005004 us}}}

test undelivered-extra {a change the controller saw alone is named too} -body {
    set extra [lreplace $cosim_rows 5 5 {9.001e-9 1 0 0}]
    closedloop::undelivered [cosim_folder $extra $cosim_rows]
} -result {{vhigh changes 0 times, the controller saw 1}}

test undelivered-missing {a run without its trace fails} -body {
    set folder [cosim_folder $cosim_rows $cosim_rows]
    file delete [file join $folder ctrl_trace.txt]
    closedloop::undelivered $folder
} -returnCodes error -match glob -result {no file *ctrl_trace.txt}

# ------------------------------------------------------------------------------
# Levels and buses
# ------------------------------------------------------------------------------
set changes {{0 0} {10e-9 1} {20e-9 0} {30e-9 x} {40e-9 1}}

test rising-known {rising edges after the start level, not falling ones} -body {
    list [closedloop::rising $changes] [closedloop::rising {{0 1} {5e-9 0} {6e-9 1}}]
} -result {{10e-9 40e-9} 6e-9}

test level-known {a change counts from its own time on} -body {
    lmap time {5e-9 10e-9 19.9e-9 20e-9 35e-9 50e-9} { closedloop::level $changes $time }
} -result {0 1 1 0 x 1}

test level-before-start {before the first row the level is unknown} -body {
    closedloop::level {{1e-9 1}} 0.5e-9
} -result x

set band_events [dict create \
    b3 {{0 1} {10e-9 0}} \
    b2 {{0 0}} \
    b1 {{0 0} {10e-9 1}} \
    b0 {{0 1} {20e-9 x}}]

test bus-known {the first name is the top bit} -body {
    list [closedloop::bus $band_events {b3 b2 b1 b0} 5e-9] [closedloop::bus $band_events {b3 b2 b1 b0} 15e-9] \
        [closedloop::bus $band_events {b0 b1 b2 b3} 5e-9]
} -result {9 3 9}

test bus-unknown-bit {one unknown bit makes the bus unknown} -body {
    list [closedloop::bus $band_events {b3 b2 b1 b0} 25e-9] [closedloop::bus $band_events {b3 b2 b1} 25e-9]
} -result {x 1}

# ------------------------------------------------------------------------------
# Analog samples
# ------------------------------------------------------------------------------
# wrdata gives time vctl time vc1 on each row
set analog_text " 0.00000000e+00  3.00000000e-01  0.00000000e+00  3.20000000e-01 \n\
    2.00000000e-09  4.00000000e-01  2.00000000e-09  3.10000000e-01 \n\
    4.00000000e-09  4.00000000e-01  4.00000000e-09  3.30000000e-01 \n"

test analog-columns {vctl from the second column, vc1 from the fourth} -body {
    closedloop::analog [scratch_file $analog_text]
} -result {{0.00000000e+00 3.00000000e-01 3.20000000e-01} {2.00000000e-09 4.00000000e-01 3.10000000e-01}\
{4.00000000e-09 4.00000000e-01 3.30000000e-01}}

test analog-empty {a file without samples, or a missing file, fails} -body {
    set empty [scratch_file "time vctl time vc1\n"]
    set gone [scratch_file ""]
    file delete $gone
    list [catch {closedloop::analog $empty} message] $message [catch {closedloop::analog $gone}]
} -match glob -result {1 {* holds no samples} 1}

test analog-garbled {a row without vc1 or with a word for a value fails} -body {
    set short [scratch_file "$analog_text 6e-9 4e-1 6e-9\n"]
    set word [scratch_file "$analog_text 6e-9 0.4V 6e-9 3e-1\n"]
    list [catch {closedloop::analog $short}] [catch {closedloop::analog $word}]
} -result {1 1}

test sample-interpolated {linear between rows, in either column} -body {
    set samples [closedloop::analog [scratch_file $analog_text]]
    list [format %.4f [closedloop::sample $samples 1 0.5e-9]] [format %.4f [closedloop::sample $samples 2 1.5e-9]] \
        [format %.4f [closedloop::sample $samples 2 3e-9]] [format %.4f [closedloop::sample $samples 1 4e-9]]
} -result {0.3250 0.3125 0.3200 0.4000}

test sample-edges {the first row's value at the start, a row's own value on it} -body {
    set samples [closedloop::analog [scratch_file $analog_text]]
    list [format %.4f [closedloop::sample $samples 1 0.0]] [format %.4f [closedloop::sample $samples 2 2e-9]] \
        [format %.4f [closedloop::sample $samples 1 -1e-9]]
} -result {0.3000 0.3100 0.3000}

test sample-past-end {a time past the last row fails} -body {
    closedloop::sample [closedloop::analog [scratch_file $analog_text]] 1 4.001e-9
} -returnCodes error -result {no analog sample at 4.001e-09 s}

# ------------------------------------------------------------------------------
# Ratio tour
# ------------------------------------------------------------------------------
test tour-every-pair {every ordered pair of ratios once, from and back to the first} -body {
    set result {}
    foreach first {7 0 3} {
        set tour [closedloop::ratio_tour $first]
        set pairs [lmap from [lrange $tour 0 end-1] to [lrange $tour 1 end] { list $from $to }]
        set self [llength [lmap pair $pairs { if {[lindex $pair 0] != [lindex $pair 1]} continue; set pair }]]
        set range [lsort -integer -unique $tour]
        lappend result [list [llength $tour] [lindex $tour 0] [lindex $tour end] \
            [llength [lsort -unique $pairs]] $self $range]
    }
    return $result
} -result {{57 7 7 56 0 {0 1 2 3 4 5 6 7}} {57 0 0 56 0 {0 1 2 3 4 5 6 7}} {57 3 3 56 0 {0 1 2 3 4 5 6 7}}}

# ------------------------------------------------------------------------------
# Lock voltage and band search
# ------------------------------------------------------------------------------
test lock-voltage-known {distance from vmid by the band's gain, with reference and scale} -body {
    # band 14 at 3.6 GHz, 2 GHz/V: N = 14 at 3.5 GHz, at 3.889 GHz with a scale of 0.9,
    # and at 3.64 GHz from 260 MHz
    set table [linear_table]
    list [format %.4f [closedloop::lock_voltage $table 0.5 14 0]] \
        [format %.4f [closedloop::lock_voltage $table 0.5 14 0 250e6 0.9]] \
        [format %.4f [closedloop::lock_voltage $table 0.5 14 0 260e6]] \
        [format %.4f [closedloop::lock_voltage $table 0.5 0 7]]
} -result {0.4500 0.6444 0.5200 0.4500}

test search-known {each ratio picks the slowest band at least as fast as its target} -body {
    set table [linear_table]
    lmap ratio {0 1 2 3 4 5 6 7} { closedloop::search_result $table $ratio }
} -result {14 12 10 8 6 4 2 0}

test search-scale {a slower oscillator needs a faster band, a faster one a slower band} -body {
    # N = 14 needs 3.889 GHz at vmid with a scale of 0.9 and 3.182 GHz with 1.1
    set table [linear_table]
    list [closedloop::search_result $table 0 250e6 0.9] [closedloop::search_result $table 0 250e6 1.1]
} -result {12 15}

test search-out-of-range {a target above every band gives band 0, one below every band gives band 15} -body {
    set table [linear_table]
    list [closedloop::search_result $table 7 300e6] [closedloop::search_result $table 0 200e6]
} -result {0 15}

test search-exact {a band exactly at the target is fast enough} -body {
    set table [lmap entry [linear_table] { list [expr {[lindex $entry 0] - 0.1e9}] 2e9 }]
    list [closedloop::search_result $table 0] [closedloop::search_result $table 7]
} -result {14 0}

test search-uneven {uneven band steps: the slowest band that is fast enough, not the nearest} -body {
    # 4.5 GHz for N = 18; band 9 is nearer at 4.49 GHz but too slow
    set table {}
    foreach fmid {7.0 6.8 6.4 6.0 5.7 5.4 5.2 4.9 4.6 4.49 4.2 4.0 3.8 3.6 3.4 3.2} {
        lappend table [list [expr {$fmid * 1e9}] 2e9]
    }
    closedloop::search_result $table 2
} -result 8

# ------------------------------------------------------------------------------
# Codes in the outer quarters
# ------------------------------------------------------------------------------
# the linear table's bands at a gain, on a 1 V window about 0.5 V
proc linear_model {gain} {
    dict create vdd 1.0 vmid 0.5 table [lmap entry [linear_table] { list [lindex $entry 0] $gain }]
}

test outer-codes-known {a low and a high lock point on different ratios} -body {
    # at 2 GHz/V one band faster than the search locks 175 mV below vmid, two bands
    # slower 200 mV above it
    lassign [closedloop::outer_codes [linear_model 2e9] 7] low high
    list [lrange $low 0 1] [format %.3f [lindex $low 2]] [lrange $high 0 1] [format %.3f [lindex $high 2]]
} -result {{0 13} 0.325 {1 14} 0.700}

test outer-codes-other-ratio {a high point on the low point's own ratio is passed over} -body {
    lassign [closedloop::outer_codes [linear_model 2e9] 0] low high
    list [lrange $low 0 1] [lrange $high 0 1]
} -result {{1 11} {2 12}}

test outer-codes-none {a model with every lock point near the middle fails} -body {
    closedloop::outer_codes [linear_model 10e9] 7
} -returnCodes error -result {the model gives no pair of ratios with codes in the outer quarters}

# ------------------------------------------------------------------------------
# Controller sources
# ------------------------------------------------------------------------------
# a flow tree whose cell folder holds empty files of the given names
proc flow_tree {names} {
    set flow [scratch_folder]
    set cells [file join $flow platforms asap7 verilog stdcell]
    file mkdir $cells
    foreach name $names { close [open [file join $cells $name] w] }
    return $flow
}

set stock {asap7sc7p5t_AO_RVT_TT_201020.v asap7sc7p5t_INVBUF_RVT_TT_201020.v asap7sc7p5t_OA_RVT_TT_201020.v
    asap7sc7p5t_SEQ_RVT_TT_220101.v asap7sc7p5t_SIMPLE_RVT_TT_201020.v dff.v empty.v}

proc with_flow {flow script} {
    set saved [array get ::env FLOW_HOME]
    set ::env(FLOW_HOME) $flow
    try {
        uplevel 1 $script
    } finally {
        unset ::env(FLOW_HOME)
        array set ::env $saved
    }
}

test sources-rtl {without a netlist the controller is the RTL} -body {
    lmap path [closedloop::sources [scratch_folder]] { file join [file tail [file dirname $path]] [file tail $path] }
} -result {rtl/bandsearch.sv rtl/fbcount.sv rtl/lasova_ctrl.sv rtl/lockdet.sv rtl/regs.sv rtl/sequencer.sv}

test sources-netlist {a netlist comes after the RVT TT cell models and empty.v, without dff.v or the RTL} -body {
    set flow [flow_tree [concat $stock asap7sc7p5t_SEQ_LVT_TT_220101.v]]
    set folder [scratch_folder]
    set netlist [file join [scratch_folder] 6_final.v]
    close [open $netlist w]
    with_flow $flow {
        set sources [closedloop::sources $folder $netlist]
    }
    list [lmap path [lrange $sources 0 end-1] { file tail $path }] \
        [expr {[file dirname [lindex $sources 0]] eq [file join $flow platforms asap7 verilog stdcell]}] \
        [expr {[lindex $sources end] eq [file join $folder lasova_ctrl_netlist.v]}] \
        [llength [lsearch -all -glob $sources */rtl/*]]
} -result {{asap7sc7p5t_AO_RVT_TT_201020.v asap7sc7p5t_INVBUF_RVT_TT_201020.v asap7sc7p5t_OA_RVT_TT_201020.v\
 asap7sc7p5t_SEQ_RVT_TT_220101.v asap7sc7p5t_SIMPLE_RVT_TT_201020.v empty.v} 1 1 0}

test sources-netlist-keywords {the netlist is included under the Verilog-2005 keywords} -body {
    set folder [scratch_folder]
    set netlist [file join [scratch_folder] 6_final.v]
    close [open $netlist w]
    file_lines [closedloop::netlist_include $folder $netlist]
} -match glob -result {{`begin_keywords "1364-2005"} {`include "/*/6_final.v"} `end_keywords}

test sources-no-netlist {a missing netlist fails} -body {
    closedloop::sources [scratch_folder] /nonexistent/6_final.v
} -returnCodes error -result {no netlist /nonexistent/6_final.v}

test sources-missing-models {a flow tree without a cell group or empty.v fails} -body {
    set netlist [file join [scratch_folder] 6_final.v]
    close [open $netlist w]
    set no_seq [flow_tree [lsearch -all -inline -not -glob $stock *SEQ*]]
    set no_empty [flow_tree [lsearch -all -inline -not $stock empty.v]]
    list [with_flow $no_seq { catch {closedloop::sources [scratch_folder] $netlist} message }] \
        [string match "no single SEQ cell model in *" $message] \
        [with_flow $no_empty { catch {closedloop::sources [scratch_folder] $netlist} message }] \
        [string match "no empty.v in *" $message]
} -result {1 1 1 1}

test compile-bad-netlist {a netlist without lasova_ctrl, or with a cell of no model, fails to build} -body {
    set flow [flow_tree $stock]
    set other [file join [scratch_folder] other.v]
    set unknown [file join [scratch_folder] unknown.v]
    set handle [open $other w]
    puts $handle "module other_top (input a);\nendmodule"
    close $handle
    set handle [open $unknown w]
    puts $handle "module lasova_ctrl (input ref);\n    NOCELL_ASAP7_75t_R u0 (.A(ref));\nendmodule"
    close $handle
    set result {}
    with_flow $flow {
        foreach netlist [list $other $unknown] {
            lappend result [catch {closedloop::compile [scratch_folder] $netlist} message] \
                [string match "iverilog could not build the controller in *Unknown module type*" $message]
        }
    }
    return $result
} -result {1 1 1 1}

file delete -force {*}$folders
file delete {*}$scratch


# ngspice lowercases model strings, so a folder with capitals must not reach them
test deck-relative-names {the program and the pin file are named relative to the run folder} -body {
    set deck [closedloop::deck [loop_config] /Run/Folder/oscdiv.osdi /Run/Folder/ctrl.vvp /Run/Folder/pins.txt]
    list [regexp -line -inline {^\.model controller .*$} $deck] [regexp -line -inline {^\.model bench_pins .*$} $deck]
} -result {{{.model controller d_cosim(simulation="ivlng" sim_args=["ctrl.vvp"] delay=10p)}} {{.model bench_pins d_source(input_file="pins.txt")}}}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
test one-core {ngspice is held on one core that this process may use, or not held at all} -body {
    set command [closedloop::one_core]
    if {$command eq ""} { return "not held" }
    lassign $command tool option core
    regexp {:\s*(\S+)\s*$} [exec taskset -cp [pid]] -> list
    set cores {}
    foreach range [split $list ,] {
        lassign [split $range -] first last
        if {$last eq ""} { set last $first }
        for {set index $first} {$index <= $last} {incr index} { lappend cores $index }
    }
    list $tool $option [expr {$core in $cores ? "allowed" : "core $core outside $list"}]
} -match regexp -result {^(taskset -c allowed|not held)$}

cleanupTests
