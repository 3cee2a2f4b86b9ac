Calibration time: no done vector
* expect-fail caltime: error: no vector cal_done
ven en 0 pwl(0 0 19.95n 0 20.05n 1.8)
.control
op
tran 0.01n 1.5u
let cal_en = v(en)
let cal_threshold = 0.9
source $ROOT/meas/caltime.ctl
.endc
.end
