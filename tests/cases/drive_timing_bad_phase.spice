drive timing, a negative tap phase
* expect-fail drive_timing: error: the phase of tap 0 must be a whole number from 0 to 15
vp0 p0 0 pulse(0 1.8 1450p 100p 100p 7930p 16n)
vn0 n0 0 pulse(1.8 0 1480p 100p 100p 7870p 16n)
vp1 p1 0 pulse(0 1.8 3450p 100p 100p 7930p 16n)
vn1 n1 0 pulse(1.8 0 3480p 100p 100p 7870p 16n)
vp2 p2 0 pulse(0 1.8 450p 100p 100p 7930p 16n)
vn2 n2 0 pulse(1.8 0 480p 100p 100p 7870p 16n)
vp3 p3 0 pulse(0 1.8 10450p 100p 100p 7930p 16n)
vn3 n3 0 pulse(1.8 0 10480p 100p 100p 7870p 16n)
vp4 p4 0 pulse(0 1.8 13450p 100p 100p 7930p 16n)
vn4 n4 0 pulse(1.8 0 13480p 100p 100p 7870p 16n)
vp5 p5 0 pulse(0 1.8 7450p 100p 100p 7930p 16n)
vn5 n5 0 pulse(1.8 0 7480p 100p 100p 7870p 16n)
vp6 p6 0 pulse(0 1.8 4450p 100p 100p 7930p 16n)
vn6 n6 0 pulse(1.8 0 4480p 100p 100p 7870p 16n)
vp7 p7 0 pulse(0 1.8 6450p 100p 100p 7930p 16n)
vn7 n7 0 pulse(1.8 0 6480p 100p 100p 7870p 16n)
.control
set num_threads=1
tran 10p 33n
let drive_vccd = 1.8
let drive_tclk = 1e-9
let drive_t0 = 16e-9
compose drive_phases values -1 3 0 10 13 7 4 6
source $ROOT/meas/drive_timing.ctl
quit 0
.endc
.end
