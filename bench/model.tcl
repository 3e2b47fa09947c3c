#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model.tcl  --  loop bandwidth and phase margin from transistor blocks
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] model loopgain.tcl]

namespace eval bandwidth {
    variable drivers [file join [file dirname [file dirname [file normalize [info script]]]] \
        build netlist drivers.spice]
    variable ratios      {14 16 18 20 22 24 26 28}
    variable fref        250e6
    variable box         {0.8 1.2}
    variable gray        {0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8}

    # control window as shares of vdd
    variable window_low  0.25
    variable window_high 0.75

    # Oscillator segments. The bias node of the V-I converter settles with about
    # 0.17 ns, so a gain point waits 0.8 ns after a vctl step and 1 ns after a
    # larger jump, which brings a 100 mV step within 0.02 %. The band table
    # needs only 0.5 %, so it waits 0.3 ns and times a single period.
    variable start        2e-9
    variable table_wait   0.3e-9
    variable step_wait    0.8e-9
    variable jump_wait    1.0e-9
    variable jump         0.05
    variable slope_offset 40e-3
    variable delta        20e-3
    variable max_passes   3

    # 55 steps a cycle at 9.9 GHz (band 0 at ff) and within 0.7 % of 1 ps, while 2 ps moved a Kvco 1 %
    variable osc_step     1.8p

    # first guess of the band table: band 0 at vmid and the ratio of two bands
    variable fastest      6.5e9
    variable band_ratio   1.065

    # pump sweep (shares of vdd) and its step (V)
    variable sweep_low    0.22
    variable sweep_high   0.78
    variable sweep_step   2e-3

    # ngspice CPU seconds, empty where /usr/bin/time is missing
    variable cpu          0.0
}

# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------
# vdd, rfac and cfac from the header, checked against signoff's variables
proc bandwidth::corner {header {environment {}}} {
    set given [values::read $header]
    set result [dict create]
    foreach name {vdd rfac cfac} {
        if {![dict exists $given $name]} { error "the header sets no $name" }
        set value [values::number [dict get $given $name]]
        if {$value <= 0} { error "the header's $name is not positive: $value" }
        set variable SIGNOFF_[string toupper $name]
        if {[dict exists $environment $variable]} {
            set other [values::number [dict get $environment $variable]]
            if {abs($other - $value) > 1e-9 * $value} {
                error "the header's $name ($value) differs from $variable ($other)"
            }
        }
        dict set result $name $value
    }
    return $result
}

