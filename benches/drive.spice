fumsine drive testbench

.param fclk = 320e6
.param hold = 10
.param mode = 0
.csparam drive_supply_level = {vccd}
.csparam drive_hold_clocks = {hold}

* supplies
vvccd vccd 0 {vccd}
vbench vbench 0 {vccd}

* clock through 50 ohm, rising edges at 1.05 ns + m / fclk
vclk clock 0 pulse(0 {vccd} 1n 100p 100p {0.5 / fclk - 100p} {1 / fclk})
rclk clock clk 50

* run and fifth from logic buffers, released 0.3 ns after clock edge hold
vrun runin 0 pwl(0 0 {1.35n + hold / fclk} 0 {1.45n + hold / fclk} {vccd})
xrun runin 0 0 vbench vbench run sky130_fd_sc_hd__buf_2
vfifth fifthin 0 pwl(0 0 {1.35n + hold / fclk} 0 {1.45n + hold / fclk} {vccd * mode})
xfifth fifthin 0 0 vbench vbench fifth sky130_fd_sc_hd__buf_2
cw_fifth fifth 0 10f

xdrive clk run fifth p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vccd 0 fumsine_drive

.include $ROOT/benches/common/drive_load.spice

.control
set num_threads=1
save p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vvccd#branch xdrive.clkp xdrive.clkn
foreach tap 0 1 2 3 4 5 6 7
  save xdrive.tap_q$tap xdrive.tap_qn$tap
end

* 320 MHz, fundamental
* The clock runs with run low from the first edge, and the gates must not move until
* the counter counts from clock edge hold + 1. They follow half a clock later. Each
* state is sampled 0.5 ns after the next rising edge, near the middle of the state at
* every corner, and the timing window is the second output period.
tran 20p 136.1n
let drive_vccd = drive_supply_level
let drive_tclk = 1 / 320e6
let drive_phases = vector(8)
let drive_hold_from = 1.55e-9 + drive_tclk
let drive_first = 1.55e-9 + (drive_hold_clocks + 2) * drive_tclk
let drive_hold_to = drive_first - drive_tclk
let drive_states = 32
let drive_t0 = 1.55e-9 + (drive_hold_clocks + 17) * drive_tclk
source $ROOT/meas/drive_sequence.ctl
source $ROOT/meas/drive_timing.ctl

* latch margin over the launch edges of one output period
let clkp = v(xdrive.clkp)
let clkn = v(xdrive.clkn)
foreach tap 0 1 2 3 4 5 6 7
  let tap_q$tap = v(xdrive.tap_q$tap)
  let tap_qn$tap = v(xdrive.tap_qn$tap)
end
let margin_from = 1.05e-9 + (drive_hold_clocks + 16) * drive_tclk - drive_tclk / 4
let margin_clocks = 16
source $ROOT/meas/drive_margin.ctl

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

set fundamental_sequence = "$&sequence_errors"
set fundamental_duty = "$&duty_err_ps"
set fundamental_pn_skew = "$&pn_skew_ps"
set fundamental_tap_skew = "$&tap_skew_ps"
set fundamental_cross = "$&cross_pct"
set fundamental_margin = "$&latch_margin_ns"
set fundamental_idd = "$&idd_ua"

* 320 MHz, fifth harmonic
* The hold with run low was checked above and its routing is the fundamental one, so
* this run holds for two clocks only. The hold window ends at the run edge, where
* taps 3 and 4 move to the fifth mode's reset state.
alterparam hold = 2
alterparam mode = 1
reset
tran 20p 111.1n
let drive_vccd = drive_supply_level
let drive_tclk = 1 / 320e6
compose drive_phases values 1 3 0 10 13 7 4 6
let drive_hold_from = 1.55e-9 + drive_tclk
let drive_hold_to = 1.35e-9 + 2 * drive_tclk
let drive_first = 1.55e-9 + 4 * drive_tclk
let drive_states = 32
let drive_t0 = 1.55e-9 + 19 * drive_tclk
source $ROOT/meas/drive_sequence.ctl
source $ROOT/meas/drive_timing.ctl

let clkp = v(xdrive.clkp)
let clkn = v(xdrive.clkn)
foreach tap 0 1 2 3 4 5 6 7
  let tap_q$tap = v(xdrive.tap_q$tap)
  let tap_qn$tap = v(xdrive.tap_qn$tap)
end
let margin_from = 1.05e-9 + 18 * drive_tclk - drive_tclk / 4
let margin_clocks = 16
source $ROOT/meas/drive_margin.ctl

let supply_current = -vvccd#branch
let supply_start = drive_t0
let supply_end = drive_t0 + 16 * drive_tclk
source $ROOT/meas/supply.ctl
let idd_ua = supply_ma * 1000
print idd_ua

* both modes at 320 MHz
let fifth_sequence_errors = sequence_errors
let fifth_duty_err_ps = duty_err_ps
let fifth_pn_skew_ps = pn_skew_ps
let fifth_tap_skew_ps = tap_skew_ps
let fifth_cross_pct = cross_pct
let fifth_latch_margin_ns = latch_margin_ns
let fifth_idd_ua = idd_ua
let fundamental_sequence_errors = $fundamental_sequence
let fundamental_duty_err_ps = $fundamental_duty
let fundamental_pn_skew_ps = $fundamental_pn_skew
let fundamental_tap_skew_ps = $fundamental_tap_skew
let fundamental_cross_pct = $fundamental_cross
let fundamental_latch_margin_ns = $fundamental_margin
let fundamental_idd_ua = $fundamental_idd
print fundamental_sequence_errors fundamental_duty_err_ps fundamental_pn_skew_ps fundamental_tap_skew_ps fundamental_cross_pct fundamental_latch_margin_ns fundamental_idd_ua
print fifth_sequence_errors fifth_duty_err_ps fifth_pn_skew_ps fifth_tap_skew_ps fifth_cross_pct fifth_latch_margin_ns fifth_idd_ua
let sequence_errors = max(fundamental_sequence_errors, fifth_sequence_errors)
let duty_err_ps = max(fundamental_duty_err_ps, fifth_duty_err_ps)
let pn_skew_ps = max(fundamental_pn_skew_ps, fifth_pn_skew_ps)
let tap_skew_ps = max(fundamental_tap_skew_ps, fifth_tap_skew_ps)
let cross_pct = min(fundamental_cross_pct, fifth_cross_pct)
let latch_margin_ns = min(fundamental_latch_margin_ns, fifth_latch_margin_ns)
let idd_ua = max(fundamental_idd_ua, fifth_idd_ua)
print sequence_errors duty_err_ps pn_skew_ps tap_skew_ps cross_pct latch_margin_ns idd_ua

* 16 MHz, fundamental
* The scrambler's pass gates are static and the latch margin grows with the clock
* period, so the fifth mode at 16 MHz would add nothing that the 320 MHz run lacks.
alterparam fclk = 16e6
alterparam hold = 10
alterparam mode = 0
reset
tran 1n 2689.2n
let drive_vccd = drive_supply_level
let drive_tclk = 1 / 16e6
let drive_phases = vector(8)
let drive_hold_from = 1.55e-9 + drive_tclk
let drive_first = 1.55e-9 + (drive_hold_clocks + 2) * drive_tclk
let drive_hold_to = drive_first - drive_tclk
let drive_states = 32
let drive_t0 = 1.55e-9 + (drive_hold_clocks + 17) * drive_tclk
source $ROOT/meas/drive_sequence.ctl
source $ROOT/meas/drive_timing.ctl
quit 0
.endc

.end
