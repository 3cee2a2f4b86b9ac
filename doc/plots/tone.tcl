#!/usr/bin/env tclsh
# usage: tclsh doc/plots/tone.tcl BENCH PERIOD_NS SFDR_LIMIT_DB RUN_FOLDER OUTPUT.png RUN ?END_NS?

if {$argc != 6 && $argc != 7} {
    puts stderr "usage: tclsh doc/plots/tone.tcl BENCH PERIOD_NS SFDR_LIMIT_DB RUN_FOLDER OUTPUT.png RUN ?END_NS?"
    exit 2
}
lassign $argv bench period limit folder output run end_ns

proc fail {message} {
    global bench
    puts stderr "$bench plot: $message"
    exit 1
}

if {![string is double -strict $period] || $period <= 0} {
    fail "the period must be a positive number of ns"
}
if {![string is double -strict $limit] || $limit <= 0} {
    fail "the SFDR limit must be a positive number of dB"
}
if {$end_ns ne "" && (![string is double -strict $end_ns] || $end_ns <= 0)} {
    fail "the end must be a positive number of ns"
}
set wave [file join $folder ${bench}_wave]
set spectrum [file join $folder ${bench}_spectrum.txt]
foreach path [list $wave $spectrum] {
    if {![file readable $path]} {
        fail "no $path"
    }
}

# two periods of the waveform that end at END_NS, or at the end of the
# run, in ns and mV
set handle [open $wave r]
set samples {}
while {[gets $handle line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 2 || ![string is double -strict [lindex $fields 0]]} continue
    lappend samples [lindex $fields 0] [lindex $fields 1]
}
close $handle
if {[llength $samples] < 200} {
    fail "too few samples in $wave"
}
set end [lindex $samples end-1]
if {$end_ns ne ""} {
    if {1e-9 * $end_ns > $end * (1 + 1e-9)} {
        fail "the run ends before $end_ns ns"
    }
    set end [expr {1e-9 * $end_ns}]
}
set start [expr {$end - 2e-9 * $period}]

# harmonic levels as printed by ngspice: index, the plot's scale, value
set handle [open $spectrum r]
set levels {}
while {[gets $handle line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 3 && [string is integer -strict [lindex $fields 0]] \
            && [string is double -strict [lindex $fields 2]]} {
        lappend levels [lindex $fields 0] [lindex $fields 2]
    }
}
close $handle
# the fifth-harmonic mode's spectrum holds multiples 0 to 21 of fclk/16,
# with the tone at the 5th
if {$bench eq "bandpass"} {
    set count 22
    set tone 5
    set axis "multiple of fclk/16"
    set legend "in-band spur limit (1 to 13 but 5 and 11)"
    set ticks 2
} else {
    set count 18
    set tone 1
    set axis "harmonic"
    set legend "SFDR limit (H2 to H13)"
    set ticks 1
}
if {[llength $levels] != 2 * $count} {
    fail "expected levels 0 to [expr {$count - 1}] in $spectrum"
}

set dir [file normalize [file join $folder tmp_plot]]
file mkdir $dir
set data [file join $dir wave.dat]
set handle [open $data w]
foreach {time value} $samples {
    if {$time >= $start && $time <= $end * (1 + 1e-12)} {
        puts $handle [format "%.4f %.4f" [expr {($time - $start) * 1e9}] [expr {$value * 1e3}]]
    }
}
close $handle
set bars [file join $dir harmonics.dat]
set handle [open $bars w]
foreach {index value} $levels {
    if {$index >= 1 && $index != $tone} {
        puts $handle "$index $value"
    }
}
close $handle

set title "$bench: $run"
set script [file join $dir plot.gp]
set handle [open $script w]
puts $handle "set terminal pngcairo size 900,420 font 'DejaVu Sans,9'
set output '$output'
set multiplot layout 1,2 title '$title' noenhanced
set xlabel 'time (ns)'
set ylabel 'outp - outn (mV)'
set grid
plot '$data' using 1:2 with lines lw 1.5 notitle
set xlabel '$axis'
set ylabel 'level (dBc)'
set xrange \[0:$count\]
set yrange \[-100:0\]
set xtics $ticks
plot '$bars' using 1:(-100):(0):(\$2 + 100) with vectors nohead lw 4 notitle, -$limit with lines dt 2 title '$legend'
unset multiplot"
close $handle
if {[catch {exec gnuplot $script} message]} {
    fail "gnuplot: $message"
}
puts "$bench plot: wrote $output"
