#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic.tcl  --  controller around the behavioural model at ss
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts values.tcl]
source [file join [file dirname $here] model closed_loop.tcl]
source [file join [file dirname $here] scripts relock_fit.tcl]

namespace eval logicbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period      4e-9
    variable first_ratio 7
    variable max_step    200e-12

    # times from reset: calibration of eight ratios ends near 10.6 us
    variable first_step  14e-6
    variable step_dwell  0.8e-6

    variable netlist {}

    variable checks {}
    variable events {}
    variable scale {}
    variable reads {}
}

# ------------------------------------------------------------------------------
# Checks and stimulus
# ------------------------------------------------------------------------------
proc logicbench::check {case name pass {detail ""}} {
    variable checks
    lappend checks [list $case $name [expr {$pass ? 1 : 0}] $detail]
}

proc logicbench::pin {time name value} {
    variable events
    lappend events [list $time $name $value]
}

# half a cycle after the reference edge at or after a time; ref rises at 1 ns
proc logicbench::slot {time} {
    variable period
    set cycles [expr {ceil(($time - 1e-9 - $period / 2) / $period - 1e-6)}]
    return [expr {1e-9 + $period / 2 + $cycles * $period}]
}

proc logicbench::request {time ratio} {
    variable period
    pin $time ratio $ratio
    pin $time req 1
    pin [expr {$time + $period}] req 0
}

proc logicbench::write {time address data} {
    variable period
    pin $time we 1
    pin $time addr $address
    pin $time wdata $data
    pin [expr {$time + $period}] we 0
}

# a bus read: addr set half a cycle after an edge, rdata taken a quarter cycle later
proc logicbench::read {time address key} {
    variable period
    variable reads
    pin $time addr $address
    dict set reads $key [expr {$time + $period / 4}]
}

proc logicbench::codes_read {time prefix} {
    variable period
    for {set ratio 0} {$ratio < 8} {incr ratio} {
        read [expr {$time + $ratio * $period}] $ratio $prefix$ratio
    }
    return [expr {$time + 8 * $period}]
}

# ------------------------------------------------------------------------------
# Results of a run
# ------------------------------------------------------------------------------
proc logicbench::results {folder} {
    set controls [closedloop::events [file join $folder controls.txt] $closedloop::recorded]
    set samples [closedloop::analog [file join $folder analog.txt]]
    return [list $controls $samples]
}

proc logicbench::value {controls names time} {
    return [closedloop::bus $controls $names $time]
}

proc logicbench::level {controls name time} {
    return [closedloop::level [dict get $controls $name] $time]
}

# times at which a node rises (edge 1) or falls (edge 0) inside a window
proc logicbench::edges {controls name edge from to} {
    set times {}
    foreach change [lrange [dict get $controls $name] 1 end] {
        lassign $change time level
        if {$level eq $edge && $time > $from && $time <= $to} { lappend times $time }
    }
    return $times
}

proc logicbench::band {controls time} {
    return [value $controls {band3 band2 band1 band0} $time]
}

proc logicbench::ratio_p {controls time} {
    return [value $controls {p2 p1 p0} $time]
}

proc logicbench::register {controls key} {
    variable reads
    set value [value $controls {rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0} [dict get $reads $key]]
    if {$value eq "x"} { error "register read $key gave an unknown value" }
    return $value
}

# every band change between two times, as {time band}
proc logicbench::band_changes {controls from to} {
    set times {}
    foreach name {band3 band2 band1 band0} {
        foreach change [lrange [dict get $controls $name] 1 end] {
            set time [lindex $change 0]
            if {$time > $from && $time <= $to} { lappend times $time }
        }
    }
    set result {}
    foreach time [lsort -real -unique $times] {
        lappend result [list $time [band $controls [expr {$time + 1e-12}]]]
    }
    return $result
}

# longest time vset stays high inside a window, a search holding it for 4 x 72 cycles
proc logicbench::longest_preset {controls from to} {
    set longest 0.0
    set rise {}
    if {[level $controls vset $from] eq "1"} { set rise $from }
    foreach change [dict get $controls vset] {
        lassign $change time state
        if {$time <= $from || $time > $to} { continue }
        if {$state eq "1"} {
            set rise $time
        } elseif {$rise ne ""} {
            set longest [expr {max($longest, $time - $rise)}]
            set rise {}
        }
    }
    if {$rise ne ""} { set longest [expr {max($longest, $to - $rise)}] }
    return $longest
}

proc logicbench::inside_middle {samples time vdd} {
    set vctl [closedloop::sample $samples 1 $time]
    return [list [expr {$vctl > 0.375 * $vdd && $vctl < 0.625 * $vdd}] $vctl]
}

# clk_en and lock a quarter cycle after every reference edge in a window, as
# edges, the lock falls seen and the times at which clk_en was high, or
# unknown, without lock
proc logicbench::gating {controls from to} {
    variable period
    foreach name {lock clk_en} {
        if {![dict exists $controls $name]} { error "no $name in the run's controls" }
    }
    set lock [dict get $controls lock]
    set enable [dict get $controls clk_en]
    set locked x
    set enabled x
    set i 0
    set j 0
    set edges 0
    set falls 0
    set faults {}
    set first [expr {int(ceil(($from - 1e-9) / $period - 1e-9))}]
    set last [expr {int(floor(($to - 1e-9) / $period + 1e-9))}]
    for {set k $first} {$k <= $last} {incr k} {
        set time [expr {1e-9 + ($k + 0.25) * $period}]
        set before $locked
        while {$i < [llength $lock] && [lindex $lock $i 0] <= $time} {
            set locked [lindex $lock $i 1]
            incr i
        }
        while {$j < [llength $enable] && [lindex $enable $j 0] <= $time} {
            set enabled [lindex $enable $j 1]
            incr j
        }
        incr edges
        if {$before eq "1" && $locked eq "0"} { incr falls }
        if {$enabled ne "0" && !($enabled eq "1" && $locked eq "1")} { lappend faults [expr {1e-9 + $k * $period}] }
    }
    return [dict create edges $edges falls $falls faults $faults]
}

