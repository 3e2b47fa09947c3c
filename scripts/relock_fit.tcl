# ------------------------------------------------------------------------------
# relock_fit.tcl  --  relock model parameters measured at the bench corner
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join $here fit.tcl]
source [file join [file dirname $here] bench model.tcl]

namespace eval relockfit {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable detector  [file join $root bench pfd.sp]
    variable drivers   [file join $root build netlist drivers.spice]
    variable required  {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_RFAC SIGNOFF_CFAC}

    # Oscillator segments, timed over two cycles because the divider's load
    # moves single periods by 0.4 %. With two cycles osc_deck waits 0.8 ns
    # after each band change; its 0.3 ns table wait moved gains at ss by up to
    # 2.6 %. Period guesses at the low level are 15 % longer than the model
    # bench's guesses at vmid.
    variable cycles      2
    variable low_stretch 1.15
    variable osc_step    2p

    # blind-zone searches of pfd.sp, in the order of its item index
    variable items {
        fast_reflate_n14     fast_reflate_n28     fast_fblate_n14     fast_fblate_n28
        fallback_reflate_n14 fallback_reflate_n28 fallback_fblate_n14 fallback_fblate_n28
    }

    # vset rises after the start, then holds for fit::preset_time. Steps of
    # 10 ps left the residual on vc1 within 0.03 % of 1 ps steps at a tenth
    # of the CPU time.
    variable preset_rise 1e-9
    variable preset_step 10p

    # ngspice CPU seconds of the last measure, by part
    variable spent [dict create]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
proc relockfit::environment {} {
    variable required
    foreach name $required {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set: run this inside a signoff command bench"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($name)]} { error "$name names no readable file: $::env($name)" }
    }
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    return [bandwidth::corner $::env(SIGNOFF_HEADER) [array get ::env SIGNOFF_*]]
}

# One ngspice run in folder/name. bandwidth::simulate empties the run folder
# but for its hidden files, so the .spiceinit written first stays.
proc relockfit::simulate {folder name part text} {
    variable spent
    set place [file join $folder $name]
    file mkdir $place
    set handle [open [file join $place .spiceinit] w]
    puts $handle "osdi [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]"
    puts $handle "set num_threads=1"
    close $handle

    set before $bandwidth::cpu
    lassign [bandwidth::simulate $place $text] log
    if {$before eq "" || $bandwidth::cpu eq ""} {
        error "$name: no CPU time for the run, see [file join $place cpu.txt]"
    }
    set used [expr {$bandwidth::cpu - $before}]
    set total $used
    if {[dict exists $spent $part]} { set total [expr {$total + [dict get $spent $part]}] }
    dict set spent $part $total
    return [list $log [file join $place run.log] $used]
}

proc relockfit::header_lines {title} {
    list $title ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
}

# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------
proc relockfit::period_guess {band} {
    expr {pow($bandwidth::band_ratio, $band) / $bandwidth::fastest}
}

# Gray order at the low level and back at the high one, so vctl steps once
proc relockfit::osc_segments {vdd} {
    variable low_stretch
    set low [expr {$fit::middle_low * $vdd}]
    set high [expr {$fit::middle_high * $vdd}]
    set segments {}
    foreach band $bandwidth::gray {
        lappend segments [list $band $low [expr {$low_stretch * [period_guess $band]}]]
    }
    foreach band [lreverse $bandwidth::gray] {
        lappend segments [list $band $high [period_guess $band]]
    }
    return $segments
}

# osc_deck's run with its steps coarsened from 1 ps to osc_step; 2 ps is over
# 50 steps a cycle at 9 GHz and moved no gain at ss by more than 0.4 %.
proc relockfit::osc_deck {segments rfac} {
    variable cycles
    variable osc_step
    lassign [bandwidth::osc_deck $segments $rfac $rfac $cycles] deck windows stop
    if {[regsub -line {^(tran 1p \S+ 0) 1p uic$} $deck "\\1 $osc_step uic" deck] != 1} {
        error "bandwidth::osc_deck wrote no tran line of the expected form"
    }
    return [list $deck $windows $stop]
}

# segment frequencies, one retry stretched as in bandwidth::measure
proc relockfit::osc_run {folder segments rfac} {
    variable cycles
    foreach stretch {1 1.6} name {osc osc_again} {
        set scaled [lmap segment $segments {
            lassign $segment band vctl period
            list $band $vctl [expr {$period * $stretch}]
        }]
        lassign [osc_deck $scaled $rfac] deck windows stop
        lassign [simulate $folder $name osc $deck] log path
        if {![catch {bandwidth::frequencies $log $windows $stop $cycles} result]} {
            return $result
        }
        if {![string match {*outside*} $result]} { break }
    }
    error "$result, see $path"
}

# band lines, band 0 first, each slower than the last
proc relockfit::band_table {segments frequencies vdd} {
    if {[llength $frequencies] != [llength $segments]} {
        error "[llength $frequencies] frequencies for [llength $segments] segments"
    }
    set points [dict create]
    foreach segment $segments frequency $frequencies {
        lassign $segment band level
        if {![values::finite $frequency] || $frequency <= 0} {
            error [format "band %d at %.4f V has a frequency of %s" $band $level $frequency]
        }
        dict lappend points $band [list $level $frequency]
    }
    set table {}
    for {set band 0} {$band < $fit::bands} {incr band} {
        if {![dict exists $points $band]} { error "band $band was not measured" }
        if {[catch {fit::band_line [dict get $points $band] $vdd} line]} { error "band $band: $line" }
        if {$band > 0 && [lindex $line 0] >= [lindex $table end 0]} {
            error [format "band %d (%.4f GHz) is not slower than band %d (%.4f GHz)" $band \
                [expr {[lindex $line 0] * 1e-9}] [expr {$band - 1}] [expr {[lindex $table end 0] * 1e-9}]]
        }
        lappend table $line
    }
    return $table
}

# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------
# Sections of a .control block under their ruled titles; the lines before the
# first title come under the empty name.
proc relockfit::sections {lines} {
    set result [dict create "" {}]
    set name ""
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        set rule {^\*\s*-{20,}\s*$}
        if {[regexp $rule $line] && $index + 2 < $count
                && [regexp {^\*\s*(\S.*)$} [lindex $lines $index+1] -> title]
                && [regexp $rule [lindex $lines $index+2]]} {
            set name [string trim $title]
            if {[dict exists $result $name]} { error "two sections titled $name" }
            dict set result $name [lrange $lines $index $index+2]
            incr index 2
            continue
        }
        dict lappend result $name $line
    }
    return $result
}

