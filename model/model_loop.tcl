#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model_loop.tcl  --  behavioural loop, 20 ps phase step
# ------------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts values.tcl]

namespace eval loop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design [values::numbers [file join $root spice loop_values.sp] {loop_icp loop_r1 loop_c1 loop_c2}]

    # Run settings. The slicer decides at simulator time points, so steps (a
    # cycle of the oscillator) sets the resolution of every fb edge.
    variable settings [dict create \
        mode      fast \
        ratio     28 \
        band      {} \
        fref      250e6 \
        step_ps   20 \
        cycles    40 \
        steps     500 \
        vdd       0.7 \
        rfac      1.0 \
        cfac      1.0 \
        icp       [dict get $design loop_icp] \
        ioff      0.0 \
        ileak     0.0 \
        r1        [dict get $design loop_r1] \
        c1        [dict get $design loop_c1] \
        c2        [dict get $design loop_c2] \
        fvco      {} \
        kvco      {} \
        vctl      {} \
        tres      {} \
        blind     {} \
        fit       {} \
        out       build/model_run]

    # oscillator band table at vmid (Hz, Hz/V), nominal until fitted
    variable vmid 0.35
    variable table [apply {{} {
        set result {}
        for {set band 0} {$band < 16} {incr band} {
            set frequency [expr {7.0e9 * pow(0.95, $band - 4)}]
            lappend result [list $frequency [expr {4.0e9 * $frequency / 7.0e9}]]
        }
        return $result
    }}]

    # Gate delay of the model detector's latches, its reset gate taking two. A fitted
    # blind zone reaches 19.5 ps at ff, below the 21 ps that 5 ps gates allow.
    variable gate      2.5e-12

    # Delay from an oscillator crossing to the fb edge: slicer 1 ps, divide by
    # two 10 ps, fb register 10 ps. The count starts at 4, so fb first rises on
    # the seventh oscillator edge.
    variable fb_delay  21e-12
    variable fb_edge   7
    variable phase0    0.75
}

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------
proc loop::nearest_band {frequency} {
    variable table
    set best 0
    set closest Inf
    for {set band 0} {$band < 16} {incr band} {
        set distance [expr {abs([lindex $table $band 0] - $frequency)}]
        if {$distance < $closest} {
            set closest $distance
            set best $band
        }
    }
    return $best
}

# control voltage where fb is exactly fref
proc loop::preset_voltage {ratio band fref} {
    variable table
    variable vmid
    lassign [lindex $table $band] fmid kvco
    return [expr {$vmid + ($ratio * $fref - $fmid) / $kvco}]
}

# compiled oscillator model in the run's own folder
proc loop::osdi {folder} {
    variable root
    set source [file join $root model vco.va]
    set library [file join [file normalize $folder] vco.osdi]
    if {![file exists $library] || [file mtime $library] < [file mtime $source]} {
        file mkdir [file dirname $library]
        exec openvaf $source -o $library 2>@1
    }
    return $library
}

# Detector timing of one mode from a model fitted by scripts/fit.tcl
proc loop::fitted_timing {path mode} {
    if {$mode ni {fast fallback}} { error "unknown mode $mode" }
    if {[catch {open $path} handle]} { error "no fitted model: $handle" }
    set text [read $handle]
    close $handle
    set timing [dict create]
    foreach {key name} [list tres fit_tres blind fit_blind_$mode] {
        set found [regexp -all -inline -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $found] != 2} { error "$path gives $name [expr {[llength $found] / 2}] times, not once" }
        dict set timing $key [lindex $found 1]
    }
    return $timing
}

