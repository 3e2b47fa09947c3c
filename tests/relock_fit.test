# ------------------------------------------------------------------------------
# relock_fit.test  --  relock model parameters from corner runs
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts relock_fit.tcl]

proc case {name} {
    file join $::root tests cases relock_fit $name
}

proc case_text {name} {
    fit::read_text [case $name]
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Band b runs at 8 - 0.3 b GHz at vmid with 4 + 0.1 b GHz/V, vdd 0.7 V.
# The map gives the band whose frequencies a band takes.
proc segment_frequencies {segments {map {}}} {
    lmap segment $segments {
        lassign $segment band level
        if {[dict exists $map $band]} { set band [dict get $map $band] }
        expr {(8 - 0.3 * $band) * 1e9 + (4 + 0.1 * $band) * 1e9 * ($level - 0.35)}
    }
}

# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------
test relockfit-segments {16 bands at 0.375 vdd in Gray order, then back at 0.625 vdd} -body {
    set segments [relockfit::osc_segments 0.7]
    set low [lrange $segments 0 15]
    set high [lrange $segments 16 end]
    list [llength $segments] \
        [lsort -unique [lmap segment $low { format %.6g [lindex $segment 1] }]] \
        [lsort -unique [lmap segment $high { format %.6g [lindex $segment 1] }]] \
        [expr {[lmap segment $low { lindex $segment 0 }] eq $bandwidth::gray}] \
        [expr {[lmap segment $high { lindex $segment 0 }] eq [lreverse $bandwidth::gray]}]
} -result {32 0.2625 0.4375 1 1}

test relockfit-segment-periods {the low level guesses 15 % longer periods} -body {
    set segments [relockfit::osc_segments 0.7]
    set first [lindex $segments 0]
    set last [lindex $segments end]
    list [lindex $first 0] [lindex $last 0] [near [lindex $first 2] [expr {1.15 / 6.5e9}]] \
        [near [lindex $last 2] [expr {1.0 / 6.5e9}]]
} -result {0 0 1 1}

test relockfit-osc-deck {the oscillator run steps at 2 ps and keeps its windows} -body {
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    set segments [relockfit::osc_segments 0.7]
    lassign [relockfit::osc_deck $segments 1.2] deck windows stop
    list [regexp -all -line {^tran 1p \S+ 0 2p uic$} $deck] [regexp -all -line {^tran .* 1p uic$} $deck] \
        [llength $windows] [regexp -all -line {^alterparam} $deck]
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result {1 0 32 0}

test relockfit-band-table {frequency at vmid and gain of every band, band 0 first} -body {
    set segments [relockfit::osc_segments 0.7]
    set table [relockfit::band_table $segments [segment_frequencies $segments] 0.7]
    list [llength $table] \
        [lmap value [lindex $table 0] { format %.6g $value }] \
        [lmap value [lindex $table 10] { format %.6g $value }] \
        [lmap value [lindex $table 15] { format %.6g $value }]
} -result {16 {8e+09 4e+09} {5e+09 5e+09} {3.5e+09 5.5e+09}}

test relockfit-band-table-levels-swapped {the two levels swapped give a falling gain} -body {
    set segments [relockfit::osc_segments 0.7]
    set frequencies [segment_frequencies $segments]
    set swapped [concat [lreverse [lrange $frequencies 16 end]] [lreverse [lrange $frequencies 0 15]]]
    relockfit::band_table $segments $swapped 0.7
} -returnCodes error -result {band 0: the band does not speed up with vctl}

test relockfit-band-table-order {bands 4 and 5 swapped are an error} -body {
    set segments [relockfit::osc_segments 0.7]
    relockfit::band_table $segments [segment_frequencies $segments {4 5 5 4}] 0.7
} -returnCodes error -result {band 5 (6.8000 GHz) is not slower than band 4 (6.5000 GHz)}

test relockfit-band-table-missing {a missing segment is an error} -body {
    set segments [relockfit::osc_segments 0.7]
    relockfit::band_table $segments [lrange [segment_frequencies $segments] 0 end-1] 0.7
} -returnCodes error -result {31 frequencies for 32 segments}

test relockfit-band-table-garbled {a garbled frequency is an error} -body {
    set segments [relockfit::osc_segments 0.7]
    relockfit::band_table $segments [lreplace [segment_frequencies $segments] 3 3 nan] 0.7
} -returnCodes error -result {band 2 at 0.2625 V has a frequency of nan}

test relockfit-band-table-one-level {a band measured at one level only is an error} -body {
    set segments [relockfit::osc_segments 0.7]
    set frequencies [segment_frequencies $segments]
    lset segments 20 1 0.3
    relockfit::band_table $segments $frequencies 0.7
} -returnCodes error -match glob -result {band *: no points at both ends of the middle half}

# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------
test relockfit-timing {worst blind zone of each mode over sides and fb high times, pulse as tres} -body {
    set result [relockfit::timing_figures [case_text detector_run.txt] run.log]
    dict map {name value} $result { format %.6g [expr {$value * 1e12}] }
} -result {blind_fast 33.5 blind_fallback 36.5 tres 45}

test relockfit-timing-order {the worst zone is found on either side} -body {
    set text [case_text detector_run.txt]
    set swapped [string map {
        "fast_reflate_n14_ps = 30" "fast_reflate_n14_ps = 33.5"
        "fast_fblate_n14_ps = 33.5" "fast_fblate_n14_ps = 30"
        "fallback_reflate_n28_ps = 36.5" "fallback_reflate_n28_ps = 33"
        "fallback_fblate_n28_ps = 33" "fallback_fblate_n28_ps = 36.5"} $text]
    list [expr {$swapped ne $text}] \
        [dict map {name value} [relockfit::timing_figures $text run.log] { format %.6g [expr {$value * 1e12}] }] \
        [dict map {name value} [relockfit::timing_figures $swapped run.log] { format %.6g [expr {$value * 1e12}] }]
} -result {1 {blind_fast 33.5 blind_fallback 36.5 tres 45} {blind_fast 33.5 blind_fallback 36.5 tres 45}}

test relockfit-timing-pfd {the deck bench's own worst zones and lock pulse from its items} -body {
    set text [case_text pfd_ss.txt]
    set result [relockfit::timing_figures $text pfd_ss.txt]
    set figures [fit::figures $text]
    list [near [dict get $result blind_fast] [expr {[dict get $figures blind_fast_ps] * 1e-12}]] \
        [near [dict get $result blind_fallback] [expr {[dict get $figures blind_fallback_ps] * 1e-12}]] \
        [near [dict get $result tres] [expr {[dict get $figures lock_pulse_ps] * 1e-12}]]
} -result {1 1 1}

test relockfit-timing-missing-item {a blind-zone search that printed nothing is an error} -body {
    set text [regsub -line {^blind_fallback_fblate_n28_ps.*$} [case_text detector_run.txt] {}]
    relockfit::timing_figures $text run/timing/run.log
} -returnCodes error -result {run/timing/run.log printed no blind_fallback_fblate_n28_ps}

test relockfit-timing-missing-pulse {a run without the lock pulse is an error} -body {
    set text [regsub -line {^lock_pulse_ps = .*$} [case_text detector_run.txt] {}]
    relockfit::timing_figures $text run.log
} -returnCodes error -result {run.log printed no lock_pulse_ps}

test relockfit-timing-garbled {a garbled pulse width is an error} -body {
    set text [regsub -line {^lock_pulse_ps = .*$} [case_text detector_run.txt] {lock_pulse_ps = nan}]
    relockfit::timing_figures $text run.log
} -returnCodes error -result {run.log printed a garbled lock_pulse_ps: nan}

test relockfit-timing-garbled-zone {a garbled blind zone is an error} -body {
    set text [regsub -line {^blind_fast_fblate_n28_ps = .*$} [case_text detector_run.txt] \
        {blind_fast_fblate_n28_ps = 3x2}]
    relockfit::timing_figures $text run.log
} -returnCodes error -result {run.log printed a garbled blind_fast_fblate_n28_ps: 3x2}

test relockfit-timing-negative-zone {a negative blind zone is an error} -body {
    set text [regsub -line {^blind_fast_reflate_n14_ps = .*$} [case_text detector_run.txt] \
        {blind_fast_reflate_n14_ps = -1e+12}]
    relockfit::timing_figures $text run.log
} -returnCodes error -result {run.log: the blind-zone search fast_reflate_n14 did not converge}

test relockfit-timing-zero-pulse {a zero pulse width is an error} -body {
    set text [regsub -line {^lock_pulse_ps = .*$} [case_text detector_run.txt] {lock_pulse_ps = 0}]
    relockfit::timing_figures $text run.log
} -returnCodes error -result {run.log: the lock pulse width is not positive}

test relockfit-timing-deck {pfd.sp's circuit, its zero-phase charge run on two-element vectors and its searches} -body {
    set env(SIGNOFF_HEADER) corner/header.spice
    set env(SIGNOFF_NETLIST) corner/cells.spice
    set pfd [fit::read_text $relockfit::detector]
    set deck [relockfit::timing_deck $pfd]
    set sections [relockfit::sections [split $pfd \n]]
    set blind [join [relockfit::section $sections "Blind zone"] \n]
    set charge [relockfit::charge_section [relockfit::section $sections "Small-phase charge"] {0}]
    list [lrange [split $deck \n] 1 2] \
        [expr {[string first $blind $deck] > 0}] \
        [expr {[string first [join $charge \n] $deck] > 0}] \
        [regexp -all -line {^\s*tran } $deck] \
        [regexp -all -line {^let phases\[[0-9]+\] = } $deck] \
        [regexp -line {^let phases\[0\] = 0$} $deck] \
        [regexp -line {^let points = 1$} $deck] \
        [regexp -line {^let charges = vector\(2\) \* 0 \+ invalid$} $deck] \
        [string match {*Gain points*} $deck] \
        [string match {*Detector power*} $deck] \
        [string match {*$ROOT*} $deck] \
        [regexp -all -line {^\s*echo "blind_\w+_ps = } $deck] \
        [regexp -all -line {^\s*echo "(td|reset_release|lock_pulse)_ps = } $deck] \
        [regexp -all -line {^\s*echo "charge_} $deck]
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result {{{.include corner/header.spice} {.include corner/cells.spice}} 1 1 2 1 1 1 1 0 0 0 8 3 0}

# The power run, which the timing deck leaves out, sets no state that the
# searches rely on.
test relockfit-timing-deck-load {the blind-zone searches set the gate load and lead before their first run} -body {
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    set pfd [fit::read_text $relockfit::detector]
    set blind [join [relockfit::section [relockfit::sections [split $pfd \n]] "Blind zone"] \n]
    set first [regexp -inline -indices -line {^\s*tran } $blind]
    set before [string range $blind 0 [lindex $first 0 0]]
    list [llength $first] [regexp -line {^alterparam load = 0$} $before] \
        [regexp -line {^alterparam start = 20p$} $before] [regexp -line {^\s*reset$} $before]
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result {1 1 1 1}

test relockfit-charge-deck-changed {a pfd.sp whose charge phases changed is refused} -body {
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    set pfd [string map {"let points = 21" "let points = 11"} [fit::read_text $relockfit::detector]]
    relockfit::timing_deck $pfd
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -returnCodes error -result {the charge section of pfd.sp has no single line "let points = 21"}

test relockfit-timing-deck-section {a pfd.sp without the blind-zone section is refused} -body {
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    set pfd [string map {"* Blind zone," "* Zone,"} [fit::read_text $relockfit::detector]]
    relockfit::timing_deck $pfd
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -returnCodes error -result {pfd.sp has 0 sections titled Blind zone}

test relockfit-timing-deck-control {a pfd.sp without its .control block is refused} -body {
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    relockfit::timing_deck [regsub -line {^\.endc$} [fit::read_text $relockfit::detector] {}]
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -returnCodes error -result {pfd.sp holds no .control block}

# ------------------------------------------------------------------------------
# Pump and preset
# ------------------------------------------------------------------------------
test relockfit-pump {mean current, offset and leakage into vctl} -body {
    set result [relockfit::pump_model [case_text pump_run.txt] run.log]
    list [format %.6g [dict get $result icp]] [format %.6g [dict get $result ioff]] \
        [format %.6g [dict get $result ileak]]
} -result {4e-05 1.998e-06 1e-09}

test relockfit-pump-swapped {up and dn swapped give no current and an error} -body {
    set text [string map {pump_up pump_dn pump_dn pump_up} [case_text pump_run.txt]]
    relockfit::pump_model $text run/pump/run.log
} -returnCodes error -result {run/pump/run.log: the pump gave -3.9e-05 A with up and 4.1e-05 A with dn into vctl}

test relockfit-pump-missing {a missing operating point is an error naming the log} -body {
    set text [regsub -line {^pump_dn = .*$} [case_text pump_run.txt] {}]
    relockfit::pump_model $text run/pump/run.log
} -returnCodes error -result {run/pump/run.log gave 0 values of pump_dn, one expected}

test relockfit-pump-garbled {a garbled current is an error} -body {
    set text [regsub -line {^pump_idle = .*$} [case_text pump_run.txt] {pump_idle = nan}]
    relockfit::pump_model $text run.log
} -returnCodes error -result {run.log gave pump_idle = nan}

test relockfit-pump-deck {three operating points at vmid with up, then dn alone} -body {
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    set deck [relockfit::pump_deck 0.665]
    list [regexp -all -line {^op$} $deck] [regexp -all -line {^print pump_(idle|up|dn)$} $deck] \
        [regexp -line {^vforce vctl 0 dc \{0.5\*vdd\}$} $deck] \
        [regexp -all -line {^alter vupa dc = 0.665$} $deck] [regexp -all -line {^alter vdna dc = 0.665$} $deck]
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result {3 3 1 1 1}

# 32 ns / (ln(166.25 mV / 1.3174 mV) * 12 pF * 1.2)
test relockfit-preset {switch resistance from the residual on vc1 with C1 at cfac} -body {
    format %.6g [relockfit::preset_resistance [case_text preset_run.txt] 0.665 12e-12 1.2 run.log]
} -result 459.343

test relockfit-preset-sign {a residual of either sign gives the same resistance} -body {
    set text [string map {"= 1.3174" "= -1.3174"} [case_text preset_run.txt]]
    format %.6g [relockfit::preset_resistance $text 0.665 12e-12 1.2 run.log]
} -result 459.343

test relockfit-preset-unmoved {a residual above the start is an error naming the log} -body {
    set text [string map {"= 1.3174" "= 200"} [case_text preset_run.txt]]
    relockfit::preset_resistance $text 0.665 12e-12 1.2 run/preset/run.log
} -returnCodes error -result {run/preset/run.log: the preset error 0.2 does not lie between 0 and 0.16625}

test relockfit-preset-missing {a missing residual is an error} -body {
    relockfit::preset_resistance [case_text pump_run.txt] 0.665 12e-12 1.2 run.log
} -returnCodes error -result {run.log printed no preset_err_mv_vc1}

test relockfit-preset-garbled {a garbled residual is an error} -body {
    set text [string map {"= 1.3174" "= 1.3x"} [case_text preset_run.txt]]
    relockfit::preset_resistance $text 0.665 12e-12 1.2 run.log
} -returnCodes error -result {run.log printed a garbled preset_err_mv_vc1: 1.3x}

test relockfit-preset-deck {vset holds 32 ns from 0.75 vdd with the pump off} -body {
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    set deck [relockfit::preset_deck]
    list [regexp -line {^vseta seta  0 pulse\(0 \{vdd\} 1.000000e-09 20p 20p 3.200000e-08 100n\)$} $deck] \
        [regexp -line {^venab enab  0 dc 0$} $deck] \
        [regexp -line {^\.ic v\(vctl\)=\{0.75\*vdd\} v\(vc1\)=\{0.75\*vdd\}$} $deck] \
        [regexp -line {^meas tran vc1_end find v\(vc1\) at=3.300000e-08$} $deck]
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Fit file
# ------------------------------------------------------------------------------
# Band b runs at 8 - 0.3 b GHz at vmid with 4 + 0.1 b GHz/V.
proc known_fit {} {
    set table {}
    for {set band 0} {$band < 16} {incr band} {
        lappend table [list [expr {(8 - 0.3 * $band) * 1e9}] [expr {(4 + 0.1 * $band) * 1e9}]]
    }
    dict create vdd 0.665 rfac 1.2 cfac 1.2 vmid 0.3325 table $table blind_fast 32.5e-12 \
        blind_fallback 41.25e-12 tres 30.1e-12 icp 40.8e-6 ioff -0.12e-6 ileak 2.5e-9 \
        rset 459.3 r1 7000.0 c1 12e-12 c2 0.4e-12 cpu 251.3
}

proc remove_fit_files {} {
    file delete {*}[glob -nocomplain -directory [temporaryDirectory] fit_*.txt]
}

proc fit_file {name text} {
    set path [file join [temporaryDirectory] $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test relockfit-fit-file-round-trip {every value and band comes back as written} -body {
    set path [relockfit::write_fit [file join [temporaryDirectory] fit_round.txt] [known_fit]]
    set back [relockfit::read_fit $path]
    set known [known_fit]
    set differ {}
    dict for {name value} $known {
        if {$name eq "table"} { continue }
        if {[dict get $back $name] != $value} { lappend differ $name }
    }
    foreach pair [dict get $known table] other [dict get $back table] {
        if {[lindex $pair 0] != [lindex $other 0] || [lindex $pair 1] != [lindex $other 1]} { lappend differ $pair }
    }
    list [lsort [dict keys $back]] [llength [dict get $back table]] $differ
} -cleanup {
    remove_fit_files
} -result {{blind_fallback blind_fast c1 c2 cfac cpu icp ileak ioff r1 rfac rset table tres vdd vmid} 16 {}}

test relockfit-fit-file-bands {band 0 is the fastest, f and k of a band side by side} -body {
    set path [relockfit::write_fit [file join [temporaryDirectory] fit_bands.txt] [known_fit]]
    set lines [split [fit::read_text $path] \n]
    list [lsearch -inline -regexp $lines {^f0 }] [lsearch -inline -regexp $lines {^k15 }] \
        [lindex [relockfit::read_fit $path] end 15]
} -cleanup {
    remove_fit_files
} -result {{f0              8000000000.0} {k15             5500000000.0} {3500000000.0 5500000000.0}}

test relockfit-fit-file-missing {a missing value or band fails, naming it} -body {
    set text [fit::read_text [relockfit::write_fit [file join [temporaryDirectory] fit_full.txt] [known_fit]]]
    list [catch {relockfit::read_fit [fit_file fit_no_rset.txt [regsub -line {^rset .*\n} $text {}]]} message] \
        [file tail $message] \
        [catch {relockfit::read_fit [fit_file fit_no_k9.txt [regsub -line {^k9 .*\n} $text {}]]} message] \
        [file tail $message]
} -cleanup {
    remove_fit_files
} -result {1 {fit_no_rset.txt gives no rset} 1 {fit_no_k9.txt gives no k9}}

test relockfit-fit-file-garbled {a garbled value, an extra field, an unknown name or a repeat fails} -body {
    set text [fit::read_text [relockfit::write_fit [file join [temporaryDirectory] fit_text.txt] [known_fit]]]
    set result {}
    foreach {name changed} [list \
            value  [regsub -line {^icp (\s*)\S+$} $text {icp \14.08e-05x}] \
            extra  [regsub -line {^c1 (\s*)\S+$} $text {c1 \11.2e-11 F}] \
            name   "$text\nc3 4e-13\n" \
            repeat "$text\nvdd 0.7\n"] {
        catch {relockfit::read_fit [fit_file fit_$name.txt $changed]} message
        lappend result [file tail $message]
    }
    set result
} -cleanup {
    remove_fit_files
} -result {{fit_value.txt line 8 is garbled: icp             4.08e-05x} {fit_extra.txt line 13 is garbled: c1              1.2e-11 F} {fit_name.txt line 49 is garbled: c3 4e-13} {fit_repeat.txt gives vdd twice}}

test relockfit-fit-file-no-file {a fit file that was never written fails} -body {
    relockfit::read_fit [file join [temporaryDirectory] no_such_fit.txt]
} -returnCodes error -match glob -result {no file *no_such_fit.txt}

test relockfit-fit-file-bad-value {a fit with a value that is no number is not written} -body {
    relockfit::write_fit [file join [temporaryDirectory] fit_bad.txt] [dict replace [known_fit] tres 3x]
} -cleanup {
    remove_fit_files
} -returnCodes error -result {the fit's tres is no number: 3x}

test relockfit-figures {the model figures in their units} -body {
    relockfit::figures [known_fit]
} -result {{model_band0_ghz = 8.0000} {model_band15_ghz = 3.5000} {model_blind_fast_ps = 32.50} {model_blind_fallback_ps = 41.25} {model_lock_pulse_ps = 30.10} {model_icp_ua = 40.800} {model_ioff_na = -120.00} {model_ileak_na = 2.500} {model_rset_ohm = 459.3}}

# ------------------------------------------------------------------------------
# Bench environment
# ------------------------------------------------------------------------------
test relockfit-outside-bench {a measure outside a command bench is refused before any run} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
} -body {
    relockfit::measure [file join [temporaryDirectory] relockfit_outside]
} -cleanup {
    array set env $saved
} -returnCodes error -result {SIGNOFF_HEADER is not set: run this inside a signoff command bench}

test relockfit-timing-outside-bench {detector timing outside a command bench is refused before any run} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
} -body {
    set folder [file join [temporaryDirectory] relockfit_timing_outside]
    list [catch {relockfit::detector_timing $folder} message] $message [file exists $folder]
} -cleanup {
    array set env $saved
} -result {1 {SIGNOFF_HEADER is not set: run this inside a signoff command bench} 0}

test relockfit-missing-cfac {each of signoff's variables is required} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    array set env [list SIGNOFF_HEADER [file join $root tests cases bandwidth header_ss.spice] \
        SIGNOFF_NETLIST [file join $root tests cases values lpf_raw.spice] SIGNOFF_DIR [temporaryDirectory] \
        SIGNOFF_VDD 0.665 SIGNOFF_RFAC 1.2]
} -body {
    relockfit::environment
} -cleanup {
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    array set env $saved
} -returnCodes error -result {SIGNOFF_CFAC is not set: run this inside a signoff command bench}

test relockfit-corner {the corner comes from the header, checked against signoff's variables} -setup {
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_HEADER [file join $root tests cases bandwidth header_ss.spice] \
        SIGNOFF_NETLIST [file join $root tests cases values lpf_raw.spice] SIGNOFF_DIR [temporaryDirectory] \
        SIGNOFF_VDD 0.665 SIGNOFF_RFAC 1.2 SIGNOFF_CFAC 1.0]
} -body {
    relockfit::environment
} -cleanup {
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    array set env $saved
} -returnCodes error -result {the header's cfac (1.2) differs from SIGNOFF_CFAC (1.0)}

cleanupTests