proc relockfit::section {sections prefix} {
    set found [lsearch -all -inline -glob [dict keys $sections] "$prefix*"]
    if {[llength $found] != 1} { error "pfd.sp has [llength $found] sections titled $prefix" }
    return [dict get $sections [lindex $found 0]]
}

# pfd.sp's charge section with its 21 phases replaced by the given ones. The
# vectors hold two elements at least, since ngspice refuses to index a vector
# of one.
proc relockfit::charge_section {lines phases} {
    set count [llength $phases]
    set size [expr {max($count, 2)}]
    set assigned [list "let phases = vector($size) * 0"]
    set index 0
    foreach phase $phases {
        lappend assigned "let phases\[$index\] = $phase"
        incr index
    }
    set trimmed [lmap line $lines { string trim $line }]
    foreach {old new} [list \
            "let points = 21"                        "let points = $count" \
            "let phases = vector(21) * 5 - 50"       [join $assigned \n] \
            "let charges = vector(21) * 0 + invalid" "let charges = vector($size) * 0 + invalid"] {
        set found [lsearch -all -exact $trimmed $old]
        if {[llength $found] != 1} { error "the charge section of pfd.sp has no single line \"$old\"" }
        lset lines [lindex $found 0] $new
    }
    return $lines
}

# pfd.sp cut into the lines above its .control block, with $ROOT resolved, and
# the sections of the block
proc relockfit::detector_parts {text} {
    variable root
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^\s*\.control\s*$}]
    set end [lsearch -regexp $lines {^\s*\.endc\s*$}]
    if {$start < 1 || $end < $start} { error "pfd.sp holds no .control block" }
    set circuit [string map [list {$ROOT} $root] [join [lrange $lines 1 $start-1] \n]]
    return [list $circuit [sections [lrange $lines $start+1 $end-1]]]
}

