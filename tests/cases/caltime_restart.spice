Calibration time: done from an earlier enable falls; only the rise after en counts
* expect cal_us 0.8 1e-4
ven en 0 pwl(0 0 199.95n 0 200.05n 1.8)
vdone done 0 pwl(0 1.8 99.95n 1.8 100.05n 0 999.95n 0 1000.05n 1.8)
.control
op
tran 0.01n 1.5u
let cal_en = v(en)
let cal_done = v(done)
let cal_threshold = 0.9
source $ROOT/meas/caltime.ctl
print cal_us
.endc
.end
