#!/usr/bin/env tclsh
# usage: tclsh doc/plots/trim_curve.tcl MC_FOLDER OUTPUT.png RUN
#
# Trim current into the array against code at tt, ss_cold and ff_hot, from
# the block benches of make model-mc.

if {$argc != 3} {
    puts stderr "usage: tclsh doc/plots/trim_curve.tcl MC_FOLDER OUTPUT.png RUN"
    exit 2
}
lassign $argv folder output run

proc fail {message} {
    puts stderr "trim plot: $message"
    exit 1
}

set dir [file normalize [file join $folder tmp_plot]]
file mkdir $dir
set plots {}
foreach corner {tt ss_cold ff_hot} {
    set path [file join $folder nominal_$corner spec model_blocks $corner model_params.txt]
    if {![file readable $path]} { fail "no $path" }
    set channel [open $path r]
    set current [dict create]
    while {[gets $channel line] >= 0} {
        if {[lindex $line 0] eq "trim_current" && [lindex $line 2] == 0} {
            dict set current [lindex $line 1] [lindex $line 3]
        }
    }
    close $channel
    if {[dict size $current] != 64} { fail "$path has [dict size $current] trim codes, not 64" }
    set data [file join $dir trim_$corner.dat]
    set channel [open $data w]
    for {set code 0} {$code < 64} {incr code} {
        puts $channel [format "%d %.5f" $code [expr {1e6 * [dict get $current $code]}]]
    }
    close $channel
    lappend plots "'$data' using 1:2 with linespoints pt 7 ps 0.4 title '$corner' noenhanced"
}

set script [file join $dir trim.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 720,420 font 'DejaVu Sans,9'
set output '$output'
set title \"Trim current into the array\\n$run\" noenhanced
set xlabel 'trim code (half-LSB leg off)'
set ylabel 'ix (uA), iref 10 uA'
set grid
set key left top
set xrange \[0:63\]
plot [join $plots {, }]"
close $channel
if {[catch {exec gnuplot $script 2>@1} message]} { fail "gnuplot: $message" }
puts "trim plot: wrote $output"
