drive latch margin, two late inputs, the later one first
* tap_q1 120 ps late in the clock of edge 2, tap_qn6 80 ps late in that of edge 7
* expect latch_margin_ns 0.04 0.002
vclkp clkp 0 pulse(0 1.8 0.95n 100p 100p 0.4n 1n)
vclkn clkn 0 pulse(1.8 0 0.9n 100p 100p 0.4n 1n)
vtap_q0 tap_q0 0 pulse(0 1.8 1200p 100p 100p 7900p 16n)
vtap_qn0 tap_qn0 0 pulse(1.8 0 1200p 100p 100p 7900p 16n)
vtap_q1 tap_q1 0 pulse(0 1.8 2320p 100p 100p 7900p 16n)
vtap_qn1 tap_qn1 0 pulse(1.8 0 2200p 100p 100p 7900p 16n)
vtap_q2 tap_q2 0 pulse(0 1.8 3200p 100p 100p 7900p 16n)
vtap_qn2 tap_qn2 0 pulse(1.8 0 3200p 100p 100p 7900p 16n)
vtap_q3 tap_q3 0 pulse(0 1.8 4200p 100p 100p 7900p 16n)
vtap_qn3 tap_qn3 0 pulse(1.8 0 4200p 100p 100p 7900p 16n)
vtap_q4 tap_q4 0 pulse(0 1.8 5200p 100p 100p 7900p 16n)
vtap_qn4 tap_qn4 0 pulse(1.8 0 5200p 100p 100p 7900p 16n)
vtap_q5 tap_q5 0 pulse(0 1.8 6200p 100p 100p 7900p 16n)
vtap_qn5 tap_qn5 0 pulse(1.8 0 6200p 100p 100p 7900p 16n)
vtap_q6 tap_q6 0 pulse(0 1.8 7200p 100p 100p 7900p 16n)
vtap_qn6 tap_qn6 0 pulse(1.8 0 7280p 100p 100p 7900p 16n)
vtap_q7 tap_q7 0 pulse(0 1.8 8200p 100p 100p 7900p 16n)
vtap_qn7 tap_qn7 0 pulse(1.8 0 8200p 100p 100p 7900p 16n)
.control
set num_threads=1
tran 5p 20n
let drive_vccd = 1.8
let drive_tclk = 1e-9
let margin_from = 0.5e-9
let margin_clocks = 16
source $ROOT/meas/drive_margin.ctl
quit 0
.endc
.end