# Cycles from the synchronised release of the reset (the second reference edge
# that samples rst_n high) to the fall of bias_fast, and from that fall to the
# first band the search presents. bias_fast must be high until its one fall.
proc logicbench::bias_timing {controls release} {
    variable period
    foreach name {bias_fast band3 band2 band1 band0} {
        if {![dict exists $controls $name]} { error "no $name in the run's controls" }
    }
    set released [expr {1e-9 + (ceil(($release - 1e-9) / $period) + 1) * $period}]
    if {[level $controls bias_fast [expr {$release / 2}]] ne "1"} { error "bias_fast is not high in reset" }
    set changes {}
    foreach change [dict get $controls bias_fast] {
        if {[lindex $change 0] > $release / 2} { lappend changes $change }
    }
    if {[llength $changes] != 1 || [lindex $changes 0 1] ne "0"} {
        error "bias_fast changes [llength $changes] times after reset: [join $changes {, }]"
    }
    set fall [lindex $changes 0 0]
    set first [lindex [band_changes $controls $released inf] 0 0]
    if {$first eq ""} { error "no band after the bias wait" }
    set cycles {}
    foreach {start end} [list $released $fall $fall $first] {
        set count [expr {($end - $start) / $period}]
        if {abs($count - round($count)) > 0.05} { error [format "%.3f cycles is not a whole count" $count] }
        lappend cycles [expr {round($count)}]
    }
    return $cycles
}

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# The fit bench of bench/blocks.toml at ss, run into folder/fit. signoff's
# variables of this run are cleared so that the nested run sets its own.
proc logicbench::fit {folder} {
    variable root
    if {[auto_execok signoff] eq ""} { error "signoff is not installed" }
    set out [file join $folder fit]
    file delete -force $out
    file mkdir $folder
    set log $out.log
    set cleared {}
    foreach name [array names ::env SIGNOFF_*] { lappend cleared -u $name }
    set here [pwd]
    cd $root
    set status [catch {
        exec env {*}$cleared signoff sim bench/blocks.toml fit --corner ss --out $out >& $log
    } message]
    cd $here
    if {$status} {
        set tail [lrange [split [string trim [fit::read_text $log]] \n] end-5 end]
        error "the fit at ss failed ($log):\n[join $tail \n]"
    }
    set path [file join $out spec fit ss fit.txt]
    return [list $path [relockfit::read_fit $path]]
}

# R1, C1 and C2 of a netlist must be those the fit read from its own
proc logicbench::filter_check {fit netlist} {
    set filter [values::filter [fit::read_text $netlist]]
    foreach name {r1 c1 c2} {
        set fitted [dict get $fit $name]
        set wanted [dict get $filter $name]
        if {abs($fitted - $wanted) > 1e-9 * abs($wanted)} {
            error [format "the fit's %s (%.4g) differs from %.4g in %s" $name $fitted $wanted $netlist]
        }
    }
}

proc logicbench::model {fit} {
    variable max_step
    dict set fit max_step $max_step
    return $fit
}

# frequency of a band at a control voltage, and the scale that puts it at a target
proc logicbench::frequency {model band vctl} {
    lassign [lindex [dict get $model table] $band] fmid gain
    return [expr {$fmid + $gain * ($vctl - [dict get $model vmid])}]
}

# Bands that a search of a ratio can keep: the slowest band at least as fast as
# the target, the next slower band when it lies within one count (1/64) of the
# target, and the next faster band when the first lies within one count above
# it, since the count of 64 may then go either way
proc logicbench::search_candidates {table ratio} {
    set target [expr {(14 + 2 * $ratio) * 250e6}]
    set code [closedloop::search_result $table $ratio]
    set candidates [list $code]
    if {$code < 15 && [lindex $table [expr {$code + 1}] 0] >= $target * (1.0 - 1.0 / 64)} {
        lappend candidates [expr {$code + 1}]
    }
    if {$code > 0 && [lindex $table $code 0] < $target * (1.0 + 1.0 / 64)} {
        set candidates [linsert $candidates 0 [expr {$code - 1}]]
    }
    return $candidates
}

# Searched ratio, other than those skipped, whose lock point lies lowest with the
# oscillator scaled; it must lie below the middle half. Of the bands the search
# may keep, the slowest has the highest lock point and is taken.
proc logicbench::lowest_after_move {model skip scale} {
    set table [dict get $model table]
    set vmid [dict get $model vmid]
    set best ""
    for {set ratio 0} {$ratio < 8} {incr ratio} {
        if {$ratio in $skip} { continue }
        set slowest [lindex [search_candidates $table $ratio] end]
        set level [closedloop::lock_voltage $table $vmid $slowest $ratio 250e6 $scale]
        if {$best eq "" || $level < [lindex $best 1]} { set best [list $ratio $level] }
    }
    if {$best eq "" || [lindex $best 1] >= 0.375 * [dict get $model vdd] - 0.005} {
        error "no searched ratio leaves the middle half with the oscillator scaled by $scale"
    }
    return [lindex $best 0]
}

# Scale that puts the lock point of every band a search of the ratio may keep
# below the middle half: the slowest in the middle of the lower outer quarter,
# the fastest no lower than 0.15 vdd, where the pump still has its current
proc logicbench::low_scale {model ratio} {
    set table [dict get $model table]
    set vdd [dict get $model vdd]
    set candidates [search_candidates $table $ratio]
    set target [expr {(14 + 2 * $ratio) * 250e6}]
    set scale [expr {$target / [frequency $model [lindex $candidates end] [expr {0.3125 * $vdd}]]}]
    set lowest [closedloop::lock_voltage $table [dict get $model vmid] [lindex $candidates 0] $ratio 250e6 $scale]
    if {$lowest < 0.15 * $vdd} {
        error [format "band %d of N = %d would lock at %.1f mV, below 0.15 vdd" [lindex $candidates 0] \
            [expr {14 + 2 * $ratio}] [expr {$lowest * 1e3}]]
    }
    return $scale
}

