#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# loop.tcl  --  closed loop from a preset, transistors and settling run
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join $here phase.tcl]

namespace eval loop {
    variable root         [file dirname $::here]
    variable blocks       {pfd cp lpf vco div2 divn vmon bias buf}
    variable ref_period   4e-9
    variable ratio_code   7
    variable ratio        28
    variable step         20e-12
    variable cycles       40
    variable check_cycles 10
    variable load_time    1.5e-9
    variable enable_time  1.5e-9
    variable sweep_start  8e-9
    variable level_time   1.2e-9
    variable level_settle 0.3e-9
    variable timing_stop  11e-9
    variable settle       8e-9
    variable tolerance    0.1e-3
    variable max_runs     10
    variable runs         0
}

# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------
proc loop::bits {value width} {
    set result {}
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
        lappend result [expr {($value >> $k) & 1}]
    }
    return $result
}

# blocks that run as behavioural stand-ins while a loop is brought up
proc loop::model_blocks {} {
    variable blocks
    set result {}
    if {[info exists ::env(LASOVA_MODEL)]} {
        set result $::env(LASOVA_MODEL)
    }
    foreach block $result {
        if {$block ni $blocks} {
            error "no behavioural stand-in for $block"
        }
    }
    return $result
}

# top-level lines; the settling variant replaces oscillator and dividers by one phase integrator
proc loop::top_level {variant} {
    variable root
    set handle [open [file join $root spice lasova_pll.sp]]
    set text [read $handle]
    close $handle
    set swapped [model_blocks]
    set lines {}
    set skip 0
    foreach line [split $text \n] {
        if {$skip && [string match +* $line]} { continue }
        set skip 0
        if {$variant eq "settling" && [regexp {^x(vco|div2|divn)\s} $line -> block]} {
            set skip 1
            if {$block eq "vco"} {
                lappend lines \
                    "* oscillator and dividers as a fitted phase integrator" \
                    "Nfbosc vdd vss vctl fbm settling_oscillator" \
                    "xfbout vdd vss fbm fb drive" \
                    "rosc   osc vss 1meg" \
                    "rbias  ibias vss 20k"
            }
            continue
        }
        if {[regexp {^([x+]\S*\s.*\s)(\S+)\s*$} $line -> head cell] && $cell in $swapped} {
            set line "${head}model_$cell"
        }
        lappend lines $line
    }
    if {[llength $swapped] > 0} {
        lappend lines ".include [file join $root model blocks.sp]" ".include [file join $root model cells.sp]"
    }
    return $lines
}

