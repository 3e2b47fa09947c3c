# ------------------------------------------------------------------------------
# closed_loop.tcl  --  behavioural loop around the controller RTL
# ------------------------------------------------------------------------------
namespace eval closedloop {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # bench-driven pins in the order of the stimulus file's columns
    variable pins {rst_n req ratio2 ratio1 ratio0 fast_mode we addr3 addr2 addr1 addr0
        wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 fb_on preset_on}
    variable buses {ratio 3 addr 4 wdata 8}
    variable start_levels {rst_n 0 req 0 ratio 0 fast_mode 1 we 0 addr 0 wdata 0 fb_on 1 preset_on 1}

    # controller inputs and outputs as d_cosim gives them, top bit first
    variable inputs {ref rst_n fb vlow vhigh req ratio2 ratio1 ratio0 fast_mode we addr3 addr2 addr1 addr0
        wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0}
    variable outputs {band3 band2 band1 band0 p2 p1 p0 load pc_en cp_en vset bias_fast clk_en lock lol busy
        cal_fail rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0}
    variable recorded {band3 band2 band1 band0 p2 p1 p0 load pc_en cp_en vset bias_fast clk_en lock lol busy
        cal_fail vlow vhigh rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0}
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
# controller sources, RTL or gate netlist
proc closedloop::sources {folder {netlist ""}} {
    variable root
    if {$netlist eq ""} {
        return [lsort [glob -directory [file join $root rtl] *.sv]]
    }
    return [concat [cell_models] [list [netlist_include $folder $netlist]]]
}

# OpenROAD writes the port ref unescaped, which is legal Verilog-2005 but a
# keyword of SystemVerilog. The netlist is therefore read through a file that
# selects the Verilog-2005 keywords for it alone.
proc closedloop::netlist_include {folder netlist} {
    if {![file isfile $netlist]} { error "no netlist $netlist" }
    file mkdir $folder
    set path [file join $folder lasova_ctrl_netlist.v]
    set handle [open $path w]
    puts $handle "`begin_keywords \"1364-2005\""
    puts $handle "`include \"[file normalize $netlist]\""
    puts $handle "`end_keywords"
    close $handle
    return $path
}

# RVT TT logic models of the ASAP7 cells. The routed netlist of the flow has
# its tap, filler and decap cells removed, and empty.v is added for a netlist
# that keeps them. dff.v is left out because it redefines DFFHQNx1-3 of the SEQ
# file. No SDF is read, so every cell switches in zero time, and the notes of
# Icarus on the ifnone paths of the specify blocks can be ignored.
proc closedloop::cell_models {} {
    set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    set folder [file join $flow platforms asap7 verilog stdcell]
    set models {}
    foreach group {AO INVBUF OA SEQ SIMPLE} {
        set found [glob -nocomplain -directory $folder asap7sc7p5t_${group}_RVT_TT_*.v]
        if {[llength $found] != 1} { error "no single $group cell model in $folder" }
        lappend models [lindex $found 0]
    }
    if {![file isfile [file join $folder empty.v]]} { error "no empty.v in $folder" }
    lappend models [file join $folder empty.v]
    return $models
}

proc closedloop::compile {folder {netlist ""}} {
    variable root
    file mkdir $folder
    set osdi [file join $folder oscdiv.osdi]
    exec openvaf [file join $root model oscdiv.va] -o $osdi 2>@1
    set program [file join $folder ctrl.vvp]
    if {[catch {exec iverilog -g2012 -o $program -s lasova_ctrl_cosim {*}[sources $folder $netlist] \
            [file join $root model lasova_ctrl_cosim.sv] 2>@1} message]} {
        error "iverilog could not build the controller in $folder: $message"
    }
    return [list $osdi $program]
}

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
# Events are {time pin value}; ratio, addr and wdata take whole numbers. Each
# line of the file holds every pin's level from its time on.
proc closedloop::stimulus {path events} {
    variable pins
    variable buses
    variable start_levels
    set levels $start_levels
    set known [dict keys $start_levels]
    set sorted [lsort -real -index 0 $events]
    set times [lsort -real -unique [concat 0.0 [lmap event $sorted {lindex $event 0}]]]
    set handle [open $path w]
    foreach time $times {
        foreach event $sorted {
            lassign $event at pin value
            if {$at != $time} { continue }
            if {$pin ni $known} { error "unknown pin $pin" }
            if {![string is integer -strict $value] || $value < 0} { error "$pin takes a whole number, not $value" }
            set width [expr {[dict exists $buses $pin] ? [dict get $buses $pin] : 1}]
            if {$value >= (1 << $width)} { error "$pin = $value does not fit in $width bits" }
            dict set levels $pin $value
        }
        set states {}
        foreach pin $pins {
            if {[regexp {^(ratio|addr|wdata)([0-9])$} $pin -> bus bit]} {
                lappend states [expr {([dict get $levels $bus] >> $bit) & 1}]s
            } else {
                lappend states [dict get $levels $pin]s
            }
        }
        puts $handle [format "%.12e %s" $time [join $states]]
    }
    close $handle
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# config: vdd rfac cfac vmid table (16 {fmid kvco}) icp ioff ileak r1 c1 c2
# rset tres blind_fast blind_fallback stop max_step scale ({time value ?ramp?},
# steps unless a ramp time is given), the folder and, optionally, cycles (1 to
# write the oscillator's phase at every time point to cycles.raw)
proc closedloop::deck {config osdi program stimulus} {
    variable root
    variable inputs
    variable outputs
    variable recorded
    set cycles 0
    dict with config {}
    foreach name {vdd rfac cfac vmid icp r1 c1 c2 rset tres blind_fast blind_fallback stop max_step} {
        set value [dict get $config $name]
        if {![string is double -strict $value] || $value <= 0} { error "$name is not a positive number: $value" }
    }
    if {[llength $table] != 16} { error "the band table has [llength $table] bands, 16 expected" }
    if {$cycles ni {0 1}} { error "cycles is 0 or 1, not $cycles" }

    set bands {}
    for {set band 0} {$band < 16} {incr band} {
        lassign [lindex $table $band] fmid gain
        append bands [format "+ f%-2d = %.6e  k%-2d = %.6e\n" $band $fmid $band $gain]
    }
    set levels "0 1.0"
    foreach point [lsort -real -index 0 $scale] {
        lassign $point time value ramp
        if {$ramp eq ""} { set ramp 1e-12 }
        append levels [format " %.12e %s %.12e %s" $time [lindex $levels end] [expr {$time + $ramp}] $value]
    }

    # The phase reaches about 10^6 cycles, so it is written in binary.
    set saved "vctl vc1"
    set phase ""
    if {$cycles} {
        append saved " cycles"
        set phase "set filetype=binary\nwrite cycles.raw cycles\n"
    }

    return [string map [list \
        @OSDI@ $osdi @PROGRAM@ [file tail $program] @BLOCKS@ [file join $root model blocks.sp] \
        @CONTROL@ [file join $root model control.sp] @STIMULUS@ [file tail $stimulus] \
        @VDD@ $vdd @RFAC@ $rfac @CFAC@ $cfac @VMID@ $vmid @BANDS@ [string trimright $bands] \
        @SCALE@ $levels @ICP@ $icp @IOFF@ $ioff @ILEAK@ $ileak @R1@ $r1 @C1@ $c1 @C2@ $c2 \
        @RSET@ $rset @TRES@ $tres @BLINDFAST@ $blind_fast @BLINDFALLBACK@ $blind_fallback \
        @STOP@ [format %.6e $stop] @MAXSTEP@ [format %.3e $max_step] \
        @INPUTS@ [join $inputs] @OUTPUTS@ [join $outputs] @RECORDED@ [join $recorded] \
        @SAVED@ $saved @PHASE@ $phase \
    ] {lasova closed loop around the controller
* ------------------------------------------------------------------------------
* loop.sp  --  behavioural loop around the controller RTL
* ------------------------------------------------------------------------------
.control
pre_osdi @OSDI@
.endc

.param vdd=@VDD@ rfac=@RFAC@ cfac=@CFAC@
.include @BLOCKS@
.include @CONTROL@

vsupply vdd  0 {vdd}
vmid    vmid 0 {@VMID@}
vscale  scale 0 pwl(@SCALE@)

* ------------------------------------------------------------------------------
* Reference and bench pins
* ------------------------------------------------------------------------------
vref refa 0 pulse(0 {vdd} 1n 1p 1p 1.999n 4n)
aref [refa] [ref] loop_slice
.model loop_slice adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

apins [rst_n req ratio2 ratio1 ratio0 fast_mode we addr3 addr2 addr1 addr0
+ wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 fb_on preset_on] bench_pins
.model bench_pins d_source(input_file="@STIMULUS@")

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
actrl [@INPUTS@] [@OUTPUTS@] controller
* ngspice lowercases the strings of a model line, so the program and the pin file
* are named relative to the run folder, which is ngspice's working folder.
.model controller d_cosim(simulation="ivlng" sim_args=["@PROGRAM@"] delay=10p)

* ------------------------------------------------------------------------------
* Oscillator and dividers
* ------------------------------------------------------------------------------
.model loop_oscdiv lasova_oscdiv
@BANDS@
+ vmid = @VMID@

nosc vdd 0 vctl scale vband3 vband2 vband1 vband0 vp2 vp1 vp0 fbv cycles loop_oscdiv
afb [fbv] [fbs] loop_slice
agate [fbs fb_on] fb loop_and
.model loop_and d_and(rise_delay=1p fall_delay=1p input_load=1f)

xdivreg fb load p2 p1 p0 band3 band2 band1 band0 pr2 pr1 pr0 br3 br2 br1 br0 lasova_model_divreg
aretimed [pr2 pr1 pr0 br3 br2 br1 br0] [vp2 vp1 vp0 vband3 vband2 vband1 vband0] loop_level
.model loop_level dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=1p t_fall=1p)

* ------------------------------------------------------------------------------
* Detector, pump, filter, preset and monitor
* ------------------------------------------------------------------------------
xpfd    ref fb pc_en up dn lasova_model_pfd tres=@TRES@ blind_fast=@BLINDFAST@ blind_fallback=@BLINDFALLBACK@
xcp     up dn cp_en vctl lasova_model_gated_cp icp=@ICP@ ioff=@IOFF@ ileak=@ILEAK@
xlpf    vctl vc1 0 lasova_model_lpf r1=@R1@ c1=@C1@ c2=@C2@
apreset [vset preset_on] vset_gated loop_and
xpreset vset_gated vctl vc1 vmid lasova_model_preset rset=@RSET@
xvmon   ref vctl vlow vhigh lasova_model_vmon

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.ic v(vctl)=@VMID@ v(vc1)=@VMID@
.options method=trap
.control
save @SAVED@
tran 2n @STOP@ 0 @MAXSTEP@
eprint ref > ref.txt
eprint fb > fb.txt
eprint @RECORDED@ > controls.txt
@PHASE@linearize vctl vc1
wrdata analog.txt vctl vc1
echo "loop_done = 1"
.endc
.end
}]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# One ngspice run in its own folder, which holds its own .spiceinit; returns the
# CPU seconds.
proc closedloop::run {config} {
    set folder [file normalize [dict get $config folder]]
    file mkdir $folder
    set netlist [expr {[dict exists $config netlist] ? [dict get $config netlist] : ""}]
    lassign [compile $folder $netlist] osdi program
    set stimulus [file join $folder pins.txt]
    stimulus $stimulus [dict get $config events]
    set handle [open [file join $folder loop.sp] w]
    puts -nonewline $handle [deck $config $osdi $program $stimulus]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec /usr/bin/time -f "%U %S" -o cpu.txt {*}[one_core] ngspice -b loop.sp > loop.log 2>@1} message]
    cd $here
    set log [read_file [file join $folder loop.log]]
    if {$status || ![regexp -line {^loop_done = 1} $log]} {
        error "the closed-loop run in $folder failed: see loop.log ($message)"
    }
    foreach pattern {{Unable to open} {mismatched XSPICE/co-simulator} {cannot open} {MIF-ERROR}} {
        if {[string first $pattern $log] >= 0} {
            error "the controller or the pin file did not load in $folder: \"$pattern\" in loop.log"
        }
    }
    lassign [read_file [file join $folder cpu.txt]] user system
    return [expr {$user + $system}]
}

