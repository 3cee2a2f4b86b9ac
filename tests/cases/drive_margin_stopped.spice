drive latch margin, the counter does not move
* expect-fail drive_margin: error: no tap input moves
vclkp clkp 0 pulse(0 1.8 0.95n 100p 100p 0.4n 1n)
vclkn clkn 0 pulse(1.8 0 0.9n 100p 100p 0.4n 1n)
vtap_q0 tap_q0 0 0
vtap_qn0 tap_qn0 0 1.8
vtap_q1 tap_q1 0 0
vtap_qn1 tap_qn1 0 1.8
vtap_q2 tap_q2 0 0
vtap_qn2 tap_qn2 0 1.8
vtap_q3 tap_q3 0 0
vtap_qn3 tap_qn3 0 1.8
vtap_q4 tap_q4 0 0
vtap_qn4 tap_qn4 0 1.8
vtap_q5 tap_q5 0 0
vtap_qn5 tap_qn5 0 1.8
vtap_q6 tap_q6 0 0
vtap_qn6 tap_qn6 0 1.8
vtap_q7 tap_q7 0 0
vtap_qn7 tap_qn7 0 1.8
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
