fumsine drive scrambler testbench

.param fclk = 320e6
.csparam scrambler_supply_level = {vccd}

* supplies
vvccd vccd 0 {vccd}
vbench vbench 0 {vccd}

* clock through 50 ohm, rising edges at 1.05 ns + m / fclk
vclk clock 0 pulse(0 {vccd} 1n 100p 100p {0.5 / fclk - 100p} {1 / fclk})
rclk clock clk 50

* run and fifth from logic buffers, released 0.3 ns after clock edge 2
vrun runin 0 pwl(0 0 {1.35n + 2 / fclk} 0 {1.45n + 2 / fclk} {vccd})
xrun runin 0 0 vbench vbench run sky130_fd_sc_hd__buf_2
xfifth runin 0 0 vbench vbench fifth sky130_fd_sc_hd__buf_2
cw_fifth fifth 0 10f

xdrive clk run fifth p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vccd 0 fumsine_drive

.include $ROOT/benches/common/drive_load.spice

* The bench reads logic levels only, so it runs with looser settings than the
* project's. The count was the same with a 20 ps step and the project's settings.
.option reltol=1e-3 bypass=1

.control
set num_threads=1
save p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7

* the reset state and one output period in the fifth mode
tran 100p 64.1n
let drive_vccd = scrambler_supply_level
let drive_tclk = 1 / 320e6
compose drive_phases values 1 3 0 10 13 7 4 6
let drive_hold_from = 1.55e-9 + drive_tclk
let drive_hold_to = 1.35e-9 + 2 * drive_tclk
let drive_first = 1.55e-9 + 4 * drive_tclk
let drive_states = 16
source $ROOT/meas/drive_sequence.ctl
quit 0
.endc

.end