# echo lines for the figures of pfd.sp's vectors that were set, others left out
proc relockfit::echo_lines {condition value name} {
    list "if $condition" "  let value = $value" "  echo \"$name = \$&value\"" "end"
}

proc relockfit::detector_text {title circuit sections body} {
    join [list {*}[header_lines $title] $circuit ".control" {*}[dict get $sections ""] \
        {*}$body ".endc" ".end"] \n
}

# pfd.sp's zero-phase charge run, which gives T_D, T_res and the lock pulse, and
# its blind-zone searches, with its own circuit and definitions
proc relockfit::timing_deck {text} {
    variable items
    lassign [detector_parts $text] circuit sections
    set body [charge_section [section $sections "Small-phase charge"] {0}]
    lappend body "" {*}[section $sections "Blind zone"] "" "* detector timing figures"
    foreach {name figure} {td td_ps release reset_release_ps pulse lock_pulse_ps} {
        lappend body {*}[echo_lines "${name}value > 0" "${name}value * 1e12" $figure]
    }
    set index 0
    foreach item $items {
        lappend body {*}[echo_lines "blind\[$index\] >= 0" "blind\[$index\] * 1e12" blind_${item}_ps]
        incr index
    }
    return [detector_text "lasova relock fit, detector blind zones and lock pulse" $circuit $sections $body]\n
}

# worst blind zone of each mode and the lock pulse width (s)
proc relockfit::timing_figures {text source} {
    variable items
    set figures [fit::figures $text]
    foreach mode {fast fallback} {
        set worst -Inf
        foreach item [lsearch -all -inline -glob $items ${mode}_*] {
            set value [fit::figure $figures blind_${item}_ps $source]
            if {$value < 0} { error "$source: the blind-zone search $item did not converge" }
            set worst [expr {max($worst, $value)}]
        }
        set blind($mode) [expr {$worst * 1e-12}]
    }
    set pulse [fit::figure $figures lock_pulse_ps $source]
    if {$pulse <= 0} { error "$source: the lock pulse width is not positive" }
    return [dict create blind_fast $blind(fast) blind_fallback $blind(fallback) tres [expr {$pulse * 1e-12}]]
}

# Blind zones of both modes and the lock pulse width at the bench's corner, for
# the model's detector; cpu is the run's ngspice CPU time (s).
proc relockfit::detector_timing {folder} {
    variable detector
    environment
    set folder [file normalize $folder]
    file mkdir $folder
    lassign [simulate $folder timing timing [timing_deck [fit::read_text $detector]]] log path cpu
    return [dict merge [timing_figures $log $path] [dict create cpu $cpu]]
}

# ------------------------------------------------------------------------------
# Pump and preset
# ------------------------------------------------------------------------------
# drivers, bias, pump and filter
proc relockfit::pump_circuit {title levels} {
    variable drivers
    set lines [list {*}[header_lines $title] ".include $drivers" "" \
        "vsupcp   vddcp   0 {vdd}" \
        "vsupbias vddbias 0 {vdd}" \
        "vsupdrv  vdddrv  0 {vdd}"]
    foreach {name net} {vupa up vupba upb vdna dn vdnba dnb venab cp_en vseta vset} {
        set input [string range $name 1 end]
        lappend lines [format "%-5s %-5s 0 %s" $name $input [dict get $levels $name]] \
            [format "x%-5s %-5s %-5s vdddrv 0 drive" $net $input $net]
    }
    lappend lines "" \
        "xbias vddbias 0 ibias iref vmid vthl vthh bias" \
        "xcp   vddcp 0 up upb dn dnb cp_en vset vmid iref vctl vc1 cp" \
        "xlpf  vctl vc1 0 lpf" \
        "* oscillator input and comparator gates on the bias" \
        "nload ibias ibias 0 0 nmos_lvt l=40n nfin=4" \
        "nthl  vdddrv vthl 0 0 nmos_lvt l=20n nfin=2" \
        "nthh  vdddrv vthh 0 0 nmos_lvt l=20n nfin=2"
    return $lines
}