# compiled Verilog-A models that a run needs
proc loop::libraries {variant} {
    variable root
    set sources {}
    if {"vco" in [model_blocks]} { lappend sources vco }
    if {$variant eq "settling"} { lappend sources fbosc }
    set result {}
    foreach name $sources {
        set source [file join $root model $name.va]
        set library [file join $::env(SIGNOFF_DIR) $name.osdi]
        if {![file exists $library]} {
            exec openvaf $source -o $library 2>@1
        }
        lappend result $library
    }
    return $result
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
proc loop::drive_subckt {} {
    list \
        ".subckt drive vdd vss in out" \
        "Nn1 mid in  vss vss nmos_lvt l=20n nfin=2" \
        "Np1 mid in  vdd vdd pmos_lvt l=20n nfin=3" \
        "Nn2 out mid vss vss nmos_lvt l=20n nfin=4" \
        "Np2 out mid vdd vdd pmos_lvt l=20n nfin=6" \
        ".ends"
}

# options: -vctl -band -mode -ref_delay -enable -stop -variant -fvco -kvco -phase0 -step_max
proc loop::deck {title args} {
    variable ratio_code
    variable ratio
    variable ref_period
    variable load_time
    array set option {-enable "" -release "" -variant transistor -ref_delay 1n -step_max 1p -fvco 0 -kvco 0
        -phase0 0}
    array set option $args
    set pc_en [expr {$option(-mode) eq "fast" ? "{vdd}" : "0"}]
    if {$option(-enable) eq ""} {
        set cp_en "0"
    } else {
        set cp_en "{vdd} * 0.5 * (1 + tanh((time - $option(-enable)) / 5p))"
    }
    if {$option(-release) eq ""} {
        set hold "1"
        set held "until the end"
    } else {
        set hold "0.5 * (1 - tanh((time - $option(-release)) / 20p))"
        set held "until [format %.3f [expr {$option(-release) * 1e9}]] ns"
    }
    set lines [list $title \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        {*}[top_level $option(-variant)] \
        "" \
        "* bench drivers" \
        {*}[drive_subckt] \
        "" \
        "* supplies" \
        "* The PLL supply ramps up in 1 ns from a start at 0 V (uic), because the dynamic" \
        "* detector and latches have no operating point at full supply, and at ff" \
        "* -40 C the operating point at zero supply gave NaN." \
        "bramp supply 0 v = {vdd} * 0.5 * (1 + tanh((time - 0.5n) / 0.1n))" \
        "vdd  supply vdd 0" \
        "vdrv vdrv 0 {vdd}" \
        "" \
        "* reference and control inputs" \
        "* Smooth sources feed the drivers, because the corners of pulse and pwl" \
        "* sources meeting XSPICE events stalled the step control." \
        "bref refi 0 v = {vdd} * 0.5 * (1 + tanh(8 * sin(2 * pi * (time - $option(-ref_delay)) / $ref_period)))" \
        "xref vdrv 0 refi ref drive"]
    foreach name {p2 p1 p0} bit [bits $ratio_code 3] {
        lappend lines "v$name ${name}i 0 [expr {$bit ? "{vdd}" : "0"}]" "x$name vdrv 0 ${name}i $name drive"
    }
    foreach name {band3 band2 band1 band0} bit [bits $option(-band) 4] {
        lappend lines "v$name ${name}i 0 [expr {$bit ? "{vdd}" : "0"}]" "x$name vdrv 0 ${name}i $name drive"
    }
    lappend lines \
        "bload loadi 0 v = {vdd} * 0.5 * (1 + tanh((time - $load_time) / 5p))" "xload vdrv 0 loadi load drive" \
        "vpc pc_eni 0 $pc_en" "xpc vdrv 0 pc_eni pc_en drive" \
        "bcp cp_eni 0 v = $cp_en" "xcp vdrv 0 cp_eni cp_en drive" \
        "vset vseti 0 0" "xset vdrv 0 vseti vset drive" \
        "vclk clk_eni 0 {vdd}" "xclk vdrv 0 clk_eni clk_en drive" \
        "" \
        "* PLL and its loads" \
        "xpll vdd 0 ref fb clk clk_en band3 band2 band1 band0 p2 p1 p0 load pc_en cp_en vset vlow vhigh lasova_pll" \
        "cclk clk 0 20f" "cfb fb 0 1f" "clow vlow 0 1f" "chigh vhigh 0 1f" \
        "" \
        "* preset"
    if {$option(-variant) eq "settling"} {
        set fvco $option(-fvco)
        set kvco $option(-kvco)
        lappend lines ".model settling_oscillator lasova_fbosc fvco=$fvco kvco=$kvco vzero=$option(-vctl)\
            ratio=$ratio phase0=$option(-phase0)"
    }
    lappend lines \
        "* The bench holds the filter at the preset $held. The hold takes up the ramp's" \
        "* coupling into vctl, the charge of the pump enable and the detector's pulses" \
        "* before the divider has loaded its ratio, and lets go in the middle of a" \
        "* reference cycle, before the edge that carries the phase step." \
        "bhold2 0 xpll.vctl i = 0.1 * ($option(-vctl) - v(xpll.vctl)) * $hold" \
        "bhold1 0 xpll.vc1  i = 0.1 * ($option(-vctl) - v(xpll.vc1)) * $hold" \
        ".ic v(xpll.vctl)=$option(-vctl) v(xpll.vc1)=$option(-vctl)" \
        ".options method=trap" \
        ".save v(ref) v(fb) v(xpll.osc) v(xpll.vctl) i(vdd)" \
        ".tran 1p $option(-stop) 0 $option(-step_max) uic" \
        ".control" \
        "run" \
        "wrdata wave.txt v(ref) v(fb) v(xpll.osc) v(xpll.vctl) i(vdd)" \
        "echo \"loop_done = 1\"" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# one ngspice run in its own folder; returns time, ref, fb, osc, vctl and supply current
proc loop::simulate {name text {variant transistor}} {
    variable runs
    incr runs
    set folder [file join $::env(SIGNOFF_DIR) $name]
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $text
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "osdi [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]"
    foreach library [libraries $variant] {
        puts $handle "osdi $library"
    }
    puts $handle "set num_threads=1"
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp -o run.log << "" 2>@1} output]
    cd $here
    set log [file join $folder run.log]
    if {[catch {
        set handle [open $log]
        set text [read $handle]
        close $handle
    }]} {
        error "$name: ngspice left no log ($output)"
    }
    if {![regexp -line {^loop_done = 1} $text]} {
        error "$name: ngspice did not finish, see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [regexp -nocase {timestep too small|simulation interrupted} $line]} {
            error "$name: [string trim $line], see $log"
        }
    }
    return [phase::read_wrdata [file join $folder wave.txt] 5]
}

