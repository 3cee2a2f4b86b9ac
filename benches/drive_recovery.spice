fumsine drive recovery testbench

.param fclk = 320e6
.csparam recovery_supply_level = {vccd}
.csparam recovery_clock_period = {1 / fclk}

* supplies
vvccd vccd 0 {vccd}
vbench vbench 0 {vccd}

* clock, low at time zero, rising edges at 1.05 ns + m / fclk
vclk clock 0 pulse(0 {vccd} 1n 100p 100p {0.5 / fclk - 100p} {1 / fclk})

* run high from time zero
vrun runin 0 {vccd}

* one drive started in state s0..s7 (q0 first)
* Each copy has its own 50 ohm clock feed, run buffer and gate load, so the copies
* share only ideal sources and run as three separate benches in one transient.
.subckt recovery_drive clock runin vccd vbench s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0
rclk clock clk 50
xrun runin 0 0 vbench vbench run sky130_fd_sc_hd__buf_2
xdrive clk run 0 p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vccd 0 fumsine_drive
.include $ROOT/benches/common/drive_load.spice

* start state
* Each counter flop's slave latch keeps Q on a_1108_47# and its inverse on a_1283_21#,
* and holds them while the clock is low, so the operating point with these nodes set
* is the counter sitting in the start state before the first rising edge.
.ic v(xdrive.xff0.a_1108_47#)={vccd * s0} v(xdrive.xff0.a_1283_21#)={vccd * (1 - s0)}
.ic v(xdrive.xff1.a_1108_47#)={vccd * s1} v(xdrive.xff1.a_1283_21#)={vccd * (1 - s1)}
.ic v(xdrive.xff2.a_1108_47#)={vccd * s2} v(xdrive.xff2.a_1283_21#)={vccd * (1 - s2)}
.ic v(xdrive.xff3.a_1108_47#)={vccd * s3} v(xdrive.xff3.a_1283_21#)={vccd * (1 - s3)}
.ic v(xdrive.xff4.a_1108_47#)={vccd * s4} v(xdrive.xff4.a_1283_21#)={vccd * (1 - s4)}
.ic v(xdrive.xff5.a_1108_47#)={vccd * s5} v(xdrive.xff5.a_1283_21#)={vccd * (1 - s5)}
.ic v(xdrive.xff6.a_1108_47#)={vccd * s6} v(xdrive.xff6.a_1283_21#)={vccd * (1 - s6)}
.ic v(xdrive.xff7.a_1108_47#)={vccd * s7} v(xdrive.xff7.a_1283_21#)={vccd * (1 - s7)}
.ends

* start states
* The two that take longest (13 clocks) and one from a lock-up loop of the plain
* counter (D0 = Q_N7). Each copy is named after its start state.
xs01100100 clock runin vccd vbench recovery_drive s1=1 s2=1 s5=1
xs10011011 clock runin vccd vbench recovery_drive s0=1 s3=1 s4=1 s6=1 s7=1
xs10100000 clock runin vccd vbench recovery_drive s0=1 s2=1

* The bench reads logic levels only, so it runs with looser settings than the
* project's. The counts were the same with a 20 ps step and the project's settings.
.option reltol=1e-3 bypass=1

.control
set num_threads=1
foreach start 01100100 10011011 10100000
  foreach tap 0 1 2 3 4 5 6 7
    save xs{$start}.p$tap xs{$start}.n$tap
  end
end

* 33 states leave room for a count one past a whole cycle
tran 500p 102n
let recovery_vccd = recovery_supply_level
let recovery_tclk = recovery_clock_period

* each state 0.5 ns after the next rising edge, as in the drive bench
let recovery_first = 1.55e-9
let recovery_states = 33
foreach start 01100100 10011011 10100000
  foreach tap 0 1 2 3 4 5 6 7
    let p$tap = v(xs{$start}.p$tap)
    let n$tap = v(xs{$start}.n$tap)
  end
  set recovery_start = "$start"
  source $ROOT/meas/drive_recovery.ctl
end
quit 0
.endc

.end
