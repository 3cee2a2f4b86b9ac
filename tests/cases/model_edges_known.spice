model edges, 1 ns clock, tap 5 p rising 20 ps late
* expect tap0_p_rise_ps 300 0.1
* expect tap0_p_fall_ps 350 0.1
* expect tap0_n_rise_ps 250 0.1
* expect tap0_n_fall_ps 400 0.1
* expect tap5_p_rise_ps 320 0.1
* expect tap7_n_fall_ps 400 0.1
* expect slew_p_rise_ps 80 0.1
* expect slew_p_fall_ps 120 0.1
* expect slew_n_rise_ps 40 0.1
* expect slew_n_fall_ps 160 0.1
vclock clock 0 pulse(0 1.8 0 100p 100p 400p 1n)
vp0 p0 0 pulse(0 1.8 1.8n 100p 150p 7.925n 16n)
vn0 n0 0 pulse(1.8 0 1.85n 200p 50p 7.725n 16n)
vp1 p1 0 pulse(0 1.8 2.8n 100p 150p 7.925n 16n)
vn1 n1 0 pulse(1.8 0 2.85n 200p 50p 7.725n 16n)
vp2 p2 0 pulse(0 1.8 3.8n 100p 150p 7.925n 16n)
vn2 n2 0 pulse(1.8 0 3.85n 200p 50p 7.725n 16n)
vp3 p3 0 pulse(0 1.8 4.8n 100p 150p 7.925n 16n)
vn3 n3 0 pulse(1.8 0 4.85n 200p 50p 7.725n 16n)
vp4 p4 0 pulse(0 1.8 5.8n 100p 150p 7.925n 16n)
vn4 n4 0 pulse(1.8 0 5.85n 200p 50p 7.725n 16n)
vp5 p5 0 pulse(0 1.8 6.82n 100p 150p 7.905n 16n)
vn5 n5 0 pulse(1.8 0 6.85n 200p 50p 7.725n 16n)
vp6 p6 0 pulse(0 1.8 7.8n 100p 150p 7.925n 16n)
vn6 n6 0 pulse(1.8 0 7.85n 200p 50p 7.725n 16n)
vp7 p7 0 pulse(0 1.8 8.8n 100p 150p 7.925n 16n)
vn7 n7 0 pulse(1.8 0 8.85n 200p 50p 7.725n 16n)
.control
set num_threads=1
tran 10p 33n
let edge_clock = v(clock)
let edge_vccd = 1.8
let edge_tclk = 1n
let edge_t0 = 16n
let edge_periods = 1
source $ROOT/meas/model_edges.ctl
let tap0_p_rise_ps = edge_delay[0] * 1e12
let tap0_p_fall_ps = edge_delay[1] * 1e12
let tap0_n_rise_ps = edge_delay[2] * 1e12
let tap0_n_fall_ps = edge_delay[3] * 1e12
let tap5_p_rise_ps = edge_delay[20] * 1e12
let tap7_n_fall_ps = edge_delay[31] * 1e12
let slew_p_rise_ps = (edge_slew[0] + edge_slew[28]) * 0.5e12
let slew_p_fall_ps = edge_slew[13] * 1e12
let slew_n_rise_ps = edge_slew[26] * 1e12
let slew_n_fall_ps = edge_slew[7] * 1e12
print tap0_p_rise_ps tap0_p_fall_ps tap0_n_rise_ps tap0_n_fall_ps tap5_p_rise_ps tap7_n_fall_ps
print slew_p_rise_ps slew_p_fall_ps slew_n_rise_ps slew_n_fall_ps
quit 0
.endc
.end
