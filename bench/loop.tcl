#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# loop.tcl  --  closed loop from a preset, transistors and settling run
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts phase.tcl]
source [file join [file dirname $here] scripts values.tcl]

namespace eval loop {
    variable root           [file dirname $::here]
    variable blocks         {pfd cp lpf vco div2 divn vmon bias buf}
    variable ref_period     4e-9
    variable ratio_code     7
    variable ratio          28
    variable step           20e-12
    variable cycles         40
    variable check_cycles   10
    variable load_time      1.5e-9
    variable enable_time    1.5e-9

    # Preset search. The tolerance of 0.1 mV at 4.47 GHz/V (tt) is 9.1 fs of the 142.9 ps
    # period. Two-period means at a fixed level scatter by 3 fs, and the divider's load
    # pattern moves single periods by up to 4.5 fs over its 28-period cycle. Eight
    # periods thus hold a level within about 5 fs, and the confirming level spans a
    # whole divider cycle, where the pattern cancels. Band levels need only 1 %.
    variable search_start   3e-9
    variable preset_start   5e-9
    variable vctl_settle    0.3e-9
    variable band_settle    0.3e-9
    variable unband_settle  2e-9
    variable coarse_periods 4
    variable fine_periods   8
    variable first_span     40e-3
    variable pair_span      2e-3
    variable tolerance      0.1e-3
    variable max_levels     16
    variable horizon        100e-9

    # Largest step of the transistor runs: 71 steps an oscillator cycle at 7 GHz. Against
    # 1 ps the ring ran 0.05 % slower at tt, which the preset search at the same step
    # takes up, and the check run's errors moved by 0.07 ps at most.
    variable transistor_step 2p

    # check run
    variable first_ref_edge 1e-9
    variable period_guard   1e-12
    variable sync_tolerance 1e-12
    variable max_passes     7

    # The detector comes out of the supply ramp in either state. Held in step, a detector
    # with dn set before a reference edge pairs each fb edge with the next reference edge
    # and sees a lag of a whole period less the step. One reference edge a pairing lag
    # after its fb edge, well beyond the reset time, leaves it idle before the next
    # reference edge from either state, so the edges that lead fb then pair with their own.
    variable pairing_lag    0.3e-9

    # ngspice session
    variable channel        {}
    variable transcript     {}
    variable session        {}
    variable marker         0
    variable started        0
    variable now            0.0
    variable levels         0
    variable estimate       0.0
    variable setting
    array set setting {}
}

source [file join $loop::root scripts relock_fit.tcl]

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

# Every block runs on transistors. A variable that once swapped behavioural blocks
# into these runs, or a cell netlist holding anything but devices, passives and
# instances, is refused, so a figure never comes from a stand-in.
proc loop::refuse_stand_ins {netlist} {
    variable blocks
    if {[info exists ::env(LASOVA_MODEL)]} {
        error "LASOVA_MODEL is set: the loop bench takes no behavioural stand-in for a block"
    }
    set cells [dict create]
    set cell {}
    set number 0
    foreach line [split $netlist \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match {[*+]*} $line]} { continue }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set cell $name
            dict set cells $cell 0
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set cell {}
            continue
        }
        if {$cell eq ""} { continue }
        switch -- [string tolower [string index $line 0]] {
            n { dict incr cells $cell }
            r - c - x {}
            default { error "cell $cell holds \"[lindex $line 0]\" (line $number), which is not a transistor,\
                passive or instance" }
        }
    }
    foreach block $blocks {
        if {![dict exists $cells $block]} { error "the cell netlist has no $block" }
    }
    return $cells
}

proc loop::netlist_text {} {
    set handle [open $::env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle
    return $text
}

# top-level lines; the settling variant replaces oscillator and dividers by one phase integrator
proc loop::top_level {variant} {
    variable root
    variable blocks
    set handle [open [file join $root spice lasova_pll.sp]]
    set text [read $handle]
    close $handle
    # each instance with its continuation lines, and the cell it names last
    set instances [dict create]
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^(x\S+)\s(.*)$} $line -> current rest]} {
            dict set instances $current $rest
        } elseif {$current ne "" && [regexp {^\+(.*)$} $line -> rest]} {
            dict append instances $current " $rest"
        } else {
            set current {}
        }
    }
    set found {}
    dict for {instance rest} $instances {
        set cell [lindex [regexp -all -inline {\S+} $rest] end]
        if {"x$cell" ne $instance || $cell ni $blocks} {
            error "the top level's $instance is a $cell, not one of the blocks"
        }
        lappend found $cell
    }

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
                    "xfbout fbm fb vdd vss drive" \
                    "rosc   osc vss 1meg" \
                    "rbias  ibias vss 20k"
            }
            continue
        }
        lappend lines $line
    }
    if {[lsort $found] ne [lsort $blocks]} {
        error "the top level instantiates [lsort $found], not the blocks [lsort $blocks]"
    }
    return $lines
}