# Operating points at vmid: idle, up alone and dn alone. print keeps ten
# digits where echo keeps six, and the offset is a small difference.
proc relockfit::pump_deck {vdd} {
    set top [format %.6g $vdd]
    set lines [pump_circuit "lasova relock fit, pump currents at vmid" \
        {vupa {dc 0} vupba {dc {vdd}} vdna {dc 0} vdnba {dc {vdd}} venab {dc {vdd}} vseta {dc 0}}]
    lappend lines "vforce vctl 0 dc {0.5*vdd}" "" ".control" "set numdgt=10"
    foreach {state up dn} {idle 0 0 up 1 0 dn 0 1} {
        lappend lines \
            "alter vupa dc = [expr {$up ? $top : 0}]" \
            "alter vupba dc = [expr {$up ? 0 : $top}]" \
            "alter vdna dc = [expr {$dn ? $top : 0}]" \
            "alter vdnba dc = [expr {$dn ? 0 : $top}]" \
            "destroy all" \
            "op" \
            "let pump_$state = i(vforce)" \
            "print pump_$state"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Icp is the mean of source and sink into vctl, the offset is source less
# sink and the leakage is the idle current, as loop::pump_model has them.
proc relockfit::pump_model {text source} {
    foreach name {idle up dn} {
        set matches [regexp -all -inline -line "^pump_$name = (.*)\$" $text]
        if {[llength $matches] != 2} {
            error "$source gave [expr {[llength $matches] / 2}] values of pump_$name, one expected"
        }
        set value [string trim [lindex $matches 1]]
        if {![values::finite $value]} { error "$source gave pump_$name = $value" }
        set current($name) [expr {double($value)}]
    }
    set sourced [expr {$current(up) - $current(idle)}]
    set sunk [expr {$current(idle) - $current(dn)}]
    if {$sourced <= 0 || $sunk <= 0} {
        error [format "%s: the pump gave %.3g A with up and %.3g A with dn into vctl" \
            $source $current(up) $current(dn)]
    }
    return [dict create icp [expr {($sourced + $sunk) / 2}] ioff [expr {$sourced - $sunk}] \
        ileak $current(idle)]
}

# vctl and vc1 start at the preset level and vset holds for the preset time
# with the pump off, as the cp bench's preset run
proc relockfit::preset_deck {} {
    variable preset_rise
    variable preset_step
    set end [format %.6e [expr {$preset_rise + $fit::preset_time}]]
    set pulse [format "pulse(0 {vdd} %.6e 20p 20p %.6e 100n)" $preset_rise $fit::preset_time]
    set lines [pump_circuit "lasova relock fit, preset onto the filter" [list \
        vupa {dc 0} vupba {dc {vdd}} vdna {dc 0} vdnba {dc {vdd}} venab {dc 0} vseta $pulse]]
    lappend lines \
        ".ic v(vctl)={$fit::preset_from*vdd} v(vc1)={$fit::preset_from*vdd}" \
        "" \
        ".control" \
        "option method=trap" \
        "tran 1p $end 0 $preset_step" \
        "meas tran vc1_end find v(vc1) at=$end" \
        "meas tran vmid_end find v(vmid) at=$end" \
        "let value = 1e3*(vc1_end - vmid_end)" \
        "echo \"preset_err_mv_vc1 = \$&value\"" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# preset switch resistance
proc relockfit::preset_resistance {text vdd c1 cfac source} {
    set residual [expr {[fit::figure [fit::figures $text] preset_err_mv_vc1 $source] * 1e-3}]
    if {[catch {fit::preset_resistance [expr {($fit::preset_from - 0.5) * $vdd}] $residual \
            $fit::preset_time [expr {$c1 * $cfac}]} rset]} {
        error "$source: $rset"
    }
    return $rset
}

# ------------------------------------------------------------------------------
# Measure
# ------------------------------------------------------------------------------
proc relockfit::measure {folder} {
    variable detector
    variable spent
    set corner [environment]
    set vdd [dict get $corner vdd]
    set rfac [dict get $corner rfac]
    set cfac [dict get $corner cfac]
    set folder [file normalize $folder]
    file mkdir $folder
    set spent [dict create]

    set handle [open $::env(SIGNOFF_NETLIST)]
    set filter [values::filter [read $handle]]
    close $handle

    # oscillator bands
    set segments [osc_segments $vdd]
    set table [band_table $segments [osc_run $folder $segments $rfac] $vdd]

    # detector timing
    set result [detector_timing $folder]
    dict unset result cpu

    # pump at vmid
    lassign [simulate $folder pump pump [pump_deck $vdd]] log path
    set result [dict merge $result [pump_model $log $path]]

    # preset onto C1
    lassign [simulate $folder preset preset [preset_deck]] log path
    set rset [preset_resistance $log $vdd [dict get $filter c1] $cfac $path]

    set cpu 0.0
    dict for {part seconds} $spent { set cpu [expr {$cpu + $seconds}] }
    return [dict merge [dict create vdd $vdd rfac $rfac cfac $cfac vmid [expr {0.5 * $vdd}] \
        table $table] $result $filter [dict create rset $rset cpu $cpu]]
}

# ------------------------------------------------------------------------------
# Fit file
# ------------------------------------------------------------------------------
# One "name value" line a number; the band table goes as f0 to f15 and k0 to k15.
proc relockfit::fit_names {} {
    set names {vdd rfac cfac vmid blind_fast blind_fallback tres icp ioff ileak rset r1 c1 c2 cpu}
    for {set band 0} {$band < $fit::bands} {incr band} { lappend names f$band k$band }
    return $names
}

proc relockfit::write_fit {path fit} {
    set lines {}
    foreach name [fit_names] {
        if {[regexp {^([fk])(\d+)$} $name -> kind band]} {
            set value [lindex [dict get $fit table] $band [expr {$kind eq "f" ? 0 : 1}]]
        } else {
            set value [dict get $fit $name]
        }
        if {![values::finite $value]} { error "the fit's $name is no number: $value" }
        lappend lines [format "%-15s %s" $name [expr {double($value)}]]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc relockfit::read_fit {path} {
    set values [dict create]
    set number 0
    foreach line [split [fit::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields name value
        if {[llength $fields] != 2 || $name ni [fit_names] || ![values::finite $value]} {
            error "$path line $number is garbled: [string trim $line]"
        }
        if {[dict exists $values $name]} { error "$path gives $name twice" }
        dict set values $name [expr {double($value)}]
    }
    set fit [dict create]
    set table {}
    foreach name [fit_names] {
        if {![dict exists $values $name]} { error "$path gives no $name" }
        if {[regexp {^k(\d+)$} $name -> band]} {
            lappend table [list [dict get $values f$band] [dict get $values $name]]
        } elseif {![regexp {^f\d+$} $name]} {
            dict set fit $name [dict get $values $name]
        }
    }
    dict set fit table $table
    return $fit
}

# the model's blocks as measured, one "name = value" line each
proc relockfit::figures {fit} {
    list \
        [format "model_band0_ghz = %.4f" [expr {[lindex [dict get $fit table] 0 0] * 1e-9}]] \
        [format "model_band15_ghz = %.4f" [expr {[lindex [dict get $fit table] 15 0] * 1e-9}]] \
        [format "model_blind_fast_ps = %.2f" [expr {[dict get $fit blind_fast] * 1e12}]] \
        [format "model_blind_fallback_ps = %.2f" [expr {[dict get $fit blind_fallback] * 1e12}]] \
        [format "model_lock_pulse_ps = %.2f" [expr {[dict get $fit tres] * 1e12}]] \
        [format "model_icp_ua = %.3f" [expr {[dict get $fit icp] * 1e6}]] \
        [format "model_ioff_na = %.2f" [expr {[dict get $fit ioff] * 1e9}]] \
        [format "model_ileak_na = %.3f" [expr {[dict get $fit ileak] * 1e9}]] \
        [format "model_rset_ohm = %.1f" [dict get $fit rset]]
}

# ------------------------------------------------------------------------------
# Fit bench
# ------------------------------------------------------------------------------
# As a command bench the fit measures its corner's blocks and leaves them in
# fit.txt for a bench that runs it at a corner of its own choosing.
proc relockfit::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set: run this bench through signoff" }
    set fit [measure [file join $::env(SIGNOFF_DIR) blocks]]
    write_fit [file join $::env(SIGNOFF_DIR) fit.txt] $fit
    puts [join [figures $fit] \n]
    puts [format "ngspice_cpu_s = %.1f" [dict get $fit cpu]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {relockfit::main} message]} {
        puts stderr "fit: $message"
        exit 1
    }
}