# resistor factors to characterise: the corner's own first, then the box's
proc bandwidth::rfac_values {own} {
    variable box
    set result [list $own]
    foreach value $box {
        if {abs($value - $own) > 1e-9} { lappend result $value }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
# smooth steps from the first level through the others at the given times
proc bandwidth::steps {levels times edge} {
    set text [format %.6g [lindex $levels 0]]
    set previous [lindex $levels 0]
    foreach level [lrange $levels 1 end] time [lrange $times 1 end] {
        set jump [expr {$level - $previous}]
        if {$jump != 0} {
            append text [format " + %.6g*0.5*(1 + tanh((time - %.6e)/%s))" $jump $time $edge]
        }
        set previous $level
    }
    return $text
}

proc bandwidth::wrap {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {[string length $line] + [string length $word] > 100} {
            lappend lines $line
            set line "+ "
        }
        append line "$word "
    }
    lappend lines [string trimright $line]
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Oscillator deck
# ------------------------------------------------------------------------------
# segments: list of {band vctl period_guess}; cycles are timed in each after
# its wait. Returns the deck and each segment's measuring window {from to}.
proc bandwidth::osc_deck {segments rfac own_rfac cycles {step_max 1p}} {
    variable start
    variable table_wait
    variable step_wait
    variable jump_wait
    variable jump

    set time $start
    set windows {}
    set bands {}
    set levels {}
    set times {}
    set previous_band -1
    set previous_vctl -1.0
    foreach segment $segments {
        lassign $segment band vctl period
        set step [expr {abs($vctl - $previous_vctl)}]
        if {$previous_band < 0 || $step > $jump} {
            set wait $jump_wait
        } elseif {$step > 0 || $cycles > 1} {
            set wait $step_wait
        } else {
            set wait $table_wait
        }
        set length [expr {$wait + 1.1 * ($cycles + 1) * $period}]
        lappend windows [list [expr {$time + $wait}] [expr {$time + $length}]]
        lappend bands $band
        lappend levels $vctl
        lappend times $time
        set time [expr {$time + $length}]
        set previous_band $band
        set previous_vctl $vctl
    }
    set stop $time

    set lines [list "lasova model bench, oscillator segments" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        "" \
        "* supplies" \
        "vvco  vdd  0 {vdd}" \
        "vload vddl 0 {vdd}" \
        "vbias vddb 0 {vdd}" \
        "" \
        "* control voltage and band code, one level a segment" \
        [wrap "bvctl vctl 0 v = [steps $levels $times 20p]"]]
    for {set bit 0} {$bit < 4} {incr bit} {
        set code {}
        foreach band $bands { lappend code [expr {($band >> $bit) & 1}] }
        lappend lines [wrap "bband$bit band$bit 0 v = {vdd}*([steps $code $times 9p])"]
    }
    lappend lines \
        "" \
        "* bias with the pump reference input, the vmid buffer and the monitor as loads" \
        "xbias vddb 0 ibias iref vmid vthl vthh bias" \
        {*}[lmap index {1 2 3 4 5 6 7 8 9 10 11 12} {
            format "Niref%-2d iref iref 0 0 nmos_lvt l=320n nfin=1" $index
        }] \
        "Nisink vddb iref 0 0 nmos_lvt l=320n nfin=96" \
        "Nitail vddb iref 0 0 nmos_lvt l=320n nfin=58" \
        "ciref iref 0 {1p*cfac}" \
        "cvmid vmid 0 25f" \
        "cvthl vthl 0 {0.2p*cfac}" \
        "cvthh vthh 0 {0.2p*cfac}" \
        "" \
        "* oscillator with the divider and output buffer" \
        "xvco vdd 0 vctl band3 band2 band1 band0 ibias out vco" \
        "xdiv vddl 0 out div_out div2" \
        "xbuf vddl 0 out vddl clk buf" \
        "cdiv div_out 0 1f" \
        "cclk clk 0 20f" \
        ".ic v(xvco.r0)=0 v(xvco.r1)={vdd}" \
        "" \
        ".control" \
        "option method=trap"
    if {abs($rfac - $own_rfac) > 1e-9} {
        lappend lines "alterparam rfac = $rfac" "reset" "option method=trap"
    }
    lappend lines [format "tran 1p %.6e 0 %s uic" $stop $step_max] "let vhalf = 0.5*v(vdd)\[0\]"
    set index 0
    foreach window $windows {
        lassign $window from
        lappend lines \
            [format "meas tran ta_%d when v(out)=vhalf td=%.6e rise=1" $index $from] \
            [format "meas tran tb_%d when v(out)=vhalf td=%.6e rise=%d" $index $from [expr {$cycles + 1}]]
        incr index
    }
    lappend lines \
        "let last = time\[length(time) - 1\]" \
        "echo \"osc_stop = \$&last\"" \
        ".endc" \
        ".end"
    return [list [join $lines \n]\n $windows $stop]
}

# frequency of every segment from the measured edges; a segment whose edges are
# missing or fall outside its window gives an error
proc bandwidth::frequencies {log windows stop cycles} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(t[ab]_[0-9]+|osc_stop)\s*=\s*(\S+)} $line -> name value]} {
            if {![values::finite $value]} { error "garbled measure $name = $value" }
            dict set found $name $value
        }
    }
    if {![dict exists $found osc_stop] || [dict get $found osc_stop] < $stop * (1 - 1e-6)} {
        error "the oscillator run ended before [format %.3f [expr {$stop * 1e9}]] ns"
    }
    set result {}
    set index 0
    foreach window $windows {
        lassign $window from to
        foreach name [list ta_$index tb_$index] {
            if {![dict exists $found $name]} { error "segment $index: measure $name is missing" }
        }
        set first [dict get $found ta_$index]
        set last [dict get $found tb_$index]
        if {$first < $from || $last <= $first || $last > $to} {
            error "segment $index: edges at $first and $last lie outside $from to $to"
        }
        lappend result [expr {$cycles / ($last - $first)}]
        incr index
    }
    return $result
}