# mean period of the edges in a window, over an even number of intervals so that a
# period-two pattern (from the divide-by-2 load) averages out
proc loop::period {edges start {stop Inf}} {
    set points {}
    foreach edge $edges {
        if {$edge >= $start && $edge <= $stop} { lappend points $edge }
    }
    set intervals [expr {[llength $points] - 1}]
    if {$intervals % 2} {
        incr intervals -1
    }
    if {$intervals < 2} {
        error "only [llength $points] edges between [format %.2f [expr {$start * 1e9}]] ns and the end of the window"
    }
    return [expr {([lindex $points $intervals] - [lindex $points 0]) / $intervals}]
}

# oscillator and dividers with their loads, vctl stepped through levels from a bench source
proc loop::sweep_deck {band levels} {
    variable root
    variable sweep_start
    variable level_time
    set steps "[lindex $levels 0]"
    set at $sweep_start
    foreach previous [lrange $levels 0 end-1] level [lrange $levels 1 end] {
        set at [expr {$at + $level_time}]
        append steps " + [expr {$level - $previous}] * 0.5 * (1 + tanh((time - $at) / 10p))"
    }
    set stop [expr {$sweep_start + [llength $levels] * $level_time}]
    set lines [list "lasova oscillator sweep" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        "" \
        "* bench drivers" \
        {*}[drive_subckt] \
        "" \
        "* supplies, ramped from 0 V as in the loop decks" \
        "bramp supply 0 v = {vdd} * 0.5 * (1 + tanh((time - 0.5n) / 0.1n))" \
        "vdd  supply vdd 0" \
        "vdrv vdrv 0 {vdd}" \
        "" \
        "* control voltage steps and band" \
        "bctl vctl 0 v = $steps"]
    foreach name {band3 band2 band1 band0} bit [bits $band 4] {
        lappend lines "v$name ${name}i 0 [expr {$bit ? "{vdd}" : "0"}]" "x$name vdrv 0 ${name}i $name drive"
    }
    lappend lines \
        "vp pi 0 {vdd}" "xp vdrv 0 pi p drive" \
        "ven eni 0 {vdd}" "xen vdrv 0 eni clk_en drive" \
        "" \
        "* oscillator, dividers, output buffer and bias with their loads" \
        "xbias vdd 0 ibias iref vmid vthl vthh bias" \
        "riref iref 0 20k" \
        "xvco  vdd 0 vctl band3 band2 band1 band0 ibias osc vco" \
        "xdiv2 vdd 0 osc half div2" \
        "xdivn vdd 0 half p p p band3 band2 band1 band0 0 vb3 vb2 vb1 vb0 fb divn" \
        "xbuf  vdd 0 osc clk_en clk buf" \
        "cclk clk 0 20f" "cfb fb 0 1f" "cvb3 vb3 0 1f" "cvb2 vb2 0 1f" "cvb1 vb1 0 1f" "cvb0 vb0 0 1f" \
        "cosc osc 0 {0.15f*wl}" "chalf half 0 {0.15f*wl}" \
        ".options method=trap" \
        ".save v(osc)" \
        ".tran 1p $stop 0 1p uic" \
        ".control" \
        "run" \
        "wrdata wave.txt v(osc) v(osc) v(osc) v(osc) v(osc)" \
        "echo \"loop_done = 1\"" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# oscillator frequency at each level of a sweep
proc loop::sweep {band levels} {
    variable runs
    variable max_runs
    variable sweep_start
    variable level_time
    variable level_settle
    if {$runs >= $max_runs} {
        error "preset search took more than $max_runs runs"
    }
    set name sweep[format %02d [expr {$runs + 1}]]
    lassign [simulate $name [sweep_deck $band $levels]] times osc
    set edges [phase::rising_edges $times $osc [expr {$::env(SIGNOFF_VDD) / 2.0}]]
    set result {}
    set at $sweep_start
    foreach level $levels {
        set frequency [expr {1.0 / [period $edges [expr {$at + $level_settle}] [expr {$at + $level_time}]]}]
        puts stderr [format "%s: band %d vctl %.5f V oscillator %.4f MHz" $name $band $level [expr {$frequency * 1e-6}]]
        lappend result $frequency
        set at [expr {$at + $level_time}]
    }
    return $result
}

# whole loop on transistors with the pump disabled: feedback and reference edges
proc loop::timing_run {vctl band mode stop} {
    set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]
    lassign [simulate timing [deck "lasova open loop" -vctl $vctl -band $band -mode $mode -stop $stop]] \
        times ref fb
    return [list [phase::rising_edges $times $fb $threshold] [phase::rising_edges $times $ref $threshold]]
}