# ------------------------------------------------------------------------------
# Main run: calibration, level changes, centring, frequency moves, a decision
# point, an entry written invalid under drift, a loss of lock, and a slow
# oscillator at N = 28 that ends in cal_fail
# ------------------------------------------------------------------------------
proc logicbench::plan_main {model} {
    variable first_step
    variable step_dwell
    variable period
    variable events {}
    variable scale {}
    variable reads {}
    set marks [dict create]
    set table [dict get $model table]

    pin 20e-9 rst_n 1
    pin 0 ratio 7
    pin 0 fast_mode 1
    dict set marks release 20e-9

    # Calibration. In the bias wait ratio 5 is requested, entry 7 is written with
    # code 6 and the bus moves to 0 with no request. The bus moves to 7 during
    # the searches. The loop must close at N = 24, and the write must move no
    # code that the searches find.
    set first_ratio 5
    dict set marks first_ratio $first_ratio
    request [slot 0.3e-6] $first_ratio
    pin [slot 0.5e-6] ratio 0
    write [slot 0.7e-6] 7 0x86
    pin [slot 5e-6] ratio 7
    dict set marks calibrated [slot 12.5e-6]
    set time [codes_read [dict get $marks calibrated] calibration]

    # status registers, and the mode bit written to fallback and back
    foreach address {8 9 10} {
        read $time $address status$address
        set time [expr {$time + $period}]
    }
    write $time 8 0
    dict set marks fallback [expr {$time + 2 * $period}]
    read [expr {$time + 2 * $period}] 8 mode_fallback
    write [expr {$time + 3 * $period}] 8 1
    dict set marks fast [expr {$time + 5 * $period}]

    # every level change
    set tour [closedloop::ratio_tour $first_ratio]
    set time [slot $first_step]
    set steps {}
    foreach from [lrange $tour 0 end-1] to [lrange $tour 1 end] {
        request $time $to
        lappend steps [list $time $from $to]
        set time [slot [expr {$time + $step_dwell}]]
    }
    dict set marks steps $steps

    # Two writes to the present code: one band slower while the loop is locked,
    # and back three cycles later while it waits for lock. Each is a band change
    # of a running loop, without the preset.
    set present [lindex $tour end]
    set code [closedloop::search_result $table $present]
    set slower [expr {$code < 15 ? $code + 1 : $code - 1}]
    write $time $present [expr {0x80 | $slower}]
    write [expr {$time + 3 * $period}] $present [expr {0x80 | $code}]
    dict set marks rewrite [list $time [expr {$time + 1.5e-6}] $present $code]
    set time [slot [expr {$time + 1.5e-6}]]

    # centring of two ratios whose codes round in opposite directions
    lassign [closedloop::outer_codes $model [lindex $tour end]] low high
    dict set marks outer [list $low $high]
    write $time [lindex $low 0] [expr {0x80 | [lindex $low 1]}]
    write [expr {$time + 2 * $period}] [lindex $high 0] [expr {0x80 | [lindex $high 1]}]
    set time [slot [expr {$time + 4 * $period}]]
    set visits {}
    foreach {entry dwell} [list $low 2.2e-6 $high 2.2e-6 $low 1.5e-6 $high 1.5e-6] {
        request $time [lindex $entry 0]
        lappend visits [list $time [expr {$time + $dwell - $period}] [lindex $entry 0]]
        set time [slot [expr {$time + $dwell}]]
    }
    dict set marks visits $visits
    dict set marks centred $time
    set time [codes_read $time centred]

    # Frequency moved by -5 % at the ratio just centred high, and by +5 % at the
    # searched ratio whose lock point the move takes lowest, so that each move
    # leaves the middle half. The scale returns to 1 after each.
    set time [slot [expr {$time + $period}]]
    set moves {}
    set faster [lowest_after_move $model [list [lindex $low 0] [lindex $high 0]] 1.05]
    foreach {ratio value} [list [lindex $high 0] 0.95 $faster 1.05] {
        if {$ratio != [lindex $high 0]} {
            request $time $ratio
            set time [slot [expr {$time + 1e-6}]]
        }
        lappend scale [list $time $value]
        lappend moves [list $time [expr {$time + 4e-6}] $value $ratio]
        set time [slot [expr {$time + 4e-6}]]
        lappend scale [list $time 1.0]
        set time [slot [expr {$time + 2e-6}]]
    }
    dict set marks moves $moves

    # A code five bands too slow written for N = 18: the wait for lock times
    # out and the ratio is searched again. The code it replaces was written,
    # not searched, so no other code moves.
    set ratio 2
    set wrong [expr {min(15, [closedloop::search_result $table $ratio] + 5)}]
    set time [codes_read $time before_timeout]
    write $time $ratio [expr {0x80 | $wrong}]
    set time [slot [expr {$time + 2 * $period}]]
    request $time $ratio
    dict set marks timeout [list $time [expr {$time + 7.5e-6}] $ratio $wrong]
    set time [slot [expr {$time + 7.5e-6}]]
    set time [codes_read $time after_timeout]
    read $time 11 searched
    set time [slot [expr {$time + 2 * $period}]]

    # A target at a band's decision point less one count: N = 22 in the band that
    # the search picks, with its frequency at vmid half a count below the target.
    set ratio 4
    set code [closedloop::search_result $table $ratio]
    set value [expr {(14 + 2 * $ratio) * 250e6 * (1.0 - 0.5 / 64) / [lindex $table $code 0]}]
    write $time $ratio 0
    lappend scale [list [expr {$time + $period}] $value]
    set time [slot [expr {$time + 2 * $period}]]
    request $time $ratio
    dict set marks decision [list $time [expr {$time + 5e-6}] $value $code]
    set time [slot [expr {$time + 5e-6}]]

    # Best band lost after the search: once the search of N = 24 has counted its
    # last step, the oscillator is slowed until the chosen band is 2 % slow with
    # vctl at vdd. The wait for lock times out with vctl high, and the next faster
    # band locks; the monitor then centres the code. The search ends 1.198 us
    # after the request and the loop is released at 1.234 us.
    set ratio 5
    set searched_at [lindex $scale end 1]
    set code [closedloop::search_result $table $ratio 250e6 $searched_at]
    set slowed [expr {0.98 * (14 + 2 * $ratio) * 250e6 / [frequency $model $code [dict get $model vdd]]}]
    write $time $ratio 0
    set time [slot [expr {$time + 2 * $period}]]
    request $time $ratio
    lappend scale [list [expr {$time + 1.214e-6}] $slowed]
    dict set marks neighbour [list $time [expr {$time + 8e-6}] $code]
    set time [slot [expr {$time + 8e-6}]]

    # Entry 3 written invalid, with a code eight bands away, while the loop runs
    # at N = 20 on its searched code. The oscillator is then ramped until the
    # lock point lies in the middle of the lower outer quarter, and held there
    # for more than 16 windows. No centring step may follow, because the entry
    # holds no code to move.
    set ratio 3
    request $time $ratio
    lappend scale [list $time 1.0]
    set time [codes_read [slot [expr {$time + 1.5e-6}]] before_invalid]
    set written [expr {([closedloop::search_result $table $ratio] + 8) % 16}]
    write $time $ratio $written
    set time [slot [expr {$time + 2 * $period}]]
    lappend scale [list $time [low_scale $model $ratio] 1e-6]
    dict set marks invalid_entry [list $time [expr {$time + 3e-6}] $ratio $written]
    set time [slot [expr {$time + 3e-6}]]
    read $time $ratio invalid_entry
    set time [slot [expr {$time + $period}]]

    # Loss of lock at N = 22. Entry 4 is first written with the band that the
    # model's search picks, so that the search after the loss replaces a written
    # code and moves no other. Once locked, the oscillator steps until that band
    # runs 3 % fast with vctl at ground, so the loop slips and the lock detector
    # reports the loss.
    set ratio 4
    set code [closedloop::search_result $table $ratio]
    write $time $ratio [expr {0x80 | $code}]
    set time [slot [expr {$time + 2 * $period}]]
    request $time $ratio
    lappend scale [list $time 1.0]
    set time [slot [expr {$time + 1.5e-6}]]
    set fast [expr {1.03 * (14 + 2 * $ratio) * 250e6 / [frequency $model $code 0.0]}]
    lappend scale [list $time $fast]
    dict set marks loss [list $time [expr {$time + 3e-6}] $ratio]
    set time [codes_read [slot [expr {$time + 3e-6}]] after_loss]

    # N = 28 with the oscillator slowed over 2 us until the fastest band is 1 %
    # slow with vctl at vdd. The loop follows until the pump runs out of range,
    # then slips about one cycle in 100, which only the signed sum reports.
    request $time 7
    lappend scale [list $time 1.0]
    set time [slot [expr {$time + 1.5e-6}]]
    set value [expr {0.99 * 28 * 250e6 / [frequency $model 0 [dict get $model vdd]]}]
    lappend scale [list $time $value 2e-6]
    dict set marks slow [list $time [expr {$time + 12e-6}] $value]
    set time [slot [expr {$time + 12e-6}]]

    dict set marks stop $time
    return $marks
}