# ------------------------------------------------------------------------------
# Band search and gain
# ------------------------------------------------------------------------------
# Lock point of each band from its frequency at vmid and the log slopes of
# f(vctl) below and above vmid. The band whose lock point lies nearest vmid
# is the one a band search centres on; ties go to the faster band.
proc bandwidth::pick {target vmid middle slope_low slope_high low high} {
    set best -1
    set distance Inf
    set band 0
    foreach frequency $middle {
        set offset [expr {log($target / $frequency)}]
        set slope [expr {$offset < 0 ? $slope_low : $slope_high}]
        set level [expr {$vmid + $offset / $slope}]
        if {$level >= $low && $level <= $high && abs($level - $vmid) < $distance} {
            set best $band
            set distance [expr {abs($level - $vmid)}]
            set estimate $level
        }
        incr band
    }
    if {$best < 0} {
        error [format "no band holds %.4f GHz inside the control window" [expr {$target * 1e-9}]]
    }
    return [list $best $estimate]
}

# control voltage that gives the target and the local gain, from two points
proc bandwidth::lock_point {target low_level low_frequency high_level high_frequency} {
    if {$high_level <= $low_level} { error "the gain points are not in order of vctl" }
    set gain [expr {($high_frequency - $low_frequency) / ($high_level - $low_level)}]
    if {$gain <= 0} {
        error [format "the oscillator gain is not positive: %.4g Hz/V" $gain]
    }
    return [list [expr {$low_level + ($target - $low_frequency) / $gain}] $gain]
}

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
proc bandwidth::simulate {name text} {
    variable cpu
    set folder [file join $::env(SIGNOFF_DIR) $name]
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder *] { file delete -force $old }
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $text
    close $handle

    set timer {}
    if {[file executable /usr/bin/time]} {
        set timer {/usr/bin/time -f "%U %S" -o cpu.txt}
    }
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$timer ngspice -b run.sp -o run.log << "" 2>@1} output]
    cd $here
    if {$timer eq ""} {
        set cpu ""
    } elseif {$cpu ne ""} {
        if {[catch {
            set handle [open [file join $folder cpu.txt]]
            set used [lindex [split [string trim [read $handle]] \n] end]
            close $handle
            set cpu [expr {$cpu + [lindex $used 0] + [lindex $used 1]}]
        }]} {
            set cpu ""
        }
    }
    if {[catch {
        set handle [open [file join $folder run.log]]
        set log [read $handle]
        close $handle
    }]} {
        error "$name: ngspice left no log ($output)"
    }
    if {$status} { error "$name: ngspice failed, see $folder/run.log" }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M|\merror:|timestep too small|aborted} $line]} {
            error "$name: [string trim $line], see $folder/run.log"
        }
    }
    return [list $log $folder]
}

# ------------------------------------------------------------------------------
# Oscillator characterisation
# ------------------------------------------------------------------------------
# One run of segments; a segment outside its window is run once more with
# every period guess stretched.
proc bandwidth::measure {name segments rfac own_rfac cycles} {
    variable osc_step
    foreach stretch {1 1.6} {
        set scaled [lmap segment $segments {
            lassign $segment band vctl period
            list $band $vctl [expr {$period * $stretch}]
        }]
        lassign [osc_deck $scaled $rfac $own_rfac $cycles $osc_step] deck windows stop
        lassign [simulate $name[expr {$stretch == 1 ? "" : "_again"}] $deck] log
        if {![catch {frequencies $log $windows $stop $cycles} result]} {
            return $result
        }
        if {![string match {*outside*} $result]} { error "$name: $result" }
    }
    error "$name: $result"
}

# log slopes of f(vctl) below and above vmid, and across it, in one band
proc bandwidth::slope {name band rfac own_rfac vdd period} {
    variable slope_offset
    set vmid [expr {0.5 * $vdd}]
    set segments [list \
        [list $band [expr {$vmid - $slope_offset}] [expr {$period * 1.3}]] \
        [list $band $vmid [expr {$period * 1.15}]] \
        [list $band [expr {$vmid + $slope_offset}] $period]]
    if {[catch {log_slopes $slope_offset {*}[measure $name $segments $rfac $own_rfac 2]} result]} {
        error "$name: $result"
    }
    return $result
}

