#!/usr/bin/env tclsh
# usage: tclsh benches/logic/run.tcl
#
# The logic bench: the calibration logic inside the model under Verilator,
# with the model's typical parameters from model/params_tt.txt, and the
# reset test in Icarus. Works in SIGNOFF_DIR, or in build/logic-bench.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches common verilate.tcl]

proc fail {message} {
    puts stderr "logic: error: $message"
    exit 1
}

# the one "name = integer" line of a log
proc count_in {log name} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $values] != 2} { fail "$log prints $name [expr {[llength $values] / 2}] times, not once" }
    set value [lindex $values 1]
    if {![string is integer -strict $value]} { fail "$log: $name is not a count: $value" }
    return $value
}

if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic-bench]
}
file mkdir $folder
set params [file join $root model params_tt.txt]
if {![file readable $params]} { fail "cannot read $params" }

# calibration around the model
if {[catch {verilate $root fumsine_cal_model_tb [file join $folder verilator] \
                rtl/fumsine_cal.sv model/fumsine_model.sv tests/logic/fumsine_cal_model_tb.sv} bench]} {
    fail $bench
}
set log [file join $folder model_bench.log]
if {[catch {exec sh -c "cd '$folder' && '$bench' +model_params='$params' > '$log' 2>&1"}]} {
    fail "the bench around the model stopped (see $log)"
}
set failures [count_in $log failures]

# reset test
# the sequence with a free clock and with the top's clock gate, then en
# high from power-up; each run prints its own count
set program [file join $folder reset.vvp]
set log [file join $folder reset_build.log]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $program [file join $root rtl fumsine_cal.sv] \
                [file join $root tests logic fumsine_cal_reset_tb.sv] > $log 2>@1}]} {
    fail "iverilog could not build the reset test (see $log)"
}
set unknowns 0
foreach {run plusarg} {free_clock {} clock_gate +clock_gate power_up +power_up} {
    set log [file join $folder reset_$run.log]
    if {[catch {exec sh -c "vvp -n '$program' $plusarg > '$log' 2>&1"}]} {
        fail "the reset test stopped in its $run run (see $log)"
    }
    incr unknowns [count_in $log reset_unknowns]
}

# the power-up run tests nothing unless the outputs were unknown before en fell
set log [file join $folder reset_power_up.log]
set power_up_unknowns [count_in $log power_up_unknowns]
if {$power_up_unknowns < 1} { fail "no output was unknown before the falling en (see $log)" }

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
puts "power_up_unknowns = $power_up_unknowns"
