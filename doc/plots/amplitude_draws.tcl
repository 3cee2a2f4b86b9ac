#!/usr/bin/env tclsh
# usage: tclsh doc/plots/amplitude_draws.tcl MC_FOLDER OUTPUT.png RUN
#
# Amplitude error of the 20 MHz tone over the draws of make model-mc at
# code 32 (before trim) and at the held code (after trim), each corner.

if {$argc != 3} {
    puts stderr "usage: tclsh doc/plots/amplitude_draws.tcl MC_FOLDER OUTPUT.png RUN"
    exit 2
}
lassign $argv folder output run

proc fail {message} {
    puts stderr "amplitude plot: $message"
    exit 1
}

set dir [file normalize [file join $folder tmp_plot]]
file mkdir $dir
set plots {}
foreach corner {tt ss_cold ff_hot} {
    set path [file join $folder draws_$corner.csv]
    if {![file readable $path]} { fail "no $path" }
    set channel [open $path r]
    if {[gets $channel header] < 0 || $header ne "draw,code,sat,before_mvpp,after_mvpp,sfdr_db"} {
        fail "$path: unexpected header"
    }
    set data [file join $dir amplitude_$corner.dat]
    set out [open $data w]
    set count 0
    while {[gets $channel line] >= 0} {
        lassign [split $line ,] - - - before after -
        if {![string is double -strict $before] || ![string is double -strict $after]} { fail "$path: $line" }
        puts $out [format "%.4f %.4f" [expr {100.0 * ($before / 400.0 - 1.0)}] [expr {100.0 * ($after / 400.0 - 1.0)}]]
        incr count
    }
    close $channel
    close $out
    if {$count == 0} { fail "$path has no draws" }
    lappend plots "'$data' using (0.25 * floor(\$1 / 0.25 + 0.5)):(1.0) smooth frequency with steps title '$corner, code 32' noenhanced"
    lappend plots "'$data' using (0.25 * floor(\$2 / 0.25 + 0.5)):(1.0) smooth frequency with steps lw 2 title '$corner, held code' noenhanced"
}

set script [file join $dir amplitude.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 720,420 font 'DejaVu Sans,9'
set output '$output'
set title \"Amplitude error of the 20 MHz tone over the draws\\n$run\" noenhanced
set xlabel 'fundamental against 400 mV peak-to-peak (%), 0.25 % bins'
set ylabel 'draws'
set grid
set key outside right
plot [join $plots {, }]"
close $channel
if {[catch {exec gnuplot $script 2>@1} message]} { fail "gnuplot: $message" }
puts "amplitude plot: wrote $output"