# log slopes below, above and across the middle of three points offset apart
proc bandwidth::log_slopes {offset low middle high} {
    set result [list \
        [expr {log($middle / $low) / $offset}] \
        [expr {log($high / $middle) / $offset}] \
        [expr {log($high / $low) / (2.0 * $offset)}]]
    foreach value $result {
        if {$value <= 0} { error "the oscillator does not speed up with vctl" }
    }
    return $result
}

# band, lock point and gain of every ratio at the corner's own passives
proc bandwidth::oscillator {rfac vdd} {
    variable ratios
    variable fref
    variable gray
    variable delta
    variable max_passes
    variable window_low
    variable window_high
    variable fastest
    variable band_ratio
    set vmid [expr {0.5 * $vdd}]
    set low [expr {$window_low * $vdd}]
    set high [expr {$window_high * $vdd}]

    # every band at vmid, in Gray order
    set segments [lmap band $gray {
        list $band $vmid [expr {pow($band_ratio, $band) / $fastest}]
    }]
    set middle [lrepeat 16 0.0]
    foreach band $gray frequency [measure table $segments $rfac $rfac 1] {
        lset middle $band $frequency
    }

    # slopes in the band that the middle ratio picks with equal slopes
    set target [expr {[lindex $ratios [expr {[llength $ratios] / 2}]] * $fref}]
    set slope_band [lindex [pick $target $vmid $middle 1.0 1.0 $low $high] 0]
    set slopes [slope slope $slope_band $rfac $rfac $vdd [expr {1.0 / [lindex $middle $slope_band]}]]
    lassign $slopes slope_low slope_high

    # band and first estimate of the lock point for each ratio
    set points [dict create]
    foreach ratio $ratios {
        set target [expr {$ratio * $fref}]
        lassign [pick $target $vmid $middle $slope_low $slope_high $low $high] band estimate
        dict set points $ratio [dict create band $band estimate $estimate]
    }

    # Two points delta either side of the estimate give the gain and the lock
    # point; a lock point outside the pair moves the pair there and runs again.
    # Ratios run in order of their estimate, which keeps the vctl steps small.
    set open $ratios
    for {set pass 1} {[llength $open] > 0} {incr pass} {
        if {$pass > $max_passes} {
            error "the lock points of N = $open did not settle in $max_passes passes"
        }
        set open [lsort -command [list apply {{points first second} {
            expr {[dict get $points $first estimate] < [dict get $points $second estimate] ? -1 : 1}
        }} $points] $open]
        set segments {}
        foreach ratio $open {
            set band [dict get $points $ratio band]
            set estimate [dict get $points $ratio estimate]
            set period [expr {1.0 / ($ratio * $fref)}]
            lappend segments [list $band [expr {$estimate - $delta}] [expr {$period * 1.1}]]
            lappend segments [list $band [expr {$estimate + $delta}] [expr {$period * 1.05}]]
        }
        set measured [measure gain$pass $segments $rfac $rfac 2]

        set again {}
        foreach ratio $open {low_frequency high_frequency} $measured {
            set estimate [dict get $points $ratio estimate]
            lassign [lock_point [expr {$ratio * $fref}] [expr {$estimate - $delta}] $low_frequency \
                [expr {$estimate + $delta}] $high_frequency] level gain
            if {$level < $low || $level > $high} {
                error [format "N = %d locks at %.4f V, outside the control window" $ratio $level]
            }
            dict set points $ratio vctl $level
            dict set points $ratio kvco $gain
            if {abs($level - $estimate) > $delta} {
                dict set points $ratio estimate $level
                lappend again $ratio
            }
        }
        set open $again
    }
    return [list $points [lindex $slopes 2] $slope_band [lindex $middle $slope_band]]
}

