Charge windows: more starts than ends
* expect-fail charge: error: charge_start and charge_end differ in length
i1 0 h 1u
vh h 0 0
.control
tran 10p 5n
let charge_current = i(vh)
let charge_start = vector(3) * 1n
let charge_end = vector(2) * 1n + 2n
source $ROOT/meas/model_charge.ctl
.endc
.end
