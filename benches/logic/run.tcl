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
set program [file join $folder reset.vvp]
set log [file join $folder reset.log]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $program [file join $root rtl fumsine_cal.sv] \
                [file join $root tests logic fumsine_cal_reset_tb.sv] > $log 2>@1}]} {
    fail "iverilog could not build the reset test (see $log)"
}
if {[catch {exec sh -c "vvp -n '$program' >> '$log' 2>&1"}]} {
    fail "the reset test stopped (see $log)"
}
set unknowns [count_in $log reset_unknowns]

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