proc loop::bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
proc loop::write_deck {config} {
    variable root
    variable table
    variable vmid
    variable fb_delay
    variable fb_edge
    variable phase0
    variable gate

    dict with config {}
    if {$band eq ""} { set band [nearest_band [expr {$ratio * $fref}]] }
    if {$ratio % 2 || $ratio < 14 || $ratio > 28} { error "ratio $ratio is not an even number from 14 to 28" }
    if {$mode ni {fast fallback}} { error "unknown mode $mode" }
    set p [expr {$ratio / 2 - 7}]
    set period [expr {1.0 / $fref}]

    # oscillator: the band table, or one band fitted at a preset
    set bands $table
    set centre $vmid
    if {$fvco eq ""} {
        set vstart [preset_voltage $ratio $band $fref]
        set fstart [expr {$ratio * $fref}]
    } else {
        foreach name {fvco kvco vctl} {
            if {![string is double -strict [set $name]] || [set $name] <= 0} {
                error "fitted oscillator: $name [set $name] is not a positive number"
            }
        }
        lset bands $band [list $fvco $kvco]
        set centre $vctl
        set vstart $vctl
        set fstart $fvco
    }

    # first ref edge placed so that fb follows it by the phase step
    set first_ref [expr {($fb_edge - $phase0) / $fstart + $fb_delay - $step_ps * 1e-12}]
    set stop [expr {$cycles * $period}]
    set max_step [expr {1.0 / ($steps * $fstart)}]

    file mkdir $out
    set stem [file join [file normalize $out] loop_$mode]

    # reference edges
    set handle [open $stem.ref w]
    puts $handle "0.0 0s"
    for {set edge 0} {$edge <= $cycles} {incr edge} {
        set rise [expr {$first_ref + $edge * $period}]
        puts $handle [format "%.15e 1s" $rise]
        puts $handle [format "%.15e 0s" [expr {$rise + $period / 2}]]
    }
    close $handle

    set model {}
    for {set index 0} {$index < 16} {incr index} {
        lassign [lindex $bands $index] fmid gain
        append model [format "+ f%-2d = %.9e  k%-2d = %.9e\n" $index $fmid $index $gain]
    }

    lassign [bits $p 3] p2 p1 p0
    lassign [bits $band 4] b3 b2 b1 b0
    # A run without a fitted detector fails rather than take a nominal timing,
    # because the blind zone sets the slip of every step.
    foreach name {tres blind} {
        if {[set $name] eq ""} {
            error "no fitted detector $name for the $mode mode"
        } elseif {![string is double -strict [set $name]] || [set $name] <= 4 * $gate + 1e-12} {
            error "detector $name [set $name] s is not a number above the [expr {round(4e12 * $gate)}] ps\
                of the model's gates"
        }
    }

    set deck [string map [list \
        @MODE@ $mode @RATIO@ $ratio @BAND@ $band \
        @OSDI@ [osdi $out] @BLOCKS@ [file join $root model blocks.sp] @REF@ $stem.ref \
        @VDD@ $vdd @RFAC@ $rfac @CFAC@ $cfac \
        @MODEL@ [string trimright $model] @VMID@ [format %.9f $centre] @PHASE0@ $phase0 \
        @P2@ $p2 @P1@ $p1 @P0@ $p0 @B3@ $b3 @B2@ $b2 @B1@ $b1 @B0@ $b0 \
        @TRES@ $tres @BLIND@ $blind @GATE@ $gate \
        @ICP@ $icp @IOFF@ $ioff @ILEAK@ $ileak @R1@ $r1 @C1@ $c1 @C2@ $c2 \
        @VSTART@ [format %.9f $vstart] @MAXSTEP@ [format %.4e $max_step] @STOP@ [format %.4e $stop] \
    ] {lasova behavioural loop, N @RATIO@, band @BAND@, @MODE@ mode
* ------------------------------------------------------------------------------
* loop_@MODE@.sp  --  behavioural loop, 20 ps phase step
* ------------------------------------------------------------------------------
.control
pre_osdi @OSDI@
.endc

.param vdd=@VDD@ rfac=@RFAC@ cfac=@CFAC@
.include @BLOCKS@

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
.model loop_vco lasova_vco
@MODEL@
+ vmid = @VMID@  phase0 = @PHASE0@

vsupply vdd 0 {vdd}
nvco vdd 0 vctl vband3 vband2 vband1 vband0 clock loop_vco
aband [band3 band2 band1 band0] [vband3 vband2 vband1 vband0] loop_band
.model loop_band dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=10p t_fall=10p)

* ------------------------------------------------------------------------------
* Dividers and static controls
* ------------------------------------------------------------------------------
vp2 p2a 0 {@P2@*vdd}
vp1 p1a 0 {@P1@*vdd}
vp0 p0a 0 {@P0@*vdd}
vb3 b3a 0 {@B3@*vdd}
vb2 b2a 0 {@B2@*vdd}
vb1 b1a 0 {@B1@*vdd}
vb0 b0a 0 {@B0@*vdd}
acontrol [p2a p1a p0a b3a b2a b1a b0a] [p2 p1 p0 bandin3 bandin2 bandin1 bandin0] loop_logic
.model loop_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

xdiv2 clock half lasova_model_div2 start=0
xdivn half p2 p1 p0 bandin3 bandin2 bandin1 bandin0 band3 band2 band1 band0 fb lasova_model_divn
+ count3=0 count2=1 count1=0 count0=0 start3=@B3@ start2=@B2@ start1=@B1@ start0=@B0@

* ------------------------------------------------------------------------------
* Reference, detector, pump and filter
* ------------------------------------------------------------------------------
aref [ref] loop_ref
.model loop_ref d_source(input_file="@REF@")

* One blind zone a run, so the detector's mode pin is tied high.
apc_en pc_en loop_high
.model loop_high d_pullup(load=1f)
xpfd ref fb pc_en up dn lasova_model_pfd tres=@TRES@ blind_fast=@BLIND@ blind_fallback=@BLIND@ gate=@GATE@
xcp up dn vctl lasova_model_cp icp=@ICP@ ioff=@IOFF@ ileak=@ILEAK@
xlpf vctl vc1 0 lasova_model_lpf r1=@R1@ c1=@C1@ c2=@C2@

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.ic v(vctl)=@VSTART@ v(vc1)=@VSTART@
.options method=trap
.control
save vctl vc1
tran @MAXSTEP@ @STOP@ 0 @MAXSTEP@
let vctl_start = v(vctl)[0]
let vctl_end = v(vctl)[length(v(vctl)) - 1]
echo "vctl_start = $&vctl_start"
echo "vctl_end = $&vctl_end"
eprint ref fb
.endc
.end
}]
    set handle [open $stem.sp w]
    puts -nonewline $handle $deck
    close $handle
    return [dict create deck $stem.sp first_ref $first_ref band $band vstart $vstart]
}

