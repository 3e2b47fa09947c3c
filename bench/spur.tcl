#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# spur.tcl  --  reference spur from pump ripple and oscillator gain
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts charge.tcl]
source [file join [file dirname $here] scripts phase.tcl]

namespace eval spur {
    variable reference  250e6
    variable target     7.0e9
    variable harmonics  4
    variable cycles     2

    # oscillator runs
    variable startup    2.2e-9
    variable settle     0.3e-9
    variable gain_guess 4e9
    variable offsets    {-60e-3 -20e-3 20e-3 60e-3}
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
proc spur::check_waveform {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "waveform has [llength $times] times and [llength $values] values"
    }
    foreach time $times value $values {
        if {![charge::is_number $time] || ![charge::is_number $value]} {
            error "unreadable sample \"$time $value\""
        }
    }
}

# value at a time, linearly interpolated
proc spur::sample {times values at} {
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    if {$at < $previous_time} {
        error "time $at before the waveform"
    }
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($at - $previous_time) \
                / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "time $at after the waveform"
}

# Amplitude of one harmonic of the period over count whole periods from start.
# The straight line between the window's end values is taken out first, so
# that a slow drift of the filter does not leak into the harmonics.
proc spur::harmonic {times values start period count harmonic} {
    check_waveform $times $values
    if {$period <= 0 || $count < 1 || $harmonic < 1} {
        error "period $period, count $count and harmonic $harmonic must be positive"
    }
    set stop [expr {$start + $count * $period}]
    set first [sample $times $values $start]
    set last [sample $times $values $stop]
    set window_times [list $start]
    set window_values [list $first]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    lappend window_times $stop
    lappend window_values $last

    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * $harmonic / $period}]
    set span [expr {$stop - $start}]
    set real 0.0
    set imaginary 0.0
    set previous {}
    foreach time $window_times value $window_values {
        set level [expr {$value - $first - ($last - $first) * ($time - $start) / $span}]
        set cosine [expr {$level * cos($omega * ($time - $start))}]
        set sine [expr {$level * sin($omega * ($time - $start))}]
        if {$previous ne ""} {
            lassign $previous time0 cosine0 sine0
            set step [expr {$time - $time0}]
            set real [expr {$real + 0.5 * $step * ($cosine + $cosine0)}]
            set imaginary [expr {$imaginary + 0.5 * $step * ($sine + $sine0)}]
        }
        set previous [list $time $cosine $sine]
    }
    return [expr {2.0 / $span * hypot($real, $imaginary)}]
}

# Sideband of narrow-band FM in dBc: gain in Hz/V, ripple amplitude in V at
# harmonic times the reference frequency.
proc spur::dbc {gain amplitude reference harmonic} {
    foreach value [list $gain $amplitude $reference $harmonic] {
        if {![charge::is_number $value]} {
            error "unreadable input \"$value\""
        }
    }
    if {$gain <= 0 || $amplitude <= 0 || $reference <= 0 || $harmonic < 1} {
        error "gain $gain, amplitude $amplitude, reference $reference and harmonic $harmonic must be positive"
    }
    return [expr {20 * log10($gain * $amplitude / (2.0 * $harmonic * $reference))}]
}

# Gain in Hz/V and control voltage at the target, from the adjacent pair of
# levels whose frequencies bracket it. Frequency must rise with every level.
proc spur::gain {levels frequencies target} {
    if {[llength $levels] != [llength $frequencies] || [llength $levels] < 2} {
        error "[llength $levels] levels and [llength $frequencies] frequencies"
    }
    foreach value [concat $levels $frequencies] {
        if {![charge::is_number $value]} {
            error "unreadable input \"$value\""
        }
    }
    foreach level0 [lrange $levels 0 end-1] level1 [lrange $levels 1 end] \
            frequency0 [lrange $frequencies 0 end-1] frequency1 [lrange $frequencies 1 end] {
        if {$level1 <= $level0 || $frequency1 <= $frequency0} {
            error "frequency does not rise with the control voltage"
        }
    }
    foreach level0 [lrange $levels 0 end-1] level1 [lrange $levels 1 end] \
            frequency0 [lrange $frequencies 0 end-1] frequency1 [lrange $frequencies 1 end] {
        if {$frequency0 <= $target && $target <= $frequency1} {
            set slope [expr {($frequency1 - $frequency0) / ($level1 - $level0)}]
            return [list $slope [expr {$level0 + ($target - $frequency0) / $slope}]]
        }
    }
    error "no pair of levels brackets [expr {$target * 1e-9}] GHz"
}

