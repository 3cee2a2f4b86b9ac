Calibration time: a done that falls is not a done that rises
* expect-fail caltime: error: done never rose after en
ven en 0 pwl(0 0 19.95n 0 20.05n 1.8)
vdone done 0 pwl(0 1.8 1.26995u 1.8 1.27005u 0)
.control
op
tran 0.01n 1.5u
let cal_en = v(en)
let cal_done = v(done)
let cal_threshold = 0.9
source $ROOT/meas/caltime.ctl
.endc
.end