# d_cosim hands every accepted time step to the Icarus thread and waits for
# it. With the two threads on different cores each handoff wakes the other
# core, so ngspice is held on the core the bench runs on, which cut the CPU
# time of the closed-loop run on the routed netlist by 13 %. Without taskset
# or /proc the run is not held.
proc closedloop::one_core {} {
    if {[auto_execok taskset] eq "" || [catch {read_file /proc/self/stat} stat]} { return {} }
    set fields [regexp -all -inline {\S+} [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    set core [lindex $fields 36]
    if {![string is digit -strict $core]} { return {} }
    return [list taskset -c $core]
}

proc closedloop::read_file {path} {
    if {![file exists $path]} { error "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
# Event table of eprint as a dict: node -> list of {time level}, a level 0, 1 or x
# kept only where it changes.
proc closedloop::events {path names} {
    set result [dict create]
    foreach name $names { dict set result $name {} }
    set last [dict create]
    set rows 0
    foreach line [split [read_file $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names] + 1} { continue }
        set time [lindex $fields 0]
        if {![string is double -strict $time]} { continue }
        incr rows
        foreach name $names state [lrange $fields 1 end] {
            set level [string index $state 0]
            if {$level ni {0 1}} { set level x }
            if {![dict exists $last $name] || [dict get $last $name] ne $level} {
                dict lappend result $name [list $time $level]
                dict set last $name $level
            }
        }
    }
    if {$rows == 0} { error "$path holds no event table of [join $names]" }
    return $result
}

# Input changes as the controller saw them, from the pin trace of the d_cosim
# wrapper (ctrl_trace.txt): dict name -> list of {time level}, time in seconds
proc closedloop::traced {path names} {
    variable inputs
    set columns {}
    foreach name $names {
        set column [lsearch -exact $inputs $name]
        if {$column < 0} { error "$name is not a controller input" }
        lappend columns $column
    }
    set width [llength $inputs]
    set changes {}
    set last {}
    foreach name $names {
        lappend changes {}
        lappend last {}
    }
    set rows 0
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {$line eq ""} { continue }
        lassign [split $line " "] tag time bits
        if {[llength [split $line " "]] != 3 || $tag ni {in out} || ![string is digit -strict $time]} {
            error "$path line $number is garbled: [string trim $line]"
        }
        if {$tag ne "in"} { continue }
        if {[string length $bits] != $width || ![string is digit -strict $bits] || [string match {*[2-9]*} $bits]} {
            error "$path line $number holds no $width input bits: $bits"
        }
        incr rows
        set index 0
        foreach column $columns {
            set level [string index $bits $column]
            if {[lindex $last $index] ne $level} {
                lset last $index $level
                set list [lindex $changes $index]
                lset changes $index {}
                lappend list [list [expr {$time * 1e-12}] $level]
                lset changes $index $list
            }
            incr index
        }
    }
    if {$rows == 0} { error "$path holds no input line" }
    set result [dict create]
    foreach name $names list $changes { dict set result $name $list }
    return $result
}

# Changes of fb, vlow and vhigh in the ngspice run that the controller did not
# see at the same time, within 1.5 ps, or saw without ngspice
proc closedloop::undelivered {folder} {
    variable recorded
    set seen [traced [file join $folder ctrl_trace.txt] {fb vlow vhigh}]
    set spice [dict merge [events [file join $folder fb.txt] fb] \
        [events [file join $folder controls.txt] $recorded]]
    set missed {}
    foreach name {fb vlow vhigh} {
        set given [lrange [dict get $spice $name] 1 end]
        set taken [lrange [dict get $seen $name] 1 end]
        if {[llength $given] != [llength $taken]} {
            lappend missed "$name changes [llength $given] times, the controller saw [llength $taken]"
            continue
        }
        foreach change $given other $taken {
            if {[lindex $change 1] ne [lindex $other 1] || abs([lindex $change 0] - [lindex $other 0]) > 1.5e-12} {
                lappend missed [format "%s to %s at %.6f us, the controller saw %s at %.6f us" $name \
                    [lindex $change 1] [expr {[lindex $change 0] * 1e6}] [lindex $other 1] [expr {[lindex $other 0] * 1e6}]]
                break
            }
        }
    }
    return $missed
}

# rising-edge times of one node
proc closedloop::rising {changes} {
    set times {}
    foreach change [lrange $changes 1 end] {
        lassign $change time level
        if {$level eq "1"} { lappend times $time }
    }
    return $times
}

# level of a node at a time
proc closedloop::level {changes time} {
    set value x
    foreach change $changes {
        if {[lindex $change 0] > $time} { break }
        set value [lindex $change 1]
    }
    return $value
}

# value of a bus from its nodes, top bit first, at a time; x if any bit is
proc closedloop::bus {events names time} {
    set value 0
    foreach name $names {
        set bit [level [dict get $events $name] $time]
        if {$bit eq "x"} { return x }
        set value [expr {2 * $value + $bit}]
    }
    return $value
}

# analog samples: list of {time vctl vc1}
proc closedloop::analog {path} {
    set samples {}
    foreach line [split [read_file $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || ![string is double -strict [lindex $fields 0]]} { continue }
        lassign $fields time vctl - vc1
        if {[llength $fields] != 4 || ![string is double -strict $vctl] || ![string is double -strict $vc1]} {
            error "$path: garbled row: [string trim $line]"
        }
        lappend samples [list $time $vctl $vc1]
    }
    if {[llength $samples] == 0} { error "$path holds no samples" }
    return $samples
}

# value of an analog column (1 vctl, 2 vc1) at a time, linearly interpolated
proc closedloop::sample {samples column time} {
    set previous {}
    foreach point $samples {
        if {[lindex $point 0] >= $time} {
            if {$previous eq ""} { return [lindex $point $column] }
            lassign $previous t0
            set v0 [lindex $previous $column]
            set t1 [lindex $point 0]
            set v1 [lindex $point $column]
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
    error "no analog sample at [format %.3e $time] s"
}

# ------------------------------------------------------------------------------
# Ratio steps
# ------------------------------------------------------------------------------
# A walk through every ordered pair of the eight ratios, each step once, from and
# back to the first ratio (an Euler circuit of the complete directed graph).
proc closedloop::ratio_tour {first} {
    set unused [dict create]
    for {set from 0} {$from < 8} {incr from} {
        set next {}
        for {set distance 1} {$distance < 8} {incr distance} {
            lappend next [expr {($from + 8 - $distance) % 8}]
        }
        dict set unused $from $next
    }
    set stack [list $first]
    set tour {}
    while {[llength $stack] > 0} {
        set here [lindex $stack end]
        set next [dict get $unused $here]
        if {[llength $next] > 0} {
            dict set unused $here [lrange $next 1 end]
            lappend stack [lindex $next 0]
        } else {
            lappend tour $here
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $tour]
}

# control voltage where a band gives the ratio's frequency, from the model's table
proc closedloop::lock_voltage {table vmid band ratio {fref 250e6} {scale 1.0}} {
    lassign [lindex $table $band] fmid gain
    set target [expr {(14 + 2 * $ratio) * $fref / $scale}]
    return [expr {$vmid + ($target - $fmid) / $gain}]
}

# band the successive approximation picks at vmid: the slowest band that is at
# least as fast as the target
proc closedloop::search_result {table ratio {fref 250e6} {scale 1.0}} {
    set target [expr {(14 + 2 * $ratio) * $fref}]
    set code 0
    foreach bit {8 4 2 1} {
        set trial [expr {$code | $bit}]
        if {[lindex $table $trial 0] * $scale >= $target} { set code $trial }
    }
    return $code
}

# Two ratios and codes whose lock points lie in the outer quarters of the window,
# one low and one high, for the centring cases.
proc closedloop::outer_codes {model skip} {
    set vdd [dict get $model vdd]
    set table [dict get $model table]
    set vmid [dict get $model vmid]
    set margin 0.012
    set low {}
    set high {}
    for {set ratio 0} {$ratio < 8} {incr ratio} {
        if {$ratio == $skip} { continue }
        set found [closedloop::search_result $table $ratio]
        foreach code [list [expr {$found - 1}] [expr {$found + 1}] [expr {$found + 2}] [expr {$found - 2}]] {
            if {$code < 0 || $code > 15} { continue }
            set level [closedloop::lock_voltage $table $vmid $code $ratio]
            if {$level > 0.25 * $vdd + $margin && $level < 0.375 * $vdd - $margin} {
                lappend low [list $ratio $code $level]
            }
            if {$level > 0.625 * $vdd + $margin && $level < 0.75 * $vdd - $margin} {
                lappend high [list $ratio $code $level]
            }
        }
    }
    foreach first $low {
        foreach second $high {
            if {[lindex $first 0] != [lindex $second 0]} { return [list $first $second] }
        }
    }
    error "the model gives no pair of ratios with codes in the outer quarters"
}