# ------------------------------------------------------------------------------
# Run and edges
# ------------------------------------------------------------------------------
# ngspice in batch mode from the deck's folder, which holds its own .spiceinit
proc loop::simulate {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set timing [file rootname $deck].cpu
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {
        exec /usr/bin/time -f "%U %S" -o $timing ngspice -b [file tail $deck] > $log 2>@1
    } message]
    cd $here
    if {$status} { error "ngspice failed on $deck: $message" }
    set handle [open $timing]
    lassign [split [string trim [read $handle]]] user system
    close $handle
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^vctl_end = \S} $text]} {
        error "the model run did not finish, see $log"
    }
    return [list $text [expr {$user + $system}]]
}

# rising edge times of each column of an eprint table
proc loop::rising_edges {text names} {
    set edges [dict create]
    set last [dict create]
    foreach name $names { dict set edges $name {}; dict set last $name 0 }
    set table 0
    foreach line [split $text \n] {
        if {[string match {*Results Data*} $line]} { set table 1 }
        if {[string match {*Messages*} $line]} { set table 0 }
        if {!$table} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names] + 1} { continue }
        set time [lindex $fields 0]
        if {![string is double -strict $time]} { continue }
        foreach name $names state [lrange $fields 1 end] {
            set level [string index $state 0]
            if {$level eq "1" && [dict get $last $name] ne "1"} {
                dict lappend edges $name $time
            }
            dict set last $name $level
        }
    }
    return $edges
}

# phase error per reference edge (s) and the lock error over the last five
proc loop::phase_errors {ref fb cycles} {
    if {[llength $ref] < $cycles || [llength $fb] < $cycles} {
        error "missing edges: [llength $ref] ref and [llength $fb] fb for $cycles cycles"
    }
    set errors {}
    for {set edge 0} {$edge < $cycles} {incr edge} {
        lappend errors [expr {[lindex $fb $edge] - [lindex $ref $edge]}]
    }
    set sum 0.0
    foreach value [lrange $errors end-4 end] { set sum [expr {$sum + abs($value)}] }
    return [list $errors [expr {$sum / 5.0}]]
}

# one model run: the deck's setup, reference edges, phase errors, lock error, vctl and CPU time
proc loop::simulate_loop {config} {
    set setup [write_deck $config]
    lassign [simulate [dict get $setup deck]] text cpu
    set edges [rising_edges $text {ref fb}]
    lassign [phase_errors [dict get $edges ref] [dict get $edges fb] [dict get $config cycles]] errors lock_error
    set result [dict create setup $setup ref [dict get $edges ref] errors $errors lock $lock_error cpu $cpu]
    foreach line [split $text \n] {
        if {[regexp {^vctl_(start|end) = (\S+)} $line -> which value]} {
            dict set result vctl_$which $value
        }
    }
    return $result
}

proc loop::run {config} {
    set result [simulate_loop $config]
    set setup [dict get $result setup]
    puts "# [dict get $config mode] mode, N [dict get $config ratio], band [dict get $setup band],\
          vctl preset [format %.6f [dict get $setup vstart]] V"
    set edge 0
    foreach value [dict get $result errors] time [lrange [dict get $result ref] 0 [dict get $config cycles]-1] {
        incr edge
        puts [format "edge %2d  ref %9.4f ns  phase_error_ps = %8.3f" $edge [expr {$time * 1e9}] [expr {$value * 1e12}]]
    }
    foreach which {start end} {
        if {[dict exists $result vctl_$which]} {
            puts [format "vctl_%s_v = %.6f" $which [dict get $result vctl_$which]]
        }
    }
    puts [format "lock_err_ps = %.3f" [expr {[dict get $result lock] * 1e12}]]
    puts [format "cpu_s = %.2f" [dict get $result cpu]]
    return [dict get $result lock]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
proc loop::main {arguments} {
    variable settings
    set config $settings
    foreach name {vdd rfac cfac} {
        set variable SIGNOFF_[string toupper $name]
        if {[info exists ::env($variable)]} { dict set config $name $::env($variable) }
    }
    foreach {option value} $arguments {
        set name [string trimleft $option -]
        if {![dict exists $config $name]} { error "unknown option $option" }
        dict set config $name $value
    }
    if {[dict get $config fit] ne ""} {
        set timing [fitted_timing [dict get $config fit] [dict get $config mode]]
        foreach name {tres blind} {
            if {[dict get $config $name] eq ""} { dict set config $name [dict get $timing $name] }
        }
    }
    run $config
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main $::argv} message]} {
        puts stderr "model_loop.tcl: $message"
        exit 1
    }
}