proc logicbench::judge_main {model marks controls samples} {
    variable period
    variable step_dwell
    set table [dict get $model table]
    set vdd [dict get $model vdd]
    set first_ratio [dict get $marks first_ratio]

    # calibration
    set calibrated [dict get $marks calibrated]
    set first_lock [lindex [closedloop::rising [dict get $controls lock]] 0]
    set early [edges $controls clk_en 1 0 [expr {$first_lock eq "" ? $calibrated : $first_lock}]]
    check calibration clk_en_low_until_lock [expr {$first_lock ne "" && [llength $early] == 0}] \
        "first lock at [us $first_lock] us"
    set codes {}
    set wrong {}
    for {set ratio 0} {$ratio < 8} {incr ratio} {
        set entry [register $controls calibration$ratio]
        set code [expr {$entry & 15}]
        lappend codes $code
        set expected [closedloop::search_result $table $ratio]
        set target [expr {(14 + 2 * $ratio) * 250e6}]
        set near [expr {abs([lindex $table $code 0] - $target) < $target / 64.0}]
        if {!($entry & 0x80) || ($code != $expected && !$near)} {
            lappend wrong "N [expr {14 + 2 * $ratio}]: [format 0x%02x $entry], $expected expected"
        }
    }
    check calibration codes [expr {[llength $wrong] == 0}] [expr {[llength $wrong] ? [join $wrong "; "] : "codes $codes"}]
    check calibration locked [expr {[level $controls lock $calibrated] eq "1" && [level $controls busy $calibrated] eq "0"
        && [level $controls cal_fail $calibrated] eq "0"}]

    # request in calibration: the loop closes at the ratio that req sampled,
    # and clk_en never rises at another ratio
    set elsewhere 0
    foreach time [edges $controls clk_en 1 0 $calibrated] {
        if {[ratio_p $controls $time] != $first_ratio} { incr elsewhere }
    }
    set p [ratio_p $controls $calibrated]
    check request_in_calibration closes_at_n[expr {14 + 2 * $first_ratio}] [expr {$p == $first_ratio
        && [band $controls $calibrated] == [lindex $codes $first_ratio] && [level $controls clk_en $calibrated] eq "1"
        && $elsewhere == 0}] \
        "p $p, band [band $controls $calibrated], clk_en [level $controls clk_en $calibrated],\
        $elsewhere rises at another ratio"

    # write in calibration: every entry holds the search's own code, marked searched
    set unmarked {}
    for {set ratio 0} {$ratio < 8} {incr ratio} {
        set entry [register $controls calibration$ratio]
        if {($entry & 0xc0) != 0xc0} { lappend unmarked "N [expr {14 + 2 * $ratio}]: [format 0x%02x $entry]" }
    }
    set entry [register $controls calibration7]
    check write_in_calibration searched_codes [expr {[llength $unmarked] == 0
        && ($entry & 15) == [closedloop::search_result $table 7]}] \
        [expr {[llength $unmarked] ? "not searched: [join $unmarked {, }]" : "entry 7 [format 0x%02x $entry]"}]

    set status [list [register $controls status8] [register $controls status9] [register $controls status10]]
    set wanted [list 1 1 [expr {($first_ratio << 4) | [lindex $codes $first_ratio]}]]
    check calibration status_registers [expr {$status eq $wanted}] "read $status, $wanted expected"
    check calibration mode_bit [expr {[register $controls mode_fallback] == 0
        && [level $controls pc_en [dict get $marks fallback]] eq "0" && [level $controls pc_en [dict get $marks fast]] eq "1"}]

    # level changes
    set searched {}
    set early {}
    set missing {}
    set coded {}
    set enabled {}
    set steps [dict get $marks steps]
    foreach step $steps {
        lassign $step time from to
        set end [expr {$time + $step_dwell - $period / 2}]
        set name "N [expr {14 + 2 * $from}] to [expr {14 + 2 * $to}]"
        if {[longest_preset $controls $time $end] > 20 * $period} { lappend searched $name }
        set rises [edges $controls lock 1 $time $end]
        set release [lindex [edges $controls vset 0 $time $end] 0]
        if {[level $controls lock [expr {$time + 2 * $period}]] ne "0"} { lappend early $name }
        if {[llength $rises] != 1 || $release eq "" || [lindex $rises 0] < $release} {
            lappend missing $name
        } else {
            set high [edges $controls clk_en 1 $time $end]
            if {[llength $high] != 1 || [lindex $high 0] < [lindex $rises 0]} { lappend enabled $name }
        }
        if {[band $controls $end] != [lindex $codes $to]} { lappend coded $name }
    }
    check level_changes no_search [expr {[llength $searched] == 0}] [join $searched ", "]
    check level_changes lock_drops [expr {[llength $early] == 0}] [join $early ", "]
    check level_changes one_relock [expr {[llength $missing] == 0}] [join $missing ", "]
    check level_changes clk_en_after_lock [expr {[llength $enabled] == 0}] [join $enabled ", "]
    check level_changes stored_codes [expr {[llength $coded] == 0}] [join $coded ", "]
    set lost [edges $controls lol 1 [lindex $steps 0 0] [dict get $marks centred]]
    check level_changes no_loss [expr {[llength $lost] == 0}] "[llength $lost] losses"

    # writes to the present code: clk_en and lock fall a cycle or more before
    # the first band change, the loop stays closed, and clk_en rises once, after
    # the lock that follows the last change
    lassign [dict get $marks rewrite] from to ratio code
    set changes [band_changes $controls $from $to]
    set first [lindex $changes 0 0]
    set last [lindex $changes end 0]
    set fell [lindex [edges $controls clk_en 0 $from $to] 0]
    set relock [expr {$last eq "" ? "" : [lindex [edges $controls lock 1 $last $to] 0]}]
    set again [edges $controls clk_en 1 $from $to]
    set presets [llength [edges $controls vset 1 $from $to]]
    set opened [llength [edges $controls cp_en 0 $from $to]]
    check present_code_write no_preset_relock [expr {$first ne "" && $fell ne "" && $first - $fell >= 0.99 * $period
        && [level $controls lock $first] eq "0" && $presets == 0 && $opened == 0
        && $relock ne "" && [llength $again] == 1 && [lindex $again 0] >= $relock
        && [band $controls $to] == [lindex $codes $ratio] && [level $controls lock $to] eq "1"}] \
        "bands [lmap change $changes {lindex $change 1}], clk_en fell at [us $fell], first band at [us $first],\
        $presets presets, lock at [us $relock], clk_en at [us [lindex $again 0]]"

    # centring
    lassign [dict get $marks outer] low high
    set expected {}
    foreach visit [dict get $marks visits] entry [list $low $high $low $high] step {1 -1 0 0} first {1 1 0 0} {
        lassign $visit from to ratio
        set code [lindex $entry 1]
        set loaded [expr {$from + 12 * $period}]
        set changes [concat [band $controls $loaded] [lmap change [band_changes $controls $loaded $to] {lindex $change 1}]]
        if {$first} {
            set wanted [list $code [expr {$code + $step}]]
        } else {
            set wanted [list [expr {$code + ($ratio == [lindex $low 0] ? 1 : -1)}]]
        }
        check centring "visit_n[expr {14 + 2 * $ratio}]_[expr {$first ? "first" : "again"}]" \
            [expr {$changes eq $wanted}] "bands $changes, $wanted expected"
    }
    set moved {}
    for {set ratio 0} {$ratio < 8} {incr ratio} {
        set code [expr {[register $controls centred$ratio] & 15}]
        set wanted [lindex $codes $ratio]
        if {$ratio == [lindex $low 0]} { set wanted [expr {[lindex $low 1] + 1}] }
        if {$ratio == [lindex $high 0]} { set wanted [expr {[lindex $high 1] - 1}] }
        if {$code != $wanted} { lappend moved "N [expr {14 + 2 * $ratio}]: $code, $wanted expected" }
    }
    check centring other_codes_kept [expr {[llength $moved] == 0}] [join $moved "; "]

    # A centring step changes the band of a running loop: clk_en and lock fall
    # a cycle or more before the band, the loop stays closed, and clk_en rises
    # again after the next lock.
    set unsafe {}
    foreach visit [lrange [dict get $marks visits] 0 1] {
        lassign $visit from to ratio
        set loaded [expr {$from + 12 * $period}]
        set name "N [expr {14 + 2 * $ratio}]"
        set change [lindex [band_changes $controls $loaded $to] 0 0]
        if {$change eq ""} {
            lappend unsafe "$name: no step"
            continue
        }
        set fell [lindex [edges $controls clk_en 0 $loaded $change] end]
        set relock [lindex [edges $controls lock 1 $change $to] 0]
        set again [lindex [edges $controls clk_en 1 $change $to] 0]
        set presets [llength [edges $controls vset 1 $loaded $to]]
        if {$fell eq "" || $change - $fell < 0.99 * $period || [level $controls lock $change] ne "0"
            || [level $controls cp_en $change] ne "1" || $presets > 0
            || $relock eq "" || $again eq "" || $again < $relock} {
            lappend unsafe "$name: band at [us $change], clk_en fell at [us $fell], $presets presets,\
                lock at [us $relock], clk_en at [us $again]"
        }
    }
    check centring running_loop [expr {[llength $unsafe] == 0}] [join $unsafe "; "]

    # frequency moves: a faster oscillator needs a slower band, a higher code
    foreach move [dict get $marks moves] {
        lassign $move from to value ratio
        set name "scale_[string map {. p} $value]_n[expr {14 + 2 * $ratio}]"
        lassign [inside_middle $samples $to $vdd] inside vctl
        set before [band $controls $from]
        set now [band $controls $to]
        set wanted [expr {$before + ($value > 1.0 ? 1 : -1)}]
        check frequency_move $name [expr {[level $controls lock $to] eq "1" && $inside && $now == $wanted}] \
            [format "band %s to %s, %s expected, vctl %.1f mV, lock %s" $before $now $wanted [expr {$vctl * 1e3}] \
            [level $controls lock $to]]
    }

    # timeout and refresh
    lassign [dict get $marks timeout] from to ratio wrong
    set searches 0
    set rise {}
    foreach change [dict get $controls vset] {
        lassign $change time state
        if {$time <= $from || $time > $to} { continue }
        if {$state eq "1"} { set rise $time } elseif {$rise ne "" && $time - $rise > 200 * $period} { incr searches }
    }
    set found [expr {[register $controls searched] & 15}]
    check timeout searched_again [expr {$searches == 1 && [level $controls lock $to] eq "1"}] \
        "$searches searches, search result $found, lock [level $controls lock $to]"
    set moved {}
    for {set other 0} {$other < 8} {incr other} {
        set before [register $controls before_timeout$other]
        set after [register $controls after_timeout$other]
        if {$other == $ratio} {
            set own $after
        } elseif {$after != $before} {
            lappend moved "N [expr {14 + 2 * $other}]: [format 0x%02x $after], [format 0x%02x $before] expected"
        }
    }
    check timeout others_kept [expr {[llength $moved] == 0 && $own == (0xc0 | $found)}] \
        [expr {[llength $moved] ? [join $moved "; "] : "own entry [format 0x%02x $own]"}]

    # decision point
    lassign [dict get $marks decision] from to value
    lassign [inside_middle $samples $to $vdd] inside vctl
    check decision_point middle_half [expr {[level $controls lock $to] eq "1" && $inside
        && [longest_preset $controls $from $to] > 200 * $period}] \
        [format "band %s, vctl %.1f mV at %.2f us" [band $controls $to] [expr {$vctl * 1e3}] [us $to]]

    # neighbour band
    lassign [dict get $marks neighbour] from to code
    set searched [band $controls [expr {$from + 1.22e-6}]]
    set changes [lmap change [band_changes $controls [expr {$from + 1.22e-6}] $to] {lindex $change 1}]
    set failed [edges $controls cal_fail 1 $from $to]
    set locked [lindex [edges $controls lock 1 [expr {$from + 1.22e-6}] $to] 0]
    set held [expr {$locked eq "" ? "none" : [band $controls $locked]}]
    check neighbour_band best_then_neighbour [expr {$searched == $code && [lindex $changes 0] == $code - 1
        && $held == $code - 1 && [llength $failed] == 0}] \
        "searched $searched ($code expected), then bands $changes, first lock at [us $locked] us in band $held"

    # bias_fast: high in reset and for the first 128 cycles of the 256-cycle bias
    # wait, which the search follows two cycles later with its first band
    if {[catch {bias_timing $controls [dict get $marks release]} cycles]} {
        check bias_fast first_half_of_wait 0 $cycles
    } else {
        check bias_fast first_half_of_wait [expr {$cycles eq {128 130}}] \
            "fell [lindex $cycles 0] cycles after the release, first band [lindex $cycles 1] cycles later; 128 and 130 expected"
    }

    # Entry written invalid while its ratio runs: the drift below the middle
    # half moves neither the entry nor the band, and the clock runs on
    lassign [dict get $marks invalid_entry] from to ratio written
    set running [band $controls $from]
    set before [register $controls before_invalid$ratio]
    set entry [register $controls invalid_entry]
    set changes [band_changes $controls $from $to]
    set fell [edges $controls clk_en 0 $from $to]
    set rise [lindex [edges $controls vlow 1 [expr {$from - $period}] $to] end]
    set windows [expr {$rise eq "" ? 0 : int(($to - $rise) / (16 * $period))}]
    check invalid_entry searched_before [expr {$before == (0xc0 | $running)}] \
        [format "entry 0x%02x on band %d" $before $running]
    check invalid_entry no_centring [expr {[llength $changes] == 0 && [llength $fell] == 0
        && [level $controls lock $to] eq "1" && [level $controls vlow $to] eq "1" && $windows > 16
        && $entry == $written}] \
        [format "bands %s, clk_en fell %d times, vlow for %d windows, entry 0x%02x, 0x%02x expected" \
        [lmap change $changes {lindex $change 1}] [llength $fell] $windows $entry $written]

    # loss of lock at N = 22: clk_en low at every reference edge where lock is
    lassign [dict get $marks loss] from to ratio
    set lost [lindex [edges $controls lol 1 $from $to] 0]
    set gated [gating $controls [expr {$from - 0.5e-6}] $to]
    check loss_of_lock clk_en_with_lock [expr {$lost ne "" && [level $controls clk_en $from] eq "1"
        && [dict get $gated falls] > 0 && [llength [dict get $gated faults]] == 0
        && [level $controls clk_en $to] eq "1"}] \
        "loss at [us $lost] us, [dict get $gated edges] edges, [dict get $gated falls] lock falls,\
        clk_en without lock at [lmap time [lrange [dict get $gated faults] 0 4] {us $time}] us"
    set moved {}
    for {set other 0} {$other < 8} {incr other} {
        if {$other == $ratio || $other == [lindex [dict get $marks invalid_entry] 2]} { continue }
        set before [register $controls before_invalid$other]
        set after [register $controls after_loss$other]
        if {$after != $before} {
            lappend moved "N [expr {14 + 2 * $other}]: [format 0x%02x $after], [format 0x%02x $before] expected"
        }
    }
    check loss_of_lock others_kept [expr {[llength $moved] == 0}] [join $moved "; "]

    # the same rule over the whole run
    set gated [gating $controls 0 [dict get $marks stop]]
    check clock_gating every_edge [expr {[llength [dict get $gated faults]] == 0}] \
        "[dict get $gated edges] edges, [dict get $gated falls] lock falls,\
        clk_en without lock at [lmap time [lrange [dict get $gated faults] 0 4] {us $time}] us"

    # slow oscillator at N = 28
    lassign [dict get $marks slow] from to value
    set loss [lindex [edges $controls lol 1 $from $to] 0]
    set failed [lindex [edges $controls cal_fail 1 $from $to] 0]
    check slow_n28 loss_reported [expr {$loss ne "" && $loss - $from < 4e-6}] "loss at [us $loss] us"
    check slow_n28 cal_fail [expr {$failed ne ""}] "cal_fail at [us $failed] us"
    if {$failed ne ""} {
        check slow_n28 gated_after_cal_fail [expr {[level $controls clk_en [expr {$failed + $period}]] eq "0"
            && [llength [edges $controls clk_en 1 $failed $to]] == 0 && [level $controls busy $to] eq "1"}]
    }
}

