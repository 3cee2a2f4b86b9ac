Calibration time: en rises at 20 ns, done at 1.27 us
* expect cal_us 1.25 1e-4
ven en 0 pwl(0 0 19.95n 0 20.05n 1.8)
vdone done 0 pwl(0 0 1.26995u 0 1.27005u 1.8)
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
