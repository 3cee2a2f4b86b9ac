fumsine drive testbench

.param fclk = 320e6
.param hold = 10
.csparam drive_supply_level = {vccd}
.csparam drive_hold_clocks = {hold}

* supplies
vvccd vccd 0 {vccd}
vbench vbench 0 {vccd}

* clock through 50 ohm, rising edges at 1.05 ns + m / fclk
vclk clock 0 pulse(0 {vccd} 1n 100p 100p {0.5 / fclk - 100p} {1 / fclk})
rclk clock clk 50

* run from a logic buffer, released 0.3 ns after clock edge hold
vrun runin 0 pwl(0 0 {1.35n + hold / fclk} 0 {1.45n + hold / fclk} {vccd})
xrun runin 0 0 vbench vbench run sky130_fd_sc_hd__buf_2

xdrive clk run 0 p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vccd 0 fumsine_drive

.include $ROOT/benches/common/drive_load.spice

.control
set num_threads=1
save p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vvccd#branch

* 320 MHz
* The clock runs with run low from the first edge, and the gates must not move until
* the counter counts from clock edge hold + 1. They follow half a clock later. Each
* state is sampled 0.5 ns after the next rising edge, near the middle of the state at
* every corner, and the timing window is the second output period.
tran 20p 136.1n
let drive_vccd = drive_supply_level
let drive_tclk = 1 / 320e6
let drive_hold_from = 1.55e-9 + drive_tclk
let drive_first = 1.55e-9 + (drive_hold_clocks + 2) * drive_tclk
let drive_states = 32
let drive_t0 = 1.55e-9 + (drive_hold_clocks + 17) * drive_tclk
source $ROOT/meas/drive_sequence.ctl
source $ROOT/meas/drive_timing.ctl

* one output period
let supply_current = -vvccd#branch
let supply_start = drive_t0
let supply_end = drive_t0 + 16 * drive_tclk
source $ROOT/meas/supply.ctl
let idd_ua = supply_ma * 1000
print idd_ua

* whole clocks with run low, from edge 1 to edge hold
let supply_start = 1.05e-9 + drive_tclk
let supply_end = 1.05e-9 + drive_hold_clocks * drive_tclk
source $ROOT/meas/supply.ctl
let idd_hold_ua = supply_ma * 1000
print idd_hold_ua

* 16 MHz
alterparam fclk = 16e6
reset
tran 1n 2689.2n
let drive_vccd = drive_supply_level
let drive_tclk = 1 / 16e6
let drive_hold_from = 1.55e-9 + drive_tclk
let drive_first = 1.55e-9 + (drive_hold_clocks + 2) * drive_tclk
let drive_states = 32
let drive_t0 = 1.55e-9 + (drive_hold_clocks + 17) * drive_tclk
source $ROOT/meas/drive_sequence.ctl
source $ROOT/meas/drive_timing.ctl
quit 0
.endc

.end