# ------------------------------------------------------------------------------
# Pump currents
# ------------------------------------------------------------------------------
proc bandwidth::pump_deck {rfac_list own_rfac vdd} {
    variable drivers
    variable sweep_low
    variable sweep_high
    variable sweep_step
    # The sweep takes whole steps up to the first at or above the window's top;
    # its stop lies half a step beyond, so rounding cannot drop that point.
    set low [expr {$sweep_low * $vdd}]
    set count [expr {int(ceil(($sweep_high * $vdd - $low) / $sweep_step - 1e-6))}]
    set stop [format %.6f [expr {$low + ($count + 0.5) * $sweep_step}]]
    set low [format %.6f $low]

    set lines [list "lasova model bench, pump currents over vctl" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        "" \
        "* input drivers" \
        ".include $drivers" \
        "" \
        "vsupcp   vddcp   0 {vdd}" \
        "vsupbias vddbias 0 {vdd}" \
        "vsupdrv  vdddrv  0 {vdd}" \
        "vupa  upa  0 dc 0" \
        "vupba upba 0 dc {vdd}" \
        "vdna  dna  0 dc 0" \
        "vdnba dnba 0 dc {vdd}" \
        "venab ena  0 dc {vdd}" \
        "vseta seta 0 dc 0" \
        "xdup  upa  up    vdddrv 0 drive" \
        "xdupb upba upb   vdddrv 0 drive" \
        "xddn  dna  dn    vdddrv 0 drive" \
        "xddnb dnba dnb   vdddrv 0 drive" \
        "xden  ena  cp_en vdddrv 0 drive" \
        "xdset seta vset  vdddrv 0 drive" \
        "" \
        "* pump, filter and bias; the oscillator input and comparator gates load the bias" \
        "xbias vddbias 0 ibias iref vmid vthl vthh bias" \
        "xcp   vddcp 0 up upb dn dnb cp_en vset vmid iref vctl vc1 cp" \
        "xlpf  vctl vc1 0 lpf" \
        "nload ibias ibias 0 0 nmos_lvt l=40n nfin=4" \
        "nthl  vdddrv vthl 0 0 nmos_lvt l=20n nfin=2" \
        "nthh  vdddrv vthh 0 0 nmos_lvt l=20n nfin=2" \
        "vforce vctl 0 dc {0.5*vdd}" \
        "" \
        ".control"]
    set top [format %.6g $vdd]
    foreach rfac $rfac_list {
        set tag [string map {. p} [format %.2f $rfac]]
        if {abs($rfac - $own_rfac) > 1e-9} {
            lappend lines "alterparam rfac = $rfac" "reset"
        }
        foreach state {up dn idle} {
            set up [expr {$state eq "up"}]
            set dn [expr {$state eq "dn"}]
            lappend lines \
                "alter vupa dc = [expr {$up ? $top : 0}]" \
                "alter vupba dc = [expr {$up ? 0 : $top}]" \
                "alter vdna dc = [expr {$dn ? $top : 0}]" \
                "alter vdnba dc = [expr {$dn ? 0 : $top}]" \
                "destroy all" \
                "dc vforce $low $stop $sweep_step" \
                "wrdata pump_${state}_r$tag.txt i(vforce)"
        }
    }
    lappend lines "echo \"pump_done = 1\"" ".endc" ".end"
    return [join $lines \n]\n
}

# a two-column table of vctl and current from wrdata
proc bandwidth::read_sweep {path} {
    if {![file exists $path]} { error "no sweep file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set levels {}
    set currents {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != 2} { error "$path: unreadable line: $line" }
        lassign $fields level current
        if {![values::finite $level] || ![values::finite $current]} {
            error "$path: unreadable line: $line"
        }
        if {[llength $levels] > 0 && $level <= [lindex $levels end]} {
            error "$path: vctl does not rise at $level"
        }
        lappend levels $level
        lappend currents $current
    }
    if {[llength $levels] < 2} { error "$path: fewer than two points" }
    return [list $levels $currents]
}

# a sweep that stopped early leaves part of the window without currents
proc bandwidth::covers {sweep low high step} {
    set levels [lindex $sweep 0]
    if {[lindex $levels 0] > $low + 0.5 * $step || [lindex $levels end] < $high - 0.5 * $step} {
        error [format "the sweep spans %.4f to %.4f V, not %.4f to %.4f V" \
            [lindex $levels 0] [lindex $levels end] $low $high]
    }
    return $sweep
}

