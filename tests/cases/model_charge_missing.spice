Charge windows: no current vector
* expect-fail charge: error: no vector charge_current
vh h 0 0
r1 h 0 1k
.control
tran 10p 5n
let charge_start = 1n
let charge_end = 2n
source $ROOT/meas/model_charge.ctl
.endc
.end
