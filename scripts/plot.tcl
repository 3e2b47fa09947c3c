#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# plot.tcl  --  small PNG plots for the datasheet
# ------------------------------------------------------------------------------
# usage: plot.tcl tuning POINTS OUT.png TITLE
#        plot.tcl lock SETTLING CHECK MODEL OUT.png TITLE

proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    exec gnuplot << $script
}

proc require {path} {
    if {![file exists $path] || [file size $path] == 0} {
        error "missing or empty input: $path"
    }
}

proc tuning {points out title} {
    require $points
    set plots {}
    for {set band 0} {$band < 16} {incr band} {
        lappend plots "'$points' using (\$1 == $band ? \$2 : 1/0):3 with linespoints lw 1 pt 7 ps 0.4 notitle"
    }
    gnuplot "set terminal pngcairo size 640,420 font ',10'
set output '$out'
set title '$title'
set xlabel 'vctl (V)'
set ylabel 'frequency (GHz)'
set grid
set key off
plot [join $plots {, }]
"
}

proc lock {settling check model out title} {
    require $settling
    require $check
    require $model
    gnuplot "set terminal pngcairo size 640,420 font ',10'
set output '$out'
set title '$title'
set xlabel 'reference cycle'
set ylabel 'phase error, fb after ref (ps)'
set grid
set key top right
plot '$settling' using 1:2 with linespoints pt 7 ps 0.5 title 'settling run, oscillator and dividers fitted', \\
     '$check' using 1:2 with linespoints pt 5 ps 0.6 title 'transistors alone', \\
     '$model' using 1:2 with lines lw 1.5 title 'behavioural model'
"
}

if {[catch {
    switch -- [lindex $argv 0] {
        tuning { tuning {*}[lrange $argv 1 end] }
        lock { lock {*}[lrange $argv 1 end] }
        default { error "unknown plot [lindex $argv 0]" }
    }
} message]} {
    puts stderr "plot: $message"
    exit 1
}