# ------------------------------------------------------------------------------
# Preset search
# ------------------------------------------------------------------------------
# band whose oscillator at vmid lies nearest the target; each sweep gives a band at vlo,
# vmid and vhi, two bands give the step ratio, and a jump by it and its neighbours the answer
proc loop::find_band {start} {
    variable ref_period
    variable ratio
    set target [expr {$ratio / $ref_period}]
    set vdd $::env(SIGNOFF_VDD)
    set levels [list [expr {0.25 * $vdd}] [expr {0.5 * $vdd}] [expr {0.75 * $vdd}]]
    set seen($start) [sweep $start $levels]
    set other [expr {$start > 0 ? $start - 1 : $start + 1}]
    set seen($other) [sweep $other $levels]
    set step [expr {abs(log([lindex $seen($other) 1] / [lindex $seen($start) 1]))}]
    if {$step == 0} {
        error "bands $start and $other run at the same frequency"
    }
    set band [expr {$start - round(log($target / [lindex $seen($start) 1]) / $step)}]
    set band [expr {min(max($band, 0), 15)}]
    while 1 {
        if {![info exists seen($band)]} {
            set seen($band) [sweep $band $levels]
        }
        set middle [lindex $seen($band) 1]
        set next [expr {$middle < $target ? $band - 1 : $band + 1}]
        if {$next < 0 || $next > 15} { break }
        if {![info exists seen($next)]} {
            set seen($next) [sweep $next $levels]
        }
        set other [lindex $seen($next) 1]
        if {($other - $target) * ($middle - $target) <= 0} {
            if {abs(log($other / $target)) < abs(log($middle / $target))} {
                set band $next
            }
            break
        }
        set band $next
    }
    return [list $band $levels $seen($band)]
}