# compiled Verilog-A models that a run needs
proc loop::libraries {variant} {
    variable root
    set sources {}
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
# Decks
# ------------------------------------------------------------------------------
proc loop::drive_subckt {} {
    variable root
    list ".include [file join $root build netlist drivers.spice]"
}

# smooth step between the levels held on from_NAME and to_NAME, at the time held on step_at
proc loop::stepped {name} {
    return "v(from_$name) + (v(to_$name) - v(from_$name)) * 0.5 * (1 + tanh((time - v(step_at)) / 10p))"
}

# Options: -vctl -band -mode -enable -stop -variant -fvco -kvco -phase0 -step_max. The
# reference phase and the release are set from the session.
proc loop::deck {title args} {
    variable ratio_code
    variable ratio
    variable ref_period
    variable load_time
    variable transistor_step
    array set option [list -enable "" -variant transistor -step_max $transistor_step -fvco 0 -kvco 0 -phase0 0]
    array set option $args
    set pc_en [expr {$option(-mode) eq "fast" ? "{vdd}" : "0"}]
    if {$option(-enable) eq ""} {
        set cp_en "0"
    } else {
        set cp_en "{vdd} * 0.5 * (1 + tanh((time - $option(-enable)) / 5p))"
    }
    set reference [reference_source]
    set hold "0.5 * (1 - tanh((time - v(release)) / 20p))"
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
        "* The session sets the reference phase and the release as the run goes. The" \
        "* reference stays low until ref_on, which falls in a low half of its cycle. The .ic on" \
        "* the time nodes keeps the first uic iteration off the steep part of the gates," \
        "* and KLU takes an .ic only on a node with a capacitor." \
        "vref_delay ref_delay 0 0" \
        "vref_on    ref_on    0 1" \
        "vrelease   release   0 1" \
        "cref_on    ref_on    0 1f" \
        "crelease   release   0 1f" \
        ".ic v(ref_on)=1 v(release)=1"]
    lappend lines "bref refi 0 v = $reference" "xref refi ref vdrv 0 drive"
    foreach name {p2 p1 p0} bit [bits $ratio_code 3] {
        lappend lines "v$name ${name}i 0 [expr {$bit ? "{vdd}" : "0"}]" "x$name ${name}i $name vdrv 0 drive"
    }
    foreach name {band3 band2 band1 band0} bit [bits $option(-band) 4] {
        lappend lines "v$name ${name}i 0 [expr {$bit ? "{vdd}" : "0"}]" "x$name ${name}i $name vdrv 0 drive"
    }
    lappend lines \
        "bload loadi 0 v = {vdd} * 0.5 * (1 + tanh((time - $load_time) / 5p))" "xload loadi load vdrv 0 drive" \
        "vpc pc_eni 0 $pc_en" "xpc pc_eni pc_en vdrv 0 drive" \
        "bcp cp_eni 0 v = $cp_en" "xcp cp_eni cp_en vdrv 0 drive" \
        "vset vseti 0 0" "xset vseti vset vdrv 0 drive" \
        "vbias_fast bias_fasti 0 0" "xbias_fast bias_fasti bias_fast vdrv 0 drive" \
        "vclk clk_eni 0 {vdd}" "xclk clk_eni clk_en vdrv 0 drive" \
        "" \
        "* PLL and its loads" \
        "xpll vdd 0 ref fb clk clk_en band3 band2 band1 band0 p2 p1 p0 load pc_en cp_en vset bias_fast vlow vhigh lasova_pll" \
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
        "* The bench holds the filter at the preset until the session sets the release." \
        "* The hold takes up the ramp's coupling into vctl, the charge of the pump enable" \
        "* and the detector's pulses before the divider has loaded its ratio, and lets go" \
        "* in the middle of a reference cycle, before the edge that carries the phase step." \
        "bhold2 0 xpll.vctl i = 0.1 * ($option(-vctl) - v(xpll.vctl)) * $hold" \
        "bhold1 0 xpll.vc1  i = 0.1 * ($option(-vctl) - v(xpll.vc1)) * $hold" \
        ".ic v(xpll.vctl)=$option(-vctl) v(xpll.vc1)=$option(-vctl)" \
        "* KLU gave the same waveforms as the default solver within 0.1 fs and took about" \
        "* 10 % less CPU time on the whole loop." \
        ".options method=trap klu" \
        ".save v(ref) v(fb) v(xpll.osc) v(xpll.vctl) v(xpll.vc1) i(vdd)" \
        ".tran $transistor_step $option(-stop) 0 $option(-step_max) uic" \
        ".end"
    return "[join $lines \n]\n"
}

