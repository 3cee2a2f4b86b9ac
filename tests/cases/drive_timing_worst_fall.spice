drive timing, worst duty, skew and crossing on falling p edges
* tap 1 p rises 12 ps early, tap 6 n rises 20 ps early, tap 4 p falls 16 ps early, at 1.62 V
* expect duty_err_ps 10 0.1
* expect pn_skew_ps 50 0.1
* expect tap_skew_ps 17.5 0.1
* expect cross_pct 57 0.2
vp0 p0 0 pulse(0 1.62 450p 100p 100p 7930p 16n)
vn0 n0 0 pulse(1.62 0 480p 100p 100p 7870p 16n)
vp1 p1 0 pulse(0 1.62 1438p 100p 100p 7942p 16n)
vn1 n1 0 pulse(1.62 0 1480p 100p 100p 7870p 16n)
vp2 p2 0 pulse(0 1.62 2450p 100p 100p 7930p 16n)
vn2 n2 0 pulse(1.62 0 2480p 100p 100p 7870p 16n)
vp3 p3 0 pulse(0 1.62 3450p 100p 100p 7930p 16n)
vn3 n3 0 pulse(1.62 0 3480p 100p 100p 7870p 16n)
vp4 p4 0 pulse(0 1.62 4450p 100p 100p 7914p 16n)
vn4 n4 0 pulse(1.62 0 4480p 100p 100p 7870p 16n)
vp5 p5 0 pulse(0 1.62 5450p 100p 100p 7930p 16n)
vn5 n5 0 pulse(1.62 0 5480p 100p 100p 7870p 16n)
vp6 p6 0 pulse(0 1.62 6450p 100p 100p 7930p 16n)
vn6 n6 0 pulse(1.62 0 6480p 100p 100p 7850p 16n)
vp7 p7 0 pulse(0 1.62 7450p 100p 100p 7930p 16n)
vn7 n7 0 pulse(1.62 0 7480p 100p 100p 7870p 16n)
.control
set num_threads=1
tran 10p 33n
let drive_vccd = 1.62
let drive_tclk = 1e-9
let drive_t0 = 16e-9
let drive_phases = vector(8)
source $ROOT/meas/drive_timing.ctl
quit 0
.endc
.end
