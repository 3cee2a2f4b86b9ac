# one Liberty corner per session, as sign-off times them. run.tcl reads
# the lines that begin with "report:"
set results $env(FLOW_RESULTS)
set corner $env(FLOW_CORNER)
set lib $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set views {slow ss_n40C_1v60 fast ff_n40C_1v95 typical tt_025C_1v80
    typical_idle tt_025C_1v80 hot_idle ff_100C_1v95}

read_db $results/6_final.odb
read_liberty $lib/sky130_fd_sc_hd__[dict get $views $corner].lib
read_spef $results/6_final.spef

# idle leakage
# With en low the clock gate upstream stops clk, so the idle sessions read
# no constraints and hold every input low. Only the leakage part is used.
if {[string match *_idle $corner]} {
    set_power_activity -input -density 0 -duty 0
    regexp {_(\d)v(\d+)$} [dict get $views $corner] -> volts hundredths
    puts "report: supply_v $volts.$hundredths"
    report_power
    report_power -format json > $env(FLOW_OUT)/power_$corner.json
    exit
}

read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]

if {$corner ne "typical"} {
    check_setup -verbose
    report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
    report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
    report_checks -path_delay min_max -format end -group_path_count 40 -slack_max 0.3
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    puts "report: setup_slack_ns [format %.4f [worst_slack -max]]"
    puts "report: hold_slack_ns [format %.4f [worst_slack -min]]"
    exit
}

# routing and antenna checks of the final layout, fill included
drt::check_drc -output_file $env(FLOW_OUT)/final_drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} { error "check_drc left no markers" }
puts "report: drc_markers [$category getMarkerCount]"
puts "report: antenna_nets [check_antennas -report_file $env(FLOW_OUT)/final_antennas.rpt]"

# power over one calibration, from the gate-level bench's VCD
read_vcd -scope fumsine_cal_power_tb/dut $env(FLOW_VCD)
report_activity_annotation
report_power
report_power -format json > $env(FLOW_OUT)/power.json