# Oscillator, dividers, output buffer and bias with their loads; vctl and the band are
# stepped from the session. With through set, the oscillator takes its band from divn,
# which copies it at its first reload after load toggles, and a band step has no effect.
proc loop::search_deck {band vctl through} {
    variable load_time
    variable horizon
    variable transistor_step
    set vdd $::env(SIGNOFF_VDD)
    set lines [list "lasova oscillator search" \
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
        "* control voltage and band, stepped from the session" \
        "vstep_at step_at 0 1" \
        "vfrom_vctl from_vctl 0 $vctl" \
        "vto_vctl   to_vctl   0 $vctl" \
        "bctl vctl 0 v = [stepped vctl]"]
    foreach name {band3 band2 band1 band0} bit [bits $band 4] {
        set level [format %g [expr {$bit * $vdd}]]
        lappend lines \
            "vfrom_$name from_$name 0 $level" \
            "vto_$name   to_$name   0 $level" \
            "b$name ${name}i 0 v = [stepped $name]" \
            "x$name ${name}i $name vdrv 0 drive"
    }
    lappend lines \
        "vp pi 0 {vdd}" "xp pi p vdrv 0 drive" \
        "ven eni 0 {vdd}" "xen eni clk_en vdrv 0 drive" \
        "bload loadi 0 v = {vdd} * 0.5 * (1 + tanh((time - $load_time) / 5p))" "xload loadi load vdrv 0 drive" \
        "" \
        "* oscillator, dividers, output buffer and bias with their loads" \
        "xbias vdd 0 ibias iref vmid vthl vthh bias" \
        "riref iref 0 20k" \
        "xvco  vdd 0 vctl [expr {$through ? "vb3 vb2 vb1 vb0" : "band3 band2 band1 band0"}] ibias osc vco" \
        "xdiv2 vdd 0 osc half div2" \
        "xdivn vdd 0 half p p p band3 band2 band1 band0 load vb3 vb2 vb1 vb0 fb divn" \
        "xbuf  vdd 0 osc clk_en clk buf" \
        "cclk clk 0 20f" "cfb fb 0 1f" \
        "cvb3 vb3 0 {0.15f*wl}" "cvb2 vb2 0 {0.15f*wl}" "cvb1 vb1 0 {0.15f*wl}" "cvb0 vb0 0 {0.15f*wl}" \
        "cosc osc 0 {0.15f*wl}" "chalf half 0 {0.15f*wl}" \
        ".options method=trap klu" \
        ".save v(osc)" \
        ".tran $transistor_step $horizon 0 $transistor_step uic" \
        ".end"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# deck and .spiceinit in a folder of their own
proc loop::run_folder {name text variant} {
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
    return $folder
}

# first line of simulator output that reports a failure, or nothing
proc loop::fault {lines} {
    foreach line $lines {
        if {[regexp -nocase {^\s*error\M|\merror:|timestep too small|aborted|singular matrix} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# a run that stops short of its end has failed, whatever its exit code
proc loop::ended {name times stop} {
    set last [lindex $times end]
    if {$last < $stop * (1 - 1e-6)} {
        error [format "%s: the waveform ends at %.3f ns, before %.3f ns" $name [expr {$last * 1e9}] \
            [expr {$stop * 1e9}]]
    }
}

# ngspice in pipe mode, driven one command at a time; the deck holds no .control block
proc loop::open_session {name text {variant transistor}} {
    variable channel
    variable transcript
    variable session
    variable marker
    variable started
    variable now
    set folder [run_folder $name $text $variant]
    set here [pwd]
    cd $folder
    set failed [catch {open "|ngspice -p run.sp 2>@1" r+} result]
    cd $here
    if {$failed} {
        error "$name: ngspice did not start ($result)"
    }
    set channel $result
    fconfigure $channel -buffering line
    set transcript [open [file join $folder run.log] w]
    set session $name
    set marker 0
    set started 0
    set now 0.0
    return $folder
}

# one command; returns its output lines, and fails on a simulator error or an early end
proc loop::send {command} {
    variable channel
    variable transcript
    variable session
    variable marker
    incr marker
    puts $channel $command
    puts $channel "echo session_mark_$marker"
    set lines {}
    while {[gets $channel line] >= 0} {
        if {[string match "*Reference value*" $line]} { continue }
        puts $transcript $line
        if {$line eq "session_mark_$marker"} {
            set failure [fault $lines]
            if {$failure ne ""} {
                error "$session: $failure (after \"$command\")"
            }
            return $lines
        }
        lappend lines $line
    }
    error "$session: ngspice ended during \"$command\": [join [lrange $lines end-4 end] { / }]"
}

proc loop::close_session {} {
    variable channel
    variable transcript
    variable session
    if {$channel eq ""} { return }
    set failed [catch {
        puts $channel quit
        flush $channel
        while {[gets $channel line] >= 0} {
            puts $transcript $line
        }
    }]
    set failed [expr {[catch {close $channel} message] || $failed}]
    close $transcript
    set channel {}
    if {$failed} {
        error "$session: ngspice did not quit cleanly ([string trim [lindex [split $message \n] 0]])"
    }
}

# transient on to a time; a run that ends or aborts before it fails
proc loop::advance {to} {
    variable started
    variable now
    variable session
    if {$to <= $now} { return }
    if {$started} {
        send "delete all"
    }
    send [format "stop when time > %.15g" $to]
    set lines [send [expr {$started ? "resume" : "run"}]]
    set started 1
    if {![regexp {condition met} [join $lines \n]]} {
        error [format "%s: the transient ended before %.3f ns" $session [expr {$to * 1e9}]]
    }
    set now $to
}

proc loop::alter {source value} {
    send [format "alter %s dc=%.15g" $source $value]
}

# waveforms so far: time and the given vectors
proc loop::waves {vectors} {
    variable session
    variable now
    set path [file join $::env(SIGNOFF_DIR) $session wave.txt]
    file delete $path
    send "wrdata $path [join $vectors]"
    set result [phase::read_wrdata $path [llength $vectors]]
    ended $session [lindex $result 0] $now
    return $result
}

# ------------------------------------------------------------------------------
# Edges and periods
# ------------------------------------------------------------------------------
# mean period of the first count intervals from a time; count is even, so that the
# period-two pattern from the divide-by-2 load averages out
proc loop::mean_period {edges start count} {
    if {$count < 2 || $count % 2} {
        error "a window needs an even number of periods, not $count"
    }
    set points {}
    foreach edge $edges {
        if {$edge >= $start} { lappend points $edge }
    }
    if {[llength $points] <= $count} {
        error [format "only %d edges after %.3f ns, %d needed" [llength $points] [expr {$start * 1e9}] \
            [expr {$count + 1}]]
    }
    return [expr {([lindex $points $count] - [lindex $points 0]) / $count}]
}

# last edge at or before a time, or nothing
proc loop::last_edge {edges time} {
    set result {}
    foreach edge $edges {
        if {$edge <= $time} { set result $edge }
    }
    return $result
}

# edge nearest a time
proc loop::nearest_edge {edges time} {
    if {[llength $edges] == 0} {
        error "no edges"
    }
    set best [lindex $edges 0]
    foreach edge $edges {
        if {abs($edge - $time) < abs($best - $time)} { set best $edge }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Preset search
# ------------------------------------------------------------------------------
# new band and vctl from a time on; each control steps smoothly from its last level
proc loop::set_controls {band vctl at} {
    variable setting
    set vdd $::env(SIGNOFF_VDD)
    set targets [list vctl $vctl]
    if {$band != $setting(band)} {
        foreach name {band3 band2 band1 band0} bit [bits $band 4] {
            lappend targets $name [expr {$bit * $vdd}]
        }
    }
    foreach {name value} $targets {
        alter vfrom_$name $setting($name)
        alter vto_$name $value
        set setting($name) $value
    }
    alter vstep_at $at
    set setting(band) $band
}

# oscillator frequency at one band and control voltage, over count periods. A band step
# that only switches units on settles within a few periods. A unit switched off leaves
# its switch node floating, and the period takes about 2 ns to settle within 10 fs.
proc loop::level {band vctl count {earliest 0}} {
    variable setting
    variable now
    variable estimate
    variable levels
    variable max_levels
    variable vctl_settle
    variable band_settle
    variable unband_settle
    variable session
    if {[incr levels] > $max_levels} {
        error "preset search took more than $max_levels levels"
    }
    if {$band == $setting(band) && $vctl == $setting(vctl)} {
        set from $now
    } else {
        if {$band > $setting(band)} {
            set wait $band_settle
        } elseif {$band < $setting(band)} {
            set wait $unband_settle
        } else {
            set wait $vctl_settle
        }
        # the start-up runs at the deck's own levels
        set at [expr {max($now + 0.1e-9, $earliest - $wait)}]
        set_controls $band $vctl $at
        set from [expr {$at + $wait}]
    }
    set from [expr {max($from, $earliest)}]
    set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set stop [expr {$from + ($count + 1.5) * $estimate}]
    for {set attempt 0} {$attempt < 4} {incr attempt} {
        advance $stop
        lassign [waves {v(osc)}] times osc
        set edges {}
        foreach edge [phase::rising_edges $times $osc $threshold] {
            if {$edge >= $from} { lappend edges $edge }
        }
        if {[llength $edges] > $count} {
            set estimate [mean_period $edges $from $count]
            set frequency [expr {1.0 / $estimate}]
            puts stderr [format "%s: band %d vctl %.5f V over %d periods from %.3f ns: %.4f MHz" \
                $session $band $vctl $count [expr {$from * 1e9}] [expr {$frequency * 1e-6}]]
            return $frequency
        }
        set stop [expr {$now + ($count + 1.5 - [llength $edges]) * $estimate}]
    }
    error [format "the oscillator gave %d edges from %.3f ns at band %d, vctl %.4f V" [llength $edges] \
        [expr {$from * 1e9}] $band $vctl]
}

# the one of two bands whose frequency lies nearer the target, with that frequency
proc loop::nearer {target band value other other_value} {
    if {abs(log($other_value / $target)) < abs(log($value / $target))} {
        return [list $other $other_value]
    }
    return [list $band $value]
}

# Band whose oscillator at vmid lies nearest the target. The search starts at band 0 and
# steps to slower bands, which switch units on and settle at once. The step ratio of the
# last two bands gives a jump that stops one band short of the estimate, and the last
# step is taken only when it brings the band nearer.
proc loop::find_band {} {
    variable ref_period
    variable ratio
    variable coarse_periods
    variable search_start
    set target [expr {$ratio / $ref_period}]
    set vmid [expr {0.5 * $::env(SIGNOFF_VDD)}]
    set seen(0) [level 0 $vmid $coarse_periods $search_start]
    set band 0
    while 1 {
        if {$seen($band) <= $target} {
            # past the target, from a jump: back down to the first band above it
            if {$band == 0} {
                return [list 0 $seen(0)]
            }
            set lower [expr {$band - 1}]
            if {![info exists seen($lower)]} {
                set seen($lower) [level $lower $vmid $coarse_periods]
            }
            if {$seen($lower) <= $target} {
                set band $lower
                continue
            }
            return [nearer $target $band $seen($band) $lower $seen($lower)]
        }
        if {$band == 15} {
            return [list 15 $seen(15)]
        }
        set upper [expr {$band + 1}]
        if {[info exists seen($upper)]} {
            return [nearer $target $band $seen($band) $upper $seen($upper)]
        }
        set below {}
        foreach known [lsort -integer [array names seen]] {
            if {$known < $band} { set below $known }
        }
        if {$below eq ""} {
            set seen($upper) [level $upper $vmid $coarse_periods]
            set band $upper
            continue
        }
        set step [expr {log($seen($below) / $seen($band)) / ($band - $below)}]
        if {$step <= 0} {
            error "band $band does not run slower than band $below"
        }
        set bands [expr {log($seen($band) / $target) / $step}]
        if {$bands <= 0.5} {
            return [list $band $seen($band)]
        }
        set next [expr {min(15, $band + max(1, int(floor($bands - 0.5))))}]
        set seen($next) [level $next $vmid $coarse_periods]
        set band $next
    }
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

# control voltage near the target, from the band's level at vmid and one toward the target
proc loop::estimate_vctl {band frequency} {
    variable ref_period
    variable ratio
    variable first_span
    variable coarse_periods
    set target [expr {$ratio / $ref_period}]
    set vmid [expr {0.5 * $::env(SIGNOFF_VDD)}]
    set other [expr {$frequency < $target ? $vmid + $first_span : $vmid - $first_span}]
    set value [level $band $other $coarse_periods]
    if {$other > $vmid} {
        set estimate [crossing [list $vmid $other] [list $frequency $value] $target]
    } else {
        set estimate [crossing [list $other $vmid] [list $value $frequency] $target]
    }
    in_window $band $estimate
    return $estimate
}

proc loop::in_window {band vctl} {
    variable ref_period
    variable ratio
    set low [expr {0.2 * $::env(SIGNOFF_VDD)}]
    set high [expr {0.8 * $::env(SIGNOFF_VDD)}]
    if {$vctl < $low || $vctl > $high} {
        error [format "%.1f GHz needs vctl = %.1f mV in band %d, outside %.0f to %.0f mV" \
            [expr {$ratio / $ref_period * 1e-9}] [expr {$vctl * 1e3}] $band [expr {$low * 1e3}] [expr {$high * 1e3}]]
    }
}

# Control voltage within the tolerance of the target, and the gain there. A pair of levels
# 4 mV apart about the estimate gives the crossing and the gain, and each confirming level
# spans one whole divider cycle, so that the divider's load pattern averages out.
proc loop::confirm_vctl {band estimate} {
    variable ref_period
    variable ratio
    variable tolerance
    variable fine_periods
    variable pair_span
    variable preset_start
    set target [expr {$ratio / $ref_period}]
    set levels [list [expr {$estimate - $pair_span}] [expr {$estimate + $pair_span}]]
    set values [list [level $band [lindex $levels 0] $fine_periods $preset_start] \
        [level $band [lindex $levels 1] $fine_periods]]
    foreach vctl $levels value $values {
        if {abs($value / $target - 1) > 0.05} {
            error [format "band %d runs at %.3f GHz at %.2f mV, too far from the estimate: divn has not\
                taken the band" $band [expr {$value * 1e-9}] [expr {$vctl * 1e3}]]
        }
    }
    set vctl [crossing $levels $values $target]
    set gain [expr {([lindex $values 1] - [lindex $values 0]) / (2 * $pair_span)}]
    for {set pass 0} {$pass < 3} {incr pass} {
        in_window $band $vctl
        set value [level $band $vctl $ratio]
        set miss [expr {($value - $target) / $gain}]
        if {abs($miss) < $tolerance} {
            puts stderr [format "preset: band %d vctl %.3f mV, %.4f mV from the target" $band \
                [expr {$vctl * 1e3}] [expr {$miss * 1e3}]]
            return [list $vctl $gain]
        }
        set vctl [expr {$vctl - $miss}]
    }
    error "no control voltage within [expr {$tolerance * 1e3}] mV of the target in band $band"
}

# Band, control voltage and gain. The first run steps the bands at the oscillator's own
# band pins and estimates vctl. The second starts in that band with the band pins driven
# from divn, as in the loop, because the divider's weak outputs and their wire load move
# the oscillator: at tt it ran 0.033 % slower that way than with stiff band inputs.
proc loop::find_preset {} {
    variable setting
    variable levels
    variable estimate
    variable ref_period
    variable ratio
    set vmid [expr {0.5 * $::env(SIGNOFF_VDD)}]
    set levels 0
    set estimate [expr {$ref_period / $ratio}]
    open_session search [search_deck 0 $vmid 0]
    array set setting [list band 0 vctl $vmid band3 0 band2 0 band1 0 band0 0]
    if {[catch {
        lassign [find_band] band frequency
        set vctl [estimate_vctl $band $frequency]
    } message options]} {
        catch close_session
        return -options $options $message
    }
    close_session

    open_session preset [search_deck $band $vctl 1]
    array set setting [list band $band vctl $vctl]
    if {[catch {
        lassign [confirm_vctl $band $vctl] vctl gain
    } message options]} {
        catch close_session
        return -options $options $message
    }
    close_session
    return [list $band $vctl $gain]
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

# Oscillator rising edges in each fb period from the fb edge before the first counted
# one to the last, so that every period that carries an error of the run is counted.
# A divider that drops or adds a count shows as a period of N - 1 or N + 1 edges.
proc loop::edges_per_period {fb_edges osc_edges first last} {
    set periods {}
    set previous {}
    foreach edge $fb_edges {
        if {$edge > $last} { break }
        if {$edge >= $first && $previous ne ""} {
            lappend periods [list $previous $edge]
        }
        set previous $edge
    }
    if {[llength $periods] == 0} {
        error "no fb period between [format %.3f [expr {$first * 1e9}]] and [format %.3f [expr {$last * 1e9}]] ns"
    }
    set counts {}
    foreach period $periods {
        lassign $period from to
        set count 0
        foreach edge $osc_edges {
            if {$edge >= $from && $edge < $to} { incr count }
        }
        lappend counts $count
    }
    return $counts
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

# Source time of a reference edge that leads the fb edge one period after a given one by
# the step, through the driver's delay, and late enough that the gate opens in a low
# half after now
# The reference source: a sine squared up by tanh, at the phase that ref_delay sets, and
# gated low until ref_on. Both are node voltages that the session alters as the run goes.
proc loop::reference_source {} {
    variable ref_period
    return "{vdd} * 0.5 * (1 + tanh(8 * sin(2 * pi * (time - v(ref_delay)) / $ref_period)))\
        * 0.5 * (1 + tanh((time - v(ref_on)) / 20p))"
}

# Time at which the gate opens for a planned edge: a sixteenth of a cycle before it, in
# the low half of the new phase
proc loop::reference_gate {edge} {
    variable ref_period
    return [expr {$edge - $ref_period / 16}]
}

# Move the reference's phase so that its next rising edge is the planned one. The new
# phase has rising edges a whole period before the planned edge too, and one of them can
# fall just after the moment of the move, where it would give a runt (failure 8.16), so
# the gate holds ref low from the move until just before the planned edge.
proc loop::move_reference {edge} {
    alter vref_delay $edge
    alter vref_on [reference_gate $edge]
}

proc loop::plan_reference {feedback now period step driver} {
    variable ref_period
    set edge [expr {$feedback + $period - $step - $driver}]
    while {$edge - $ref_period / 4 < $now + 0.1e-9} {
        set edge [expr {$edge + $period}]
    }
    return $edge
}

# fb period ahead: the ratio times the mean of the last eight oscillator periods
proc loop::feedback_period {osc_edges} {
    variable ratio
    if {[llength $osc_edges] < 9} {
        error "only [llength $osc_edges] oscillator edges"
    }
    return [expr {$ratio * ([lindex $osc_edges end] - [lindex $osc_edges end-8]) / 8}]
}

# Source time of the step edge, or nothing while the reference edge before it did not
# lead its fb edge by the planned lead within the sync tolerance, fb had not yet taken its
# ratio, or the oscillator period still moved between the last two windows of eight
# periods. Errors are fb minus ref, so a lead of ref is positive.
proc loop::plan_step {fb_edges osc_edges ref_edge source_edge earliest lead step guard sync} {
    variable ratio
    if {[llength $fb_edges] == 0 || [llength $osc_edges] < 17} { return "" }
    set answer [nearest_edge $fb_edges [expr {$ref_edge + $lead}]]
    if {$answer < $earliest || abs($answer - $ref_edge - $lead) > $sync} { return "" }
    set recent [feedback_period $osc_edges]
    set before [feedback_period [lrange $osc_edges 0 end-8]]
    if {abs($recent - $before) > $guard} { return "" }
    return [expr {$answer + $recent - $step - ($ref_edge - $source_edge)}]
}

# Transistors alone, held at the preset until half a cycle before a reference edge that
# leads fb by the step, then closed for a few cycles. The session sets the reference
# phase from fb as the run goes, so no separate timing run is needed. The reference runs
# from 1 ns, before the pump is enabled, which gives the driver's delay. Each reference
# edge planned after the divider has taken its ratio lags its fb edge by the pairing lag,
# and once one lands within the sync tolerance the next is the step edge.
proc loop::transistor_check {vctl band mode period} {
    variable enable_time
    variable ref_period
    variable step
    variable pairing_lag
    variable check_cycles
    variable first_ref_edge
    variable period_guard
    variable sync_tolerance
    variable max_passes
    variable horizon
    variable load_time
    variable now
    set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set vectors {v(ref) v(fb) v(xpll.osc) v(xpll.vctl) i(vdd)}
    open_session check [deck "lasova closed loop on transistors" -vctl $vctl -band $band -mode $mode \
        -enable $enable_time -stop $horizon]
    if {[catch {
        set source_edge $first_ref_edge
        advance [expr {$source_edge / 2}]
        move_reference $source_edge

        # Each pass stops a quarter cycle after a reference edge, where ref is high and
        # its phase can move without a glitch.
        set planned 0
        set edge {}
        for {set pass 0} {$edge eq ""} {incr pass} {
            if {$pass >= $max_passes} {
                error "fb was not steady and in step after $pass reference cycles"
            }
            advance [expr {$source_edge + $ref_period / 4}]
            lassign [waves $vectors] times ref fb osc
            set fb_edges [phase::rising_edges $times $fb $threshold]
            set osc_edges [phase::rising_edges $times $osc $threshold]
            set ref_edge [last_edge [phase::rising_edges $times $ref $threshold] $now]
            if {$ref_edge eq "" || $ref_edge < $source_edge} {
                error "no reference edge after [format %.3f [expr {$source_edge * 1e9}]] ns"
            }
            set driver [expr {$ref_edge - $source_edge}]
            if {$planned} {
                set edge [plan_step $fb_edges $osc_edges $ref_edge $source_edge $load_time -$pairing_lag $step \
                    $period_guard $sync_tolerance]
                if {$edge ne ""} { break }
            }
            set feedback [last_edge $fb_edges $now]
            if {$feedback ne "" && $feedback > $load_time} {
                set source_edge [plan_reference $feedback $now [feedback_period $osc_edges] -$pairing_lag $driver]
                move_reference $source_edge
                set planned 1
            } else {
                set source_edge [expr {$source_edge + $ref_period}]
            }
        }
        set release [expr {$edge + $driver - $ref_period / 2}]
        move_reference $edge
        alter vrelease $release
        set answer [nearest_edge $fb_edges $ref_edge]
        puts stderr [format "check: paired at %.3f ns with a lead of %.2f ps, fb period ahead %.4f ns\
            (%.4f ns expected), step edge at %.3f ns" [expr {$ref_edge * 1e9}] \
            [expr {($answer - $ref_edge) * 1e12}] [expr {[feedback_period $osc_edges] * 1e9}] [expr {$period * 1e9}] \
            [expr {($edge + $driver) * 1e9}]]
        advance [expr {$edge + $driver + ($check_cycles - 0.5) * $ref_period}]
        lassign [waves $vectors] times ref fb osc vctl_wave current
    } message options]} {
        catch close_session
        return -options $options $message
    }
    close_session

    lassign [phase_errors $times $ref $fb $release $check_cycles] errors counted edges
    step_start check $errors $step
    set power [supply_power $times $current [lindex $edges 0] [lindex $edges end]]
    set moved [expr {[sample $times $vctl_wave [lindex $edges end]] - [sample $times $vctl_wave $release]}]
    set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set fb_edges [phase::rising_edges $times $fb $threshold]
    set counts [edges_per_period $fb_edges [phase::rising_edges $times $osc $threshold] \
        [expr {[lindex $edges 0] - $ref_period / 2}] [expr {[lindex $edges end] + $ref_period / 2}]]
    return [list $errors $counted $power $moved $edge $counts]
}

# A run must start from the step: its first error within a tenth of the step.
proc loop::step_start {run errors step} {
    set first [lindex $errors 0]
    if {![string is double -strict $first]} {
        error "the $run run gave no first error"
    }
    if {abs($first - $step) > 0.1 * abs($step)} {
        error [format "the %s run started from %.2f ps, not the %.0f ps step" $run [expr {$first * 1e12}] \
            [expr {$step * 1e12}]]
    }
    return $first
}

# integrator start phase, in cycles, that puts a whole cycle at a time
proc loop::start_phase {at period} {
    if {$period <= 0} {
        error "fb period $period is not positive"
    }
    set phase [expr {1.0 - fmod($at / $period, 1.0)}]
    return [expr {$phase >= 1.0 ? $phase - 1.0 : $phase}]
}

# Source time of the next reference edge that leads its fb edge by the step, and whether
# the reference edge just measured led its own by the planned lead within the sync
# tolerance. Nothing while no fb period precedes the answer or the last one is off the
# fitted period by more than the guard.
proc loop::settling_plan {fb_edges ref_edge source_edge lead step period guard sync} {
    if {[llength $fb_edges] == 0} { return "" }
    set answer [nearest_edge $fb_edges [expr {$ref_edge + $lead}]]
    set index [lsearch -exact $fb_edges $answer]
    if {$index < 1} { return "" }
    set last [expr {$answer - [lindex $fb_edges $index-1]}]
    if {abs($last - $period) > $guard} { return "" }
    set edge [expr {$answer + $last - $step - ($ref_edge - $source_edge)}]
    return [list $edge [expr {abs($answer - $ref_edge - $lead) <= $sync}]]
}

# Oscillator and dividers as the fitted phase integrator, the rest on transistors, with
# the step at the check run's step edge. The integrator starts with a whole cycle the step
# after that source edge. The bench's ref driver and the fb driver behind the integrator
# differ in delay by 2 to 4 ps, so the session trims the reference phase by the measured lead of ref
# over fb, as in the check run, and holds the filter until half a cycle before the step.
# As in the check run, the reference edge before the step lags its fb edge by the pairing lag.
proc loop::settling {vctl band mode fvco kvco target} {
    variable enable_time
    variable ref_period
    variable step
    variable pairing_lag
    variable cycles
    variable ratio
    variable first_ref_edge
    variable period_guard
    variable sync_tolerance
    variable max_passes
    variable now
    set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set first [expr {$target - floor(($target - $first_ref_edge) / $ref_period) * $ref_period}]
    set source_edge [expr {max($target - 2 * $ref_period, $first + $ref_period)}]
    set period [expr {$ratio / $fvco}]
    set phase0 [start_phase [expr {$target + $step}] $period]
    set horizon [expr {$target + ($cycles + $max_passes) * $ref_period}]
    open_session settling [deck "lasova settling run" -variant settling -vctl $vctl -band $band -mode $mode \
        -enable $enable_time -stop $horizon -fvco $fvco -kvco $kvco -phase0 $phase0 -step_max 5p] settling
    if {[catch {
        advance [expr {$first / 2}]
        alter vref_delay $target
        alter vref_on [reference_gate $first]

        # each pass stops a quarter cycle after a reference edge, with ref high
        set edge {}
        set paired 0
        for {set pass 0} {$edge eq ""} {incr pass} {
            if {$pass >= $max_passes} {
                error "fb was not steady and in step after $pass reference cycles"
            }
            advance [expr {$source_edge + $ref_period / 4}]
            lassign [waves {v(ref) v(fb)}] times ref fb
            set fb_edges [phase::rising_edges $times $fb $threshold]
            set ref_edge [last_edge [phase::rising_edges $times $ref $threshold] $now]
            if {$ref_edge eq "" || $ref_edge < $source_edge} {
                error "no reference edge after [format %.3f [expr {$source_edge * 1e9}]] ns"
            }
            set driver [expr {$ref_edge - $source_edge}]
            set lead [expr {$paired ? -$pairing_lag : $step}]
            set plan [settling_plan $fb_edges $ref_edge $source_edge $lead $step $period $period_guard \
                $sync_tolerance]
            if {$plan eq ""} {
                set source_edge [expr {$source_edge + $ref_period}]
                continue
            }
            lassign $plan next in_step
            set answer [nearest_edge $fb_edges [expr {$ref_edge + $lead}]]
            puts stderr [format "settling: lead %.2f ps at %.3f ns" [expr {($answer - $ref_edge) * 1e12}] \
                [expr {$ref_edge * 1e9}]]
            if {$paired && $in_step} {
                set edge $next
            } else {
                set source_edge [expr {$next + $step + $pairing_lag}]
                move_reference $source_edge
                set paired 1
            }
        }
        set release [expr {$edge + $driver - $ref_period / 2}]
        move_reference $edge
        alter vrelease $release
        set answer [nearest_edge $fb_edges $ref_edge]
        puts stderr [format "settling: paired at %.3f ns with a lead of %.2f ps, step edge at %.3f ns\
            (check run %.3f ns)" [expr {$ref_edge * 1e9}] [expr {($answer - $ref_edge) * 1e12}] \
            [expr {($edge + $driver) * 1e9}] [expr {($target + $driver) * 1e9}]]
        advance [expr {$edge + $driver + ($cycles - 0.5) * $ref_period}]
        lassign [waves {v(ref) v(fb) v(xpll.vctl) v(xpll.vc1)}] times ref fb vctl_wave vc1_wave
    } message options]} {
        catch close_session
        return -options $options $message
    }
    close_session

    lassign [phase_errors $times $ref $fb $release $cycles] errors counted edges
    step_start settling $errors $step
    set charges [cycle_charges $times $vctl_wave $vc1_wave $edges [filter_capacitors]]
    return [list $errors $counted $charges]
}

# ------------------------------------------------------------------------------
# Charge on the filter
# ------------------------------------------------------------------------------
# C1 and C2 of this corner, from the netlist's filter and the corner's cfac
proc loop::filter_capacitors {} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_CFAC} {
        if {![info exists ::env($name)]} { error "$name is not set: run this bench through signoff" }
    }
    set handle [open $::env(SIGNOFF_NETLIST)]
    set filter [values::filter [read $handle]]
    close $handle
    set cfac $::env(SIGNOFF_CFAC)
    return [list [expr {[dict get $filter c1] * $cfac}] [expr {[dict get $filter c2] * $cfac}]]
}

# Charge that the pump leaves on the filter in each reference cycle. C1 vc1 + C2 vctl
# changes only by the pump's current, whatever R1 still moves between the two, so it
# is read 0.4 of a cycle after each reference edge, when the pulses are over, and
# 0.4 of a cycle before the first, after the hold has let go.
proc loop::cycle_charges {times vctl vc1 ref_edges capacitors} {
    variable ref_period
    lassign $capacitors c1 c2
    if {$c1 <= 0 || $c2 <= 0} { error "filter capacitors $c1 and $c2 must be positive" }
    if {[llength $ref_edges] == 0} { error "no reference edges for the filter charge" }
    set bounds [list [expr {[lindex $ref_edges 0] - 0.4 * $ref_period}]]
    foreach edge $ref_edges { lappend bounds [expr {$edge + 0.4 * $ref_period}] }
    set stored {}
    foreach at $bounds {
        lappend stored [expr {$c1 * [sample $times $vc1 $at] + $c2 * [sample $times $vctl $at]}]
    }
    set charges {}
    foreach before [lrange $stored 0 end-1] after [lrange $stored 1 end] {
        lappend charges [expr {$after - $before}]
    }
    return $charges
}

# Least-squares line of the charge a cycle against that cycle's phase error: the charge
# at zero error and the gain, which a pump of current Icp gives as Icp
proc loop::charge_line {errors charges} {
    set count [llength $errors]
    if {$count < 3 || [llength $charges] != $count} {
        error "[llength $charges] charges for $count errors, three or more in pairs needed"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $errors y $charges {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "unreadable error or charge \"$x\" \"$y\""
        }
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} { error "the phase errors do not vary, so the charge line is undefined" }
    set gain [expr {($count * $sxy - $sx * $sy) / $spread}]
    return [list [expr {($sy - $gain * $sx) / $count}] $gain]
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
# Model run beside the settling run
# ------------------------------------------------------------------------------
# Pump operating points at a held vctl, idle, up alone and dn alone. ibias carries the
# settling run's 20 k, and vthl and vthh feed only gates.
proc loop::pump_deck {vctl} {
    set lines [list "lasova pump currents at the preset" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        "" \
        "* bench drivers" \
        {*}[drive_subckt] \
        "" \
        "vdd  vdd  0 {vdd}" \
        "vdrv vdrv 0 {vdd}"]
    foreach {name level} {up 0 upb {{vdd}} dn 0 dnb {{vdd}} cp_en {{vdd}} vset 0} {
        lappend lines "v$name ${name}i 0 $level" "x$name ${name}i $name vdrv 0 drive"
    }
    lappend lines \
        "" \
        "* bias, pump and filter, vctl held at the preset" \
        "xbias vdd 0 ibias iref vmid vthl vthh bias" \
        "xcp   vdd 0 up upb dn dnb cp_en vset vmid iref vctl vc1 cp" \
        "xlpf  vctl vc1 0 lpf" \
        "rbias ibias 0 20k" \
        "vforce vctl 0 $vctl" \
        "" \
        ".control" \
        "destroy all" \
        "op" \
        "let pump_idle = i(vforce)" \
        "echo \"pump_idle = \$&pump_idle\"" \
        "alter vup dc = $::env(SIGNOFF_VDD)" \
        "alter vupb dc = 0" \
        "destroy all" \
        "op" \
        "let pump_up = i(vforce)" \
        "echo \"pump_up = \$&pump_up\"" \
        "alter vup dc = 0" \
        "alter vupb dc = $::env(SIGNOFF_VDD)" \
        "alter vdn dc = $::env(SIGNOFF_VDD)" \
        "alter vdnb dc = 0" \
        "destroy all" \
        "op" \
        "let pump_dn = i(vforce)" \
        "echo \"pump_dn = \$&pump_dn\"" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# Model pump from the currents into vctl when idle, with up alone and with dn alone:
# Icp is the mean of source and sink, the offset is source less sink and the leakage
# is the idle current.
proc loop::pump_model {text} {
    foreach name {idle up dn} {
        set matches [regexp -all -inline -line "^pump_$name = (.*)\$" $text]
        if {[llength $matches] != 2} {
            error "the pump run gave [expr {[llength $matches] / 2}] values of pump_$name, one expected"
        }
        set value [string trim [lindex $matches 1]]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "the pump run gave pump_$name = $value"
        }
        set current($name) $value
    }
    set source [expr {$current(up) - $current(idle)}]
    set sink [expr {-$current(dn) + $current(idle)}]
    if {$source <= 0 || $sink <= 0} {
        error [format "the pump gave %.3g A with up and %.3g A with dn into vctl" $current(up) $current(dn)]
    }
    return [dict create icp [expr {($source + $sink) / 2}] ioff [expr {$source - $sink}] ileak $current(idle)]
}

# one ngspice run in batch mode, its log checked for failures
proc loop::batch {name text} {
    set folder [run_folder $name $text transistor]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp -o run.log << "" 2>@1} output]
    cd $here
    set log [file join $folder run.log]
    if {[catch {
        set handle [open $log]
        set result [read $handle]
        close $handle
    }]} {
        error "$name: ngspice left no log ($output)"
    }
    set failure [fault [split $result \n]]
    if {$status || $failure ne ""} {
        error "$name: ngspice failed ([expr {$failure ne "" ? $failure : $output}]), see $log"
    }
    return $result
}

proc loop::pump_currents {vctl} {
    set pump [pump_model [batch pump [pump_deck $vctl]]]
    puts stderr [format "pump: Icp %.3f uA, offset %.1f nA, leakage %.2f nA at %.3f mV" \
        [expr {[dict get $pump icp] * 1e6}] [expr {[dict get $pump ioff] * 1e9}] \
        [expr {[dict get $pump ileak] * 1e9}] [expr {$vctl * 1e3}]]
    return $pump
}

# Behavioural loop on the same step, with the oscillator fitted at the preset and the
# pump and filter measured at this corner. The model's script has a namespace of the
# same name, so it runs in an interpreter of its own.
proc loop::model_errors {band vctl fvco kvco mode pump detector} {
    variable root
    variable ratio
    variable ref_period
    variable step
    variable cycles
    foreach name {SIGNOFF_RFAC SIGNOFF_CFAC} {
        if {![info exists ::env($name)]} {
            error "$name is not set: run this bench through signoff"
        }
    }
    set handle [open $::env(SIGNOFF_NETLIST)]
    set filter [values::filter [read $handle]]
    close $handle
    set fitted [dict merge $pump $filter [dict create mode $mode ratio $ratio band $band \
        fref [expr {round(1.0 / $ref_period)}] step_ps [expr {$step * 1e12}] cycles $cycles \
        vdd $::env(SIGNOFF_VDD) rfac $::env(SIGNOFF_RFAC) cfac $::env(SIGNOFF_CFAC) \
        fvco $fvco kvco $kvco vctl $vctl tres [dict get $detector tres] blind [dict get $detector blind_$mode] \
        out [file join $::env(SIGNOFF_DIR) model]]]
    set model [interp create]
    set failed [catch {
        $model eval [list source [file join $root model model_loop.tcl]]
        set config [dict merge [$model eval {set loop::settings}] $fitted]
        $model eval [list loop::simulate_loop $config]
    } result options]
    interp delete $model
    if {$failed} {
        return -options $options "model run: $result"
    }
    puts stderr [format "model: %.2f CPU s" [dict get $result cpu]]
    return [dict get $result errors]
}

# Largest difference of the model's errors from a run's, as a share of the step, over
# that run's cycles: the settling run's 40 and the check run's first ten
proc loop::agreement {run errors model {cycles 40}} {
    variable step
    if {[llength $errors] != $cycles} {
        error "[llength $errors] $run errors, $cycles expected"
    }
    if {[llength $model] < $cycles} {
        error "[llength $model] model errors, $cycles expected"
    }
    set model [lrange $model 0 [expr {$cycles - 1}]]
    foreach name [list $run model] values [list $errors $model] {
        step_start $name $values $step
    }
    return [phase::disagreement $errors $model $step]
}

# ------------------------------------------------------------------------------
# Detector timing
# ------------------------------------------------------------------------------
# Both modes' blind zones and the lock pulse width from the detector deck at this
# corner, for the model's detector
proc loop::detector_timing {} {
    set timing [relockfit::detector_timing [file join $::env(SIGNOFF_DIR) detector]]
    foreach name {blind_fast blind_fallback tres} {
        if {![dict exists $timing $name]} { error "the detector run gave no $name" }
        set value [dict get $timing $name]
        if {![string is double -strict $value] || $value <= 0 || $value > 200e-12} {
            error "the detector run gave $name = $value s"
        }
    }
    puts stderr [format "detector: blind zone %.1f ps fast, %.1f ps fallback, lock pulse %.2f ps" \
        [expr {[dict get $timing blind_fast] * 1e12}] [expr {[dict get $timing blind_fallback] * 1e12}] \
        [expr {[dict get $timing tres] * 1e12}]]
    return $timing
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc loop::main {} {
    variable ratio
    variable ref_period
    variable check_cycles
    variable cycles
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set: run this bench through signoff"
        }
    }
    set mode [expr {[info exists ::env(LASOVA_MODE)] ? $::env(LASOVA_MODE) : "fast"}]
    if {$mode ni {fast fallback}} {
        error "unknown mode $mode"
    }
    set offset [expr {[info exists ::env(LASOVA_PRESET_OFFSET_MV)] ? $::env(LASOVA_PRESET_OFFSET_MV) * 1e-3 : 0.0}]
    refuse_stand_ins [netlist_text]

    # detector timing of this corner for the model
    set detector [detector_timing]

    # preset on transistors
    lassign [find_preset] band vctl gain
    set preset [expr {$vctl + $offset}]
    set fvco [expr {$ratio / $ref_period + $gain * $offset}]

    # ten cycles on transistors alone
    lassign [transistor_check $preset $band $mode [expr {$ratio / $fvco}]] check_errors check_count power moved \
        step_edge osc_counts
    if {[llength $check_errors] != $check_cycles} {
        error "[llength $check_errors] check errors, $check_cycles expected"
    }
    write_errors [file join $::env(SIGNOFF_DIR) check_error.txt] $check_errors

    # settling run, oscillator and dividers fitted at the preset, stepped where the check run was
    lassign [settling $preset $band $mode $fvco $gain $step_edge] errors count charges
    if {[llength $errors] != $cycles} {
        error "[llength $errors] settling errors, $cycles expected"
    }
    write_errors [file join $::env(SIGNOFF_DIR) phase_error.txt] $errors
    lassign [charge_line $errors $charges] charge_zero charge_gain

    # behavioural loop on the same step, fitted from this run
    set pump [pump_currents $preset]
    set model [model_errors $band $preset $fvco $gain $mode $pump $detector]
    write_errors [file join $::env(SIGNOFF_DIR) model_error.txt] $model
    set settling_agreement [agreement settling $errors $model $cycles]
    set check_agreement [agreement check $check_errors $model $check_cycles]
    set model_charge [expr {[dict get $pump ioff] * [dict get $detector tres] + [dict get $pump ileak] * $ref_period}]

    # every figure is formed before the first is printed
    set figures [list \
        [format "preset_band = %d" $band] \
        [format "preset_vctl_mv = %.2f" [expr {$vctl * 1e3}]] \
        [format "kvco_ghz_per_v = %.3f" [expr {$gain * 1e-9}]] \
        [format "check_first_err_ps = %.3f" [expr {[lindex $check_errors 0] * 1e12}]] \
        [format "check_last_err_ps = %.3f" [expr {abs([lindex $check_errors end]) * 1e12}]] \
        [format "check_fb_count = %d" $check_count] \
        [format "check_osc_edges_min = %d" [tcl::mathfunc::min {*}$osc_counts]] \
        [format "check_osc_edges_max = %d" [tcl::mathfunc::max {*}$osc_counts]] \
        [format "check_vctl_move_mv = %.3f" [expr {$moved * 1e3}]] \
        "power_mw = [power_figure $power]" \
        [format "first_err_ps = %.3f" [expr {[lindex $errors 0] * 1e12}]] \
        [format "fb_count = %d" $count] \
        [format "lock_err_ps = %.3f" [expr {[phase::settled $errors 5] * 1e12}]] \
        [format "settling_charge_zero_fc = %.5f" [expr {$charge_zero * 1e15}]] \
        [format "settling_charge_gain_ua = %.3f" [expr {$charge_gain * 1e6}]] \
        [format "model_charge_zero_fc = %.5f" [expr {$model_charge * 1e15}]] \
        [format "pump_icp_ua = %.3f" [expr {[dict get $pump icp] * 1e6}]] \
        [format "model_lock_pulse_ps = %.2f" [expr {[dict get $detector tres] * 1e12}]] \
        [format "model_blind_ps = %.2f" [expr {[dict get $detector blind_$mode] * 1e12}]] \
        [format "model_lock_err_ps = %.3f" [expr {[phase::settled $model 5] * 1e12}]] \
        [format "step_err_settling_pct = %.2f" $settling_agreement] \
        [format "step_err_check_pct = %.2f" $check_agreement] \
        [format "step_err_pct = %.2f" [expr {max($settling_agreement, $check_agreement)}]]]
    puts [join $figures \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {loop::main} message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
