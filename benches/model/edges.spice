Model block bench: drive gate edges at 320 MHz

.param fclk = 320e6
.csparam gate_supply = {vccd}

* supplies
vvccd vccd 0 {vccd}
vbench vbench 0 {vccd}
vdrain drain 0 {vdd - 0.1}
vtail tail 0 0.8

* clock through 50 ohm as in the whole circuit, rising edges at 1.05 ns + m / fclk
vclk clock 0 pulse(0 {vccd} 1n 100p 100p {0.5 / fclk - 100p} {1 / fclk})
rclk clock clk 50

* run from a logic buffer, released 0.3 ns after clock edge 0
vrun runin 0 pwl(0 0 1.35n 0 1.45n {vccd})
xrun runin 0 0 vbench vbench run sky130_fd_sc_hd__clkbuf_2
cw_run run 0 10f

xdrive clk run 0 p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vccd 0 fumsine_drive

* switch gates as in the array, the active fingers following the tap weight
* (1, 3, 4, 5, 5, 4, 3, 1) with source at the tail and drain at the output
* level, the rest dummies with source and drain at ground
xswp0a drain p0 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xswp0d 0 p0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xswn0a drain n0 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xswn0d 0 n0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xswp1a drain p1 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
xswp1d 0 p1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xswn1a drain n1 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
xswn1d 0 n1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xswp2a drain p2 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xswp2d 0 p2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xswn2a drain n2 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xswn2d 0 n2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xswp3a drain p3 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xswn3a drain n3 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xswp4a drain p4 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xswn4a drain n4 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xswp5a drain p5 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xswp5d 0 p5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xswn5a drain n5 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xswn5d 0 n5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xswp6a drain p6 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
xswp6d 0 p6 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xswn6a drain n6 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
xswn6d 0 n6 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xswp7a drain p7 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xswp7d 0 p7 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xswn7a drain n7 tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xswn7d 0 n7 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4

* gate wire estimates, drive to array
cw_p0 p0 0 10f
cw_n0 n0 0 10f
cw_p1 p1 0 10f
cw_n1 n1 0 10f
cw_p2 p2 0 10f
cw_n2 n2 0 10f
cw_p3 p3 0 10f
cw_n3 n3 0 10f
cw_p4 p4 0 10f
cw_n4 n4 0 10f
cw_p5 p5 0 10f
cw_n5 n5 0 10f
cw_p6 p6 0 10f
cw_n6 n6 0 10f
cw_p7 p7 0 10f
cw_n7 n7 0 10f

.control
set num_threads=1
save clk vccd p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7

* The counter leaves reset at clock edge 1, and the window of one output
* period starts at edge 4.
let edge_tclk = 1 / 320e6
let edge_periods = 1
let edge_t0 = 1.05e-9 + 4 * edge_tclk
let edge_stop = edge_t0 + (16 * edge_periods + 0.75) * edge_tclk

* A 10 ps step limit keeps the slews within 2.5 ps and the delays within
* 0.5 ps of a 5 ps run at tt, where a 50 ps limit tripled the slews.
tran 10p $&edge_stop 0 10p
let edge_clock = v(clk)
let edge_vccd = gate_supply
source $ROOT/meas/model_edges.ctl

set print_name = edge_delay
let print_values = edge_delay
let print_columns = 4
let print_first = 0
source $ROOT/meas/model_print.ctl

set print_name = edge_slew
let print_values = edge_slew
source $ROOT/meas/model_print.ctl

* the gates swing to the drive's own rail
set print_name = gate_high
let print_values = mean(v(vccd))
let print_columns = 1
source $ROOT/meas/model_print.ctl

let delay_ps = mean(edge_delay) * 1e12
let slew_ps = mean(edge_slew) * 1e12
print delay_ps slew_ps
quit 0
.endc

.end
