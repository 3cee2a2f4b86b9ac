model edges, clock stuck high
* expect-fail model_edges: error: no clock fall within a clock before p0 rise 1
vclock clock 0 1.8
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
vp5 p5 0 pulse(0 1.8 6.8n 100p 150p 7.925n 16n)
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
quit 0
.endc
.end