proc logicbench::us {time} {
    if {$time eq ""} { return "none" }
    return [format %.3f [expr {$time * 1e6}]]
}

# ------------------------------------------------------------------------------
# Silent fb from reset
# ------------------------------------------------------------------------------
proc logicbench::plan_silent {} {
    variable first_ratio
    variable events {}
    variable scale {}
    variable reads {}
    pin 0 fb_on 0
    pin 20e-9 rst_n 1
    pin 0 ratio $first_ratio
    return [dict create stop 3e-6]
}

proc logicbench::judge_silent {marks controls} {
    set stop [dict get $marks stop]
    set failed [lindex [edges $controls cal_fail 1 0 $stop] 0]
    check fb_silent cal_fail [expr {$failed ne ""}] "cal_fail at [us $failed] us"
    check fb_silent clock_gated [expr {[llength [edges $controls clk_en 1 0 $stop]] == 0}]
    check fb_silent busy [expr {[level $controls busy $stop] eq "1"}]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
proc logicbench::simulate {model folder marks} {
    variable events
    variable scale
    variable netlist
    set config [dict merge $model [dict create folder $folder stop [dict get $marks stop] \
        events $events scale $scale netlist $netlist]]
    return [closedloop::run $config]
}

# an Icarus testbench of tests/logic whose last verdict line must say PASS
proc logicbench::icarus {folder bench verdict} {
    variable root
    variable netlist
    file mkdir $folder
    set program [file join $folder $bench.vvp]
    set sources [closedloop::sources $folder $netlist]
    if {[catch {exec iverilog -g2012 -o $program -s $bench [file join $root tests logic $bench.sv] {*}$sources 2>@1} message]} {
        return [list 0 "iverilog: $message"]
    }
    set status [catch {exec vvp -n $program 2>@1} output]
    set lines [regexp -all -inline -line "^$verdict.*\$" $output]
    set last [lindex $lines end]
    return [list [expr {!$status && $last eq "$verdict PASS"}] [expr {$last eq "" ? "no verdict" : $last}]]
}

# ------------------------------------------------------------------------------
# Target below every band
# ------------------------------------------------------------------------------
# N = 14 with the oscillator 30 % fast, so band 15 runs above 3.5 GHz even with
# vctl at ground. The clock must stay gated from reset on.
proc logicbench::plan_fast {model} {
    variable events {}
    variable scale {}
    variable reads {}
    set value [expr {1.3 * 14 * 250e6 / [frequency $model 15 0.0]}]
    pin 20e-9 rst_n 1
    pin 0 ratio 0
    lappend scale [list 1e-12 $value]
    return [dict create stop 18e-6 scale $value]
}

proc logicbench::judge_fast {marks controls} {
    set stop [dict get $marks stop]
    set failed [lindex [edges $controls cal_fail 1 0 $stop] 0]
    check below_every_band cal_fail [expr {$failed ne ""}] "cal_fail at [us $failed] us"
    check below_every_band clock_gated [expr {[llength [edges $controls clk_en 1 0 $stop]] == 0
        && [level $controls busy $stop] eq "1"}]
}

# Testbenches of tests/logic built by Verilator with line coverage, in one folder.
# Every model is written before any is compiled, so that the later builds find
# Verilator's runtime objects newer than their makefiles and link them as they
# are. The testbenches run for about a second, so nothing is optimised.
proc logicbench::verilator {folder benches} {
    variable root
    set sources [lsort [glob -directory [file join $root rtl] *.sv]]
    set log [file join $folder.log]
    file delete $log
    foreach bench $benches {
        exec verilator --cc --exe --main --timing --no-sched-zero-delay --coverage-line -Wno-fatal \
            --top-module $bench -Mdir $folder -o $bench [file join $root tests logic $bench.sv] {*}$sources >>& $log
    }
    set programs [dict create]
    foreach bench $benches {
        exec make -C $folder -f V$bench.mk OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0 >>& $log
        dict set programs $bench [file join $folder $bench]
    }
    return $programs
}

# ------------------------------------------------------------------------------
# Options and report
# ------------------------------------------------------------------------------
proc logicbench::options {arguments} {
    set options [dict create netlist {}]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -netlist {
                if {[llength $arguments] == 0} { error "-netlist needs a file" }
                set arguments [lassign $arguments path]
                if {![file isfile $path]} { error "no netlist $path" }
                dict set options netlist [file normalize $path]
            }
            default { error "unknown option $option; usage: logic_bench.tcl ?-netlist FILE?" }
        }
    }
    return $options
}