# linear interpolation inside a sweep
proc bandwidth::interpolate {sweep level} {
    lassign $sweep levels values
    if {$level < [lindex $levels 0] || $level > [lindex $levels end]} {
        error [format "vctl %.4f V lies outside the sweep" $level]
    }
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set right [lindex $levels $index]
        if {$level <= $right} {
            set left [lindex $levels $index-1]
            set share [expr {($level - $left) / ($right - $left)}]
            set first [lindex $values $index-1]
            return [expr {$first + $share * ([lindex $values $index] - $first)}]
        }
    }
}

# up and down currents (both positive) at a control voltage, idle current removed
proc bandwidth::pump_currents {up dn idle level} {
    set rest [interpolate $idle $level]
    set source [expr {[interpolate $up $level] - $rest}]
    set sink [expr {$rest - [interpolate $dn $level]}]
    if {$source <= 0 || $sink <= 0} {
        error [format "the pump gives no current at %.4f V (up %.3g A, down %.3g A)" $level $source $sink]
    }
    return [list $source $sink]
}

# ------------------------------------------------------------------------------
# Loop gain over the box
# ------------------------------------------------------------------------------
# One entry for each ratio, box point and pump side; filter holds r1, c1 and c2
# before the corner's factors
proc bandwidth::evaluate {points currents own filter} {
    variable box
    variable fref
    set corners {}
    foreach rfac $box { foreach cfac $box { lappend corners [list $rfac $cfac] } }
    lappend corners [list [dict get $own rfac] [dict get $own cfac]]

    set results {}
    foreach pair $corners {
        lassign $pair rfac cfac
        set key [format %.2f $rfac]
        if {![dict exists $points $key]} { error "no oscillator points at rfac $rfac" }
        dict for {ratio point} [dict get $points $key] {
            foreach side {up dn} current [dict get $currents $key $ratio] {
                set loop [dict create \
                    icp    $current \
                    kvco   [dict get $point kvco] \
                    ratio  $ratio \
                    r1     [expr {[dict get $filter r1] * $rfac}] \
                    c1     [expr {[dict get $filter c1] * $cfac}] \
                    c2     [expr {[dict get $filter c2] * $cfac}] \
                    period [expr {1.0 / $fref}]]
                lappend results [dict create ratio $ratio rfac $rfac cfac $cfac side $side \
                    bw [loopgain::bandwidth $loop] pm [loopgain::margin $loop]]
            }
        }
    }
    return $results
}

# the same lock points with Kvco at a set gain for 7 GHz, in proportion to the
# output frequency as the measured bands are
proc bandwidth::forced {points gain} {
    variable fref
    set result [dict create]
    dict for {key found} $points {
        dict for {ratio point} $found {
            dict set point kvco [expr {$gain * $ratio * $fref / 7e9}]
            dict set result $key $ratio $point
        }
    }
    return $result
}

