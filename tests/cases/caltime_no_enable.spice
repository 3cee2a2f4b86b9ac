Calibration time: en never rises
* expect-fail caltime: error: en never rose
ven en 0 0
vdone done 0 pwl(0 0 1.26995u 0 1.27005u 1.8)
.control
op
tran 0.01n 1.5u
let cal_en = v(en)
let cal_done = v(done)
let cal_threshold = 0.9
source $ROOT/meas/caltime.ctl
.endc
.end