# coverage is empty for a netlist run, which then prints no line_cov_pct
proc logicbench::report {checks cpu coverage} {
    set failures 0
    foreach entry $checks {
        lassign $entry case name pass detail
        if {!$pass} { incr failures }
        puts [format "%-18s %-26s %-4s %s" $case $name [expr {$pass ? "pass" : "FAIL"}] $detail]
    }
    if {[dict size $coverage] > 0} {
        foreach line [dict get $coverage uncovered] { puts "not covered: $line" }
    }
    puts [format "checks = %d" [llength $checks]]
    puts [format "ngspice_cpu_s = %.1f" $cpu]
    if {[dict size $coverage] > 0} {
        puts [format "line_cov_pct = %.2f" [dict get $coverage percent]]
    }
    puts [format "failures = %d" $failures]
    return $failures
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc logicbench::main {args} {
    variable root
    variable checks {}
    variable netlist [dict get [options $args] netlist]
    set default [file join $root build logic [expr {$netlist eq "" ? "bench" : "gate"}]]
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : $default}]
    set folder [file normalize $folder]
    file mkdir $folder

    # model fitted at ss, its filter checked against this run's netlist
    lassign [fit $folder] source fit
    puts "model fitted at ss in [file dirname $source]"
    puts [join [relockfit::figures $fit] \n]
    if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        filter_check $fit $::env(SIGNOFF_NETLIST)
        puts "filter as in $::env(SIGNOFF_NETLIST)"
    } else {
        puts "filter from the fit's netlist"
    }
    set model [logicbench::model $fit]
    set cpu [dict get $fit cpu]
    set traces {}

    foreach run {main silent fast} {
        set run_folder [file join $folder $run]
        set marks [switch $run {
            main   { plan_main $model }
            silent { plan_silent }
            fast   { plan_fast $model }
        }]
        set cpu [expr {$cpu + [simulate $model $run_folder $marks]}]
        lassign [results $run_folder] controls samples
        switch $run {
            main   { judge_main $model $marks $controls $samples }
            silent { judge_silent $marks $controls }
            fast   { judge_fast $marks $controls }
        }
        set missed [closedloop::undelivered $run_folder]
        check inputs_seen $run [expr {[llength $missed] == 0}] [join [lrange $missed 0 2] "; "]
        lappend traces [file join $run_folder ctrl_trace.txt]
    }

    # Icarus reset test
    lassign [icarus [file join $folder reset] reset_tb "RESET TEST"] pass detail
    check reset_test no_unknown_output $pass $detail

    # Line coverage and the Verilator replays measure the RTL, so a netlist
    # run stops here.
    if {$netlist ne ""} {
        report $checks $cpu {}
        return
    }

    # Every run's inputs replayed in Verilator with line coverage, and the phase
    # sweep around lock in Verilator as well
    set files {}
    set programs [verilator [file join $folder verilator] {replay_tb sweep_tb}]
    set replay [dict get $programs replay_tb]
    foreach trace $traces {
        set name [file tail [file dirname $trace]]
        set data [file join $folder replay_$name.dat]
        file delete $data
        set status [catch {exec $replay +trace=$trace +verilator+coverage+file+$data 2>@1} output]
        set mismatches [regexp -inline -line {^replay_mismatches = (\d+)} $output]
        set count [regexp -inline -line {^replay_events = (\d+)} $output]
        set pass [expr {!$status && [llength $mismatches] == 2 && [lindex $mismatches 1] == 0
            && [llength $count] == 2 && [lindex $count 1] > 0 && [file exists $data]}]
        check replay $name $pass [expr {$pass ? "[lindex $count 1] output events, no mismatch" : [lindex [split $output \n] end]}]
        if {[file exists $data]} { lappend files $data }
    }
    set sweep [dict get $programs sweep_tb]
    set data [file join $folder sweep.dat]
    file delete $data
    set status [catch {exec $sweep +verilator+coverage+file+$data 2>@1} output]
    set verdict [lindex [regexp -all -inline -line {^SWEEP.*$} $output] end]
    check phase_sweep lock_steady [expr {!$status && $verdict eq "SWEEP PASS"}] \
        [expr {$verdict eq "" ? "no verdict" : $verdict}]
    if {[file exists $data]} { lappend files $data }

    source [file join $root scripts coverage.tcl]
    set coverage [dict create percent [coverage::line_percent {*}$files] uncovered [coverage::uncovered {*}$files]]
    report $checks $cpu $coverage
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {logicbench::main {*}$argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