# mean frequency over the first count periods (rising edges) after a time
proc spur::frequency {edges from count} {
    set later {}
    foreach edge $edges {
        if {$edge >= $from} {
            lappend later $edge
        }
    }
    if {[llength $later] < $count + 1} {
        error [format "%d edges after %.3f ns, %d needed" [llength $later] [expr {$from * 1e9}] [expr {$count + 1}]]
    }
    return [expr {$count / ([lindex $later $count] - [lindex $later 0])}]
}

# ------------------------------------------------------------------------------
# Oscillator runs
# ------------------------------------------------------------------------------
proc spur::bits {value} {
    set result {}
    for {set k 3} {$k >= 0} {incr k -1} {
        lappend result [expr {($value >> $k) & 1}]
    }
    return $result
}

# Oscillator with its bias, div2 and the output buffer, as in the osc bench. vctl
# steps smoothly from level to level at the given times.
proc spur::oscillator_deck {band levels changes stop} {
    set control [format %.6g [lindex $levels 0]]
    foreach level0 [lrange $levels 0 end-1] level1 [lrange $levels 1 end] change $changes {
        append control [format " + %.6g * 0.5 * (1 + tanh((time - %.6g) / 10p))" \
            [expr {$level1 - $level0}] $change]
    }
    set lines [list "lasova oscillator gain near 7 GHz" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        "" \
        "* supplies" \
        "vvco  vdd  0 {vdd}" \
        "vload vddl 0 {vdd}" \
        "vbias vddb 0 {vdd}" \
        "" \
        "* control voltage and band" \
        "bctl vctl 0 v = $control"]
    foreach name {band3 band2 band1 band0} bit [bits $band] {
        lappend lines "v$name $name 0 [expr {$bit ? "{vdd}" : "0"}]"
    }
    lappend lines \
        "" \
        "* bias with the pump reference input as its load" \
        "xbias vddb 0 ibias iref vmid vthl vthh bias"
    for {set k 1} {$k <= 12} {incr k} {
        lappend lines "Niref$k iref iref 0 0 nmos_lvt l=320n nfin=1"
    }
    lappend lines \
        "Nisink vddb iref 0 0 nmos_lvt l=320n nfin=96" \
        "Nitail vddb iref 0 0 nmos_lvt l=320n nfin=58" \
        "ciref  iref 0 {1p*cfac}" \
        "cvmid  vmid 0 25f" \
        "cvthl  vthl 0 {0.2p*cfac}" \
        "cvthh  vthh 0 {0.2p*cfac}" \
        "" \
        "* oscillator and its loads" \
        "xvco vdd  0 vctl band3 band2 band1 band0 ibias out vco" \
        "xdiv vddl 0 out div_out div2" \
        "xbuf vddl 0 out vddl clk buf" \
        "cdiv div_out 0 1f" \
        "cclk clk     0 20f" \
        "" \
        "* ring kick; every run starts with uic" \
        ".ic v(xvco.r0)=0 v(xvco.r1)={vdd}" \
        ".options method=trap" \
        ".save v(out)" \
        ".control" \
        "tran 1p [format %.6g $stop] 0 1p uic" \
        "wrdata wave.txt v(out)" \
        "echo \"oscillator_done = 1\"" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# Frequencies of one band at a list of control levels, one window each, over an
# even number of periods because div2 loads alternate periods unequally. Each
# window holds two periods more than it measures at the lowest frequency expected.
proc spur::oscillator {name band levels periods lowest} {
    variable startup
    variable settle
    set vdd $::env(SIGNOFF_VDD)
    set window [expr {($periods + 2) / $lowest}]
    set starts [list $startup]
    set changes {}
    set time [expr {$startup + $window}]
    foreach level [lrange $levels 1 end] {
        lappend changes $time
        lappend starts [expr {$time + $settle}]
        set time [expr {$time + $settle + $window}]
    }
    charge::simulate $name [oscillator_deck $band $levels $changes $time] oscillator_done
    set waves [phase::read_wrdata [file join $::env(SIGNOFF_DIR) $name wave.txt] 1]
    lassign $waves times values
    if {[lindex $times end] < $time * (1 - 1e-6)} {
        error "$name: the waveform ends before [expr {$time * 1e9}] ns"
    }
    set edges [phase::rising_edges $times $values [expr {$vdd / 2.0}]]
    set result {}
    foreach start $starts {
        lappend result [frequency $edges $start $periods]
    }
    return $result
}

# Band as the controller's search finds it: successive approximation at vdd/2,
# keeping each bit whose band still runs at or above the target. Returns the band
# and its frequency at vdd/2 if a probe measured it.
proc spur::find_band {} {
    variable target
    set vmid [expr {0.5 * $::env(SIGNOFF_VDD)}]
    set band 0
    set measured {}
    foreach bit {8 4 2 1} {
        set trial [expr {$band | $bit}]
        set frequency [lindex [oscillator band_$trial $trial [list $vmid] 2 3e9] 0]
        if {$frequency >= $target} {
            set band $trial
            set measured $frequency
        }
    }
    return [list $band $measured]
}

# gain at the target from four levels around the estimated crossing
proc spur::find_gain {band frequency} {
    variable target
    variable gain_guess
    variable offsets
    set vdd $::env(SIGNOFF_VDD)
    set vmid [expr {0.5 * $vdd}]
    set centre $vmid
    if {$frequency ne ""} {
        set centre [expr {$vmid + ($target - $frequency) / $gain_guess}]
    }
    set low [expr {0.25 * $vdd - [lindex $offsets 0]}]
    set high [expr {0.75 * $vdd - [lindex $offsets end]}]
    set centre [expr {min(max($centre, $low), $high)}]
    set levels {}
    foreach offset $offsets {
        lappend levels [expr {$centre + $offset}]
    }
    set frequencies [oscillator gain $band $levels 4 5e9]
    return [list {*}[gain $levels $frequencies $target] $levels $frequencies]
}

# ------------------------------------------------------------------------------
# Ripple run
# ------------------------------------------------------------------------------
# The charge bench's circuit held at a phase for whole reference cycles, with vctl
# loaded as in the loop: the monitor and a copy of the oscillator's V-I input.
proc spur::ripple_deck {phase stop} {
    set lag [format %.6g [expr {abs($phase)}]]
    set lines [list "lasova pump ripple in lock" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        "" \
        {*}[expr {$phase < 0 ? [charge::circuit $lag 0] : [charge::circuit 0 $lag]}] \
        "" \
        "* The monitor has a ref driver of its own. Its clock load on the detector's" \
        "* driver delayed ref against fb and moved the held phase by about 2 ps." \
        "* Its clock is high at the operating point and falls 45 ps before ref rises," \
        "* because with it low every comparator dummy sits at the bulk and at ff the" \
        "* operating point ended in NaN." \
        "vrefmsrc refmsrc refmpre pulse(0 {vdd} {start} 15.25p 15.25p {period/2-18.25p} {period})" \
        "vrefmpre refmpre 0 pwl(0 {vdd} 30p {vdd} 45.25p 0)" \
        "xrefm1 refmsrc refm1 vdd 0 drive_inv" \
        "xrefm2 refm1  refm  vdd 0 drive_inv" \
        "xvmon  vddcp 0 refm vctl vthl vthh vlow vhigh vmon" \
        "cvlow  vlow  0 1f" \
        "cvhigh vhigh 0 1f" \
        "" \
        "* The oscillator's input is a copy of its V-I branch. The ring's 690-fin" \
        "* source gates on pbias are left out, so pbias moves more than in the vco." \
        "Nvi    vipb vctl  visrc  0     nmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=8.704e-06 pdej=8.704e-06" \
        "rvi    visrc 0 {8.3k*rfac}" \
        "Nvif   vipb vddcp vifsrc 0     nmos_lvt l=40n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.4e-07 pdej=3.4e-07" \
        "rvif   vifsrc 0 {1.5k*rfac}" \
        "Nvip   vipb vipb  vddcp  vddcp pmos_lvt l=40n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.264e-06 pdej=3.264e-06" \
        "cwlctl vctl 0 {0.15f*wl}" \
        "" \
        ".save v(vctl) v(vc1)" \
        ".control" \
        "tran 1p [format %.6g $stop] 0 1p" \
        "wrdata wave.txt v(vctl) v(vc1)" \
        "let c1 = @c.xlpf.c1\[capacitance\]" \
        "let c2 = @c.xlpf.c2\[capacitance\]" \
        "echo \"c1 = \$&c1\"" \
        "echo \"c2 = \$&c2\"" \
        "echo \"ripple_done = 1\"" \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

# vctl over whole cycles from the idle time before the first reference edge
proc spur::ripple {phase} {
    variable cycles
    set start [expr {$charge::first_edge - 0.05e-9}]
    set stop [expr {$start + $cycles * $charge::period + 0.05e-9}]
    set figures [charge::simulate ripple [ripple_deck $phase $stop] ripple_done]
    foreach name {c1 c2} {
        if {![dict exists $figures $name]} {
            error "ripple: no $name"
        }
    }
    lassign [phase::read_wrdata [file join $::env(SIGNOFF_DIR) ripple wave.txt] 2] times values held
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "ripple: the waveform ends before [expr {$stop * 1e9}] ns"
    }
    return [list $times $values $held [dict get $figures c1] [dict get $figures c2] $start]
}

# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------
proc spur::main {} {
    variable reference
    variable harmonics
    variable cycles
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_RFAC PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }

    # oscillator gain at 7.0 GHz
    lassign [find_band] band frequency
    lassign [find_gain $band $frequency] kvco vctl levels frequencies

    # static offset of the circuit without mismatch, then whole cycles held there
    lassign [charge::search nominal] offset points
    lassign [ripple $offset] times values held c1 c2 start
    set period $charge::period

    # The monitor's first evaluation after the operating point is a start-up step,
    # so the harmonics come from the last cycle. A third cycle at tt gave 6.79 uV
    # at 250 MHz against 6.59 uV from the second.
    set last_start [expr {$start + ($cycles - 1) * $period}]
    set amplitudes {}
    set spurs {}
    for {set harmonic 1} {$harmonic <= $harmonics} {incr harmonic} {
        set amplitude [harmonic $times $values $last_start $period 1 $harmonic]
        lappend amplitudes $amplitude
        lappend spurs [dbc $kvco $amplitude $reference $harmonic]
    }
    set first [harmonic $times $values $start $period 1 1]

    # net charge on the filter over the last cycle
    set cycle_charge 0.0
    foreach capacitor [list $c2 $c1] waveform [list $values $held] {
        set change [expr {[sample $times $waveform [expr {$last_start + $period}]] - [sample $times $waveform $last_start]}]
        set cycle_charge [expr {$cycle_charge + $capacitor * $change}]
    }

    # every figure is formed before the first is printed
    set figures [list \
        [format "band_7g = %d" $band] \
        [format "vctl_7g_mv = %.2f" [expr {$vctl * 1e3}]] \
        [format "kvco_ghz_per_v = %.3f" [expr {$kvco * 1e-9}]] \
        [format "offset_nominal_ps = %.3f" [expr {$offset * 1e12}]] \
        [format "ripple_first_uv = %.3f" [expr {$first * 1e6}]] \
        [format "cycle_charge_fc = %.4f" [expr {$cycle_charge * 1e15}]]]
    set index 0
    foreach amplitude $amplitudes spur $spurs {
        incr index
        lappend figures [format "ripple_h%d_uv = %.3f" $index [expr {$amplitude * 1e6}]] \
            [format "spur_h%d_dbc = %.2f" $index $spur]
    }
    lappend figures [format "spur_dbc = %.2f" [tcl::mathfunc::max {*}$spurs]]
    puts [join $figures \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {spur::main} message]} {
        puts stderr "spur: $message"
        exit 1
    }
}