# least and most bandwidth and least margin, each with its entry
proc bandwidth::extremes {results} {
    if {[llength $results] == 0} { error "no loop-gain results" }
    set low [lindex $results 0]
    set high $low
    set margin $low
    foreach entry [lrange $results 1 end] {
        if {[dict get $entry bw] < [dict get $low bw]} { set low $entry }
        if {[dict get $entry bw] > [dict get $high bw]} { set high $entry }
        if {[dict get $entry pm] < [dict get $margin pm]} { set margin $entry }
    }
    return [list $low $high $margin]
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
proc bandwidth::main {} {
    variable ratios
    variable cpu
    variable sweep_low
    variable sweep_high
    variable sweep_step
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} { error "$name is not set: run this bench through signoff" }
    }
    if {![file readable $::env(SIGNOFF_NETLIST)]} { error "no netlist at $::env(SIGNOFF_NETLIST)" }
    set handle [open $::env(SIGNOFF_NETLIST)]
    set filter [values::filter [read $handle]]
    close $handle
    set own [corner $::env(SIGNOFF_HEADER) [array get ::env SIGNOFF_*]]
    set vdd [dict get $own vdd]
    set own_rfac [dict get $own rfac]
    set rfac_list [rfac_values $own_rfac]

    # pump currents over the control window at every resistor factor
    lassign [simulate pump [pump_deck $rfac_list $own_rfac $vdd]] log folder
    if {![regexp -line {^pump_done = 1} $log]} { error "the pump run did not finish" }

    # oscillator at the corner's own passives
    lassign [oscillator $own_rfac $vdd] found slope slope_band frequency

    # The band search re-centres vctl at every resistor factor, so the lock
    # points stay and the gain there follows the log slope of f(vctl) at vmid.
    set points [dict create]
    set currents [dict create]
    set scales [dict create]
    foreach rfac $rfac_list {
        set key [format %.2f $rfac]
        set tag [string map {. p} $key]
        set scale 1.0
        if {abs($rfac - $own_rfac) > 1e-9} {
            set other [lindex [slope slope_r$tag $slope_band $rfac $own_rfac $vdd [expr {1.3 / $frequency}]] 2]
            set scale [expr {$other / $slope}]
        }
        dict set scales $key $scale
        set sweeps [lmap state {up dn idle} {
            covers [read_sweep [file join $folder pump_${state}_r$tag.txt]] \
                [expr {$sweep_low * $vdd}] [expr {$sweep_high * $vdd}] $sweep_step
        }]
        dict for {ratio point} $found {
            dict set point kvco [expr {[dict get $point kvco] * $scale}]
            dict set points $key $ratio $point
            dict set currents $key $ratio [pump_currents {*}$sweeps [dict get $point vctl]]
        }
    }

    lassign [extremes [evaluate $points $currents $own $filter]] low high margin

    # Kvco forced to both ends of the plan's 3.5 to 5 GHz/V at 7 GHz
    set budget {}
    foreach gain {3.5e9 5e9} {
        lappend budget {*}[evaluate [forced $points $gain] $currents $own $filter]
    }
    lassign [extremes $budget] budget_low budget_high budget_margin

    # every figure is formed before the first is printed
    set key [format %.2f $own_rfac]
    set figures {}
    foreach ratio $ratios {
        set point [dict get $points $key $ratio]
        lassign [dict get $currents $key $ratio] source sink
        lappend figures \
            [format "band_n%d = %d" $ratio [dict get $point band]] \
            [format "vctl_n%d_v = %.4f" $ratio [dict get $point vctl]] \
            [format "kvco_n%d_ghz_per_v = %.4f" $ratio [expr {[dict get $point kvco] * 1e-9}]] \
            [format "icp_up_n%d_ua = %.3f" $ratio [expr {$source * 1e6}]] \
            [format "icp_dn_n%d_ua = %.3f" $ratio [expr {$sink * 1e6}]]
    }
    foreach {name entry} [list bw_min $low bw_max $high pm_min $margin] {
        lappend figures \
            [format "%s_ratio = %d" $name [dict get $entry ratio]] \
            [format "%s_rfac = %.2f" $name [dict get $entry rfac]] \
            [format "%s_cfac = %.2f" $name [dict get $entry cfac]]
    }
    foreach rfac $rfac_list {
        set key [format %.2f $rfac]
        lappend figures [format "kvco_scale_r%s = %.4f" [string map {. p} $key] [dict get $scales $key]]
    }
    lappend figures \
        [format "bw_min_mhz = %.3f" [expr {[dict get $low bw] * 1e-6}]] \
        [format "bw_max_mhz = %.3f" [expr {[dict get $high bw] * 1e-6}]] \
        [format "pm_min_deg = %.2f" [dict get $margin pm]] \
        [format "bw_budget_min_mhz = %.3f" [expr {[dict get $budget_low bw] * 1e-6}]] \
        [format "bw_budget_max_mhz = %.3f" [expr {[dict get $budget_high bw] * 1e-6}]] \
        [format "pm_budget_min_deg = %.2f" [dict get $budget_margin pm]]
    if {$cpu ne ""} {
        lappend figures [format "ngspice_cpu_s = %.1f" $cpu]
    }
    puts [join $figures \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {bandwidth::main} message]} {
        puts stderr "bandwidth: $message"
        exit 1
    }
}
