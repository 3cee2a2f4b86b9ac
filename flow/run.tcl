set root [file normalize [file join [file dirname [info script]] ..]]
set flow $root/flow

proc fail {message} {
    puts "flow: error: $message"
    exit 1
}

proc tail {file {count 15}} {
    if {[catch {open $file} channel]} { return "" }
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

proc need {file} {
    if {![file exists $file] || [file size $file] == 0} { fail "missing or empty: $file" }
    return $file
}

# number from the first line that matches
proc figure {file pattern} {
    set channel [open [need $file]]
    set text [read $channel]
    close $channel
    if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
        fail "no number for /$pattern/ in $file"
    }
    return $value
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} { fail "$name is not set to a folder" }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $env(SIGNOFF_DIR)/flow]
} else {
    set out $root/build/flow
}
file delete -force $out/orfs
file mkdir $out/orfs
set results $out/orfs/results/sky130hd/fumsine_cal/base

# stock flow
# yosys-abc can hang with a long TMPDIR
set env(TMPDIR) /tmp
set started [clock milliseconds]
cd $out/orfs
if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$flow/config.mk \
        WORK_HOME=$out/orfs NUM_CORES=2 finish >& $out/flow.log}]} {
    puts [tail $out/flow.log]
    fail "the flow stopped, see $out/flow.log"
}
foreach file {6_final.odb 6_final.gds 6_final.spef 6_final.v} { need $results/$file }

# activity of one calibration, gate-level
set cells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
file mkdir $out/power
cd $out/power
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o power.vvp $cells/primitives.v $cells/sky130_fd_sc_hd.v \
        $results/6_final.v $flow/fumsine_cal_power_tb.sv >& bench.log}]
        || [catch {exec vvp -n power.vvp >>& bench.log}]} {
    puts [tail $out/power/bench.log]
    fail "the gate-level power bench failed, see $out/power/bench.log"
}
need $out/power/calibration.vcd

# timing, checks and power
# one openroad session for each Liberty corner, as the corners are judged
set env(FLOW_RESULTS) $results
set env(FLOW_SDC) $flow/fumsine_cal.sdc
set env(FLOW_OUT) $out
set env(FLOW_VCD) $out/power/calibration.vcd
foreach corner {slow fast typical typical_idle hot_idle} {
    set env(FLOW_CORNER) $corner
    if {[catch {exec openroad -no_init -threads 2 -exit $flow/report.tcl >& $out/report_$corner.log}]} {
        puts [tail $out/report_$corner.log]
        fail "the $corner report stopped, see $out/report_$corner.log"
    }
}
set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]

set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [figure $out/report_$corner.log {^report: setup_slack_ns (\S+)$}]
    lappend hold [figure $out/report_$corner.log {^report: hold_slack_ns (\S+)$}]
}
set drc [figure $out/report_typical.log {^report: drc_markers (\S+)$}]
set antenna [figure $out/report_typical.log {^report: antenna_nets (\S+)$}]

package require json

# one part of the Total group of a power report, in W
proc power_part {file part} {
    set channel [open [need $file]]
    set power [json::json2dict [read $channel]]
    close $channel
    if {[catch {dict get $power Total $part} value] || ![string is double -strict $value] || !($value > 0 && $value < 1)} {
        fail "no usable $part power in $file"
    }
    return $value
}

set total [power_part $out/power.json total]

# idle leakage, as a current at each Liberty's own supply
set idle {}
foreach corner {typical_idle hot_idle} {
    set leakage [power_part $out/power_$corner.json leakage]
    set volts [figure $out/report_$corner.log {^report: supply_v (\S+)$}]
    dict set idle $corner uw [expr {$leakage * 1e6}]
    dict set idle $corner ua [expr {$leakage * 1e6 / $volts}]
}

puts "flow: [format %.0f $elapsed] s wall, in $out"
puts "flow: setup slack slow [lindex $setup 0] ns, fast [lindex $setup 1] ns; hold slack slow [lindex $hold 0] ns, fast [lindex $hold 1] ns"
puts "flow: violations are $drc DRC markers of the router's check on the final layout and $antenna nets over the antenna ratio"
puts "flow: power at tt, 320 MHz, with the activity of one calibration from the gate-level bench"
puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
puts "violations = [expr {$drc + $antenna}]"
puts "flow: idle leakage with en low and the clock stopped, from the routed design at tt_025C_1v80 and at ff_100C_1v95, the kit's hottest fast Liberty and the nearest to ff_hot's 1.98 V and 85 C"
puts "power_uw = [format %.1f [expr {$total * 1e6}]]"
puts "idle_uw = [format %.6f [dict get $idle typical_idle uw]]"
puts "idle_ua = [format %.6f [dict get $idle typical_idle ua]]"
puts "idle_hot_uw = [format %.3f [dict get $idle hot_idle uw]]"
puts "idle_hot_ua = [format %.3f [dict get $idle hot_idle ua]]"
