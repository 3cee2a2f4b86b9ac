drive timing, tap 5 p rising 20.37 ps early, one microsecond into the run
* expect duty_err_ps 10.185 0.05
* expect pn_skew_ps 50.37 0.05
* expect tap_skew_ps 17.824 0.05
* expect cross_pct 65 0.2
vp0 p0 0 pulse(0 1.8 1000450p 100p 100p 7930p 16n)
vn0 n0 0 pulse(1.8 0 1000480p 100p 100p 7870p 16n)
vp1 p1 0 pulse(0 1.8 1001450p 100p 100p 7930p 16n)
vn1 n1 0 pulse(1.8 0 1001480p 100p 100p 7870p 16n)
vp2 p2 0 pulse(0 1.8 1002450p 100p 100p 7930p 16n)
vn2 n2 0 pulse(1.8 0 1002480p 100p 100p 7870p 16n)
vp3 p3 0 pulse(0 1.8 1003450p 100p 100p 7930p 16n)
vn3 n3 0 pulse(1.8 0 1003480p 100p 100p 7870p 16n)
vp4 p4 0 pulse(0 1.8 1004450p 100p 100p 7930p 16n)
vn4 n4 0 pulse(1.8 0 1004480p 100p 100p 7870p 16n)
vp5 p5 0 pulse(0 1.8 1005429.63p 100p 100p 7950.37p 16n)
vn5 n5 0 pulse(1.8 0 1005480p 100p 100p 7870p 16n)
vp6 p6 0 pulse(0 1.8 1006450p 100p 100p 7930p 16n)
vn6 n6 0 pulse(1.8 0 1006480p 100p 100p 7870p 16n)
vp7 p7 0 pulse(0 1.8 1007450p 100p 100p 7930p 16n)
vn7 n7 0 pulse(1.8 0 1007480p 100p 100p 7870p 16n)
.control
set num_threads=1
tran 1n 1033n
let drive_vccd = 1.8
let drive_tclk = 1e-9
let drive_t0 = 1016e-9
let drive_phases = vector(8)
source $ROOT/meas/drive_timing.ctl
quit 0
.endc
.end