# linear interpolation for the level where a rising curve meets the target
proc loop::crossing {levels values target} {
    foreach v0 [lrange $levels 0 end-1] v1 [lrange $levels 1 end] \
            f0 [lrange $values 0 end-1] f1 [lrange $values 1 end] {
        if {$f1 <= $f0} {
            error "oscillator frequency does not rise with vctl between [format %.4f $v0] and [format %.4f $v1] V"
        }
        if {$target >= $f0 && $target <= $f1} {
            return [expr {$v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
        }
    }
    set first [lindex $values 0]
    set last [lindex $values end]
    if {$target < $first} {
        set v0 [lindex $levels 0]; set v1 [lindex $levels 1]; set f0 $first; set f1 [lindex $values 1]
    } else {
        set v0 [lindex $levels end-1]; set v1 [lindex $levels end]; set f0 [lindex $values end-1]; set f1 $last
    }
    return [expr {$v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
}

# control voltage where the oscillator runs at the target, by sweeps of three close levels
proc loop::find_vctl {band levels values} {
    variable ref_period
    variable ratio
    variable tolerance
    set target [expr {$ratio / $ref_period}]
    set low [expr {0.2 * $::env(SIGNOFF_VDD)}]
    set high [expr {0.8 * $::env(SIGNOFF_VDD)}]
    set vctl [crossing $levels $values $target]
    set spread 4e-3
    while 1 {
        set vctl [expr {min(max($vctl, $low), $high)}]
        set levels [list [expr {$vctl - $spread}] $vctl [expr {$vctl + $spread}]]
        set values [sweep $band $levels]
        set next [crossing $levels $values $target]
        set gain [expr {([lindex $values 2] - [lindex $values 0]) / (2 * $spread)}]
        if {abs($next - $vctl) < $tolerance} {
            return [list $next $gain]
        }
        set vctl $next
        set spread 1e-3
    }
}

# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------
# errors at the first count reference edges after enable, and the run's waveforms
proc loop::phase_errors {times ref fb enable count} {
    variable ref_period
    set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set ref_edges {}
    foreach edge [phase::rising_edges $times $ref $threshold] {
        if {$edge >= $enable} { lappend ref_edges $edge }
    }
    if {[llength $ref_edges] < $count} {
        error "[llength $ref_edges] reference edges after the pump was enabled, $count expected"
    }
    set ref_edges [lrange $ref_edges 0 [expr {$count - 1}]]
    set fb_edges [phase::rising_edges $times $fb $threshold]
    set errors [phase::errors $ref_edges $fb_edges $ref_period]
    set counted 0
    foreach edge $fb_edges {
        if {$edge > [lindex $ref_edges 0] - $ref_period / 2 && $edge <= [lindex $ref_edges end] + $ref_period / 2} {
            incr counted
        }
    }
    return [list $errors $counted $ref_edges]
}

# value of a waveform at a time, by linear interpolation
proc loop::sample {times values at} {
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} { return $value }
            return [expr {$previous_value + ($value - $previous_value) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "no sample at [format %.3f [expr {$at * 1e9}]] ns"
}

# transistors alone, started at the preset with the phase step, for a few cycles
proc loop::transistor_check {vctl band mode fb_edges ref_edges} {
    variable enable_time
    variable ref_period
    variable step
    variable check_cycles
    variable settle
    set first {}
    foreach edge $fb_edges {
        if {$edge >= $settle} { set first $edge; break }
    }
    if {$first eq "" || [llength $ref_edges] == 0} {
        error "the timing run shows no feedback edge after [format %.1f [expr {$settle * 1e9}]] ns"
    }
    set delay [expr {1e-9 + fmod($first - $step - [lindex $ref_edges 0] + 10 * $ref_period, $ref_period)}]
    set first_ref [expr {$first - $step}]
    set release [expr {$first_ref - $ref_period / 2}]
    set stop [expr {$first_ref + ($check_cycles - 0.5) * $ref_period}]
    lassign [simulate check [deck "lasova closed loop on transistors" -vctl $vctl -band $band -mode $mode \
        -ref_delay $delay -enable $enable_time -release $release -stop $stop]] times ref fb osc vctl_wave current
    lassign [phase_errors $times $ref $fb $release $check_cycles] errors counted edges
    set power [supply_power $times $current [lindex $edges 0] [lindex $edges end]]
    set moved [expr {[sample $times $vctl_wave [lindex $edges end]] - [sample $times $vctl_wave $release]}]
    return [list $errors $counted $power $moved]
}

# oscillator and dividers as the fitted phase integrator, the rest on transistors
proc loop::settling {vctl band mode fvco kvco} {
    variable enable_time
    variable ref_period
    variable step
    variable cycles
    variable settle
    variable ratio
    set delay 1e-9
    set first_ref [expr {$delay + ceil(($settle - $delay) / $ref_period) * $ref_period}]
    set phase0 [expr {1.0 - fmod($first_ref + $step, $ref_period) / $ref_period}]
    set release [expr {$first_ref - $ref_period / 2}]
    set stop [expr {$first_ref + ($cycles - 0.5) * $ref_period}]
    lassign [simulate settling [deck "lasova settling run" -variant settling -vctl $vctl -band $band \
        -mode $mode -ref_delay $delay -enable $enable_time -release $release -stop $stop -fvco $fvco \
        -kvco $kvco -phase0 $phase0 -step_max 5p] settling] times ref fb
    lassign [phase_errors $times $ref $fb $release $cycles] errors counted
    return [list $errors $counted]
}

# mean supply power between two times, from the current into the PLL's supply pin
proc loop::supply_power {times current from to} {
    if {$to <= $from} {
        error "empty interval for the supply power"
    }
    set charge 0.0
    set previous_time {}
    foreach time $times value $current {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set a [expr {max($previous_time, $from)}]
            set b [expr {min($time, $to)}]
            set charge [expr {$charge + 0.5 * ($previous_value + $value) * ($b - $a)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$charge / ($to - $from) * $::env(SIGNOFF_VDD)}]
}

# power in mW as printed; a run whose supply delivers no power is broken
proc loop::power_figure {power} {
    if {![string is double -strict $power] || $power <= 0} {
        error "supply power $power W is not positive"
    }
    return [format %.3f [expr {$power * 1e3}]]
}

proc loop::write_errors {path errors} {
    set handle [open $path w]
    set index 0
    foreach error $errors {
        puts $handle [format "%d %.4f" [incr index] [expr {$error * 1e12}]]
    }
    close $handle
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc loop::main {} {
    variable timing_stop
    variable ratio
    variable ref_period
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set: run this bench through signoff"
        }
    }
    set mode [expr {[info exists ::env(LASOVA_MODE)] ? $::env(LASOVA_MODE) : "fast"}]
    if {$mode ni {fast fallback}} {
        error "unknown mode $mode"
    }
    set start [expr {[info exists ::env(LASOVA_BAND)] ? $::env(LASOVA_BAND) : 7}]
    set offset [expr {[info exists ::env(LASOVA_PRESET_OFFSET_MV)] ? $::env(LASOVA_PRESET_OFFSET_MV) * 1e-3 : 0.0}]

    # preset on transistors
    lassign [find_band $start] band levels values
    lassign [find_vctl $band $levels $values] vctl gain
    set preset [expr {$vctl + $offset}]
    lassign [timing_run $preset $band $mode $timing_stop] fb_edges ref_edges

    # ten cycles on transistors alone
    lassign [transistor_check $preset $band $mode $fb_edges $ref_edges] check_errors check_count power moved
    write_errors [file join $::env(SIGNOFF_DIR) check_error.txt] $check_errors

    # settling run, oscillator and dividers fitted at the preset
    set fvco [expr {$ratio / $ref_period + $gain * $offset}]
    lassign [settling $preset $band $mode $fvco $gain] errors count
    write_errors [file join $::env(SIGNOFF_DIR) phase_error.txt] $errors

    puts [format "preset_band = %d" $band]
    puts [format "preset_vctl_mv = %.2f" [expr {$vctl * 1e3}]]
    puts [format "kvco_ghz_per_v = %.3f" [expr {$gain * 1e-9}]]
    puts [format "check_first_err_ps = %.3f" [expr {[lindex $check_errors 0] * 1e12}]]
    puts [format "check_last_err_ps = %.3f" [expr {[lindex $check_errors end] * 1e12}]]
    puts [format "check_fb_count = %d" $check_count]
    puts [format "check_vctl_move_mv = %.3f" [expr {$moved * 1e3}]]
    puts "power_mw = [power_figure $power]"
    puts [format "first_err_ps = %.3f" [expr {[lindex $errors 0] * 1e12}]]
    puts [format "fb_count = %d" $count]
    puts [format "lock_err_ps = %.3f" [expr {[phase::settled $errors 5] * 1e12}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {loop::main} message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
