model edges, two periods, tap 3 p rising late in the second, n falling 700 ps after the clock
* expect tap0_p_rise_ps 300 0.1
* expect tap3_p_rise_ps 320 0.1
* expect tap3_p_rise_slew_ps 100 0.1
* expect tap3_p_fall_ps 350 0.1
* expect tap3_n_fall_ps 700 0.1
* expect tap6_n_rise_ps 250 0.1
vclock clock 0 pulse(0 1.8 0 100p 100p 400p 1n)
vp0 p0 0 pulse(0 1.8 1.8n 100p 150p 7.925n 16n)
vn0 n0 0 pulse(1.8 0 2.15n 200p 50p 7.425n 16n)
vp1 p1 0 pulse(0 1.8 2.8n 100p 150p 7.925n 16n)
vn1 n1 0 pulse(1.8 0 3.15n 200p 50p 7.425n 16n)
vp2 p2 0 pulse(0 1.8 3.8n 100p 150p 7.925n 16n)
vn2 n2 0 pulse(1.8 0 4.15n 200p 50p 7.425n 16n)
vp3 p3 0 pwl(0 0 4.8n 0 4.9n 1.8 12.825n 1.8 12.975n 0 20.8n 0 20.9n 1.8 28.825n 1.8 28.975n 0
+ 36.815n 0 36.965n 1.8 44.825n 1.8 44.975n 0)
vn3 n3 0 pulse(1.8 0 5.15n 200p 50p 7.425n 16n)
vp4 p4 0 pulse(0 1.8 5.8n 100p 150p 7.925n 16n)
vn4 n4 0 pulse(1.8 0 6.15n 200p 50p 7.425n 16n)
vp5 p5 0 pulse(0 1.8 6.8n 100p 150p 7.925n 16n)
vn5 n5 0 pulse(1.8 0 7.15n 200p 50p 7.425n 16n)
vp6 p6 0 pulse(0 1.8 7.8n 100p 150p 7.925n 16n)
vn6 n6 0 pulse(1.8 0 8.15n 200p 50p 7.425n 16n)
vp7 p7 0 pulse(0 1.8 8.8n 100p 150p 7.925n 16n)
vn7 n7 0 pulse(1.8 0 9.15n 200p 50p 7.425n 16n)
.control
set num_threads=1
tran 10p 49n
let edge_clock = v(clock)
let edge_vccd = 1.8
let edge_tclk = 1n
let edge_t0 = 16n
let edge_periods = 2
source $ROOT/meas/model_edges.ctl
let tap0_p_rise_ps = edge_delay[0] * 1e12
let tap3_p_rise_ps = edge_delay[12] * 1e12
let tap3_p_rise_slew_ps = edge_slew[12] * 1e12
let tap3_p_fall_ps = edge_delay[13] * 1e12
let tap3_n_fall_ps = edge_delay[15] * 1e12
let tap6_n_rise_ps = edge_delay[26] * 1e12
print tap0_p_rise_ps tap3_p_rise_ps tap3_p_rise_slew_ps tap3_p_fall_ps tap3_n_fall_ps tap6_n_rise_ps
quit 0
.endc
.end
