Charge windows: a window that ends where it starts
* expect-fail charge: error: window 1 is empty
i1 0 h 1u
vh h 0 0
.control
tran 10p 5n
let charge_current = i(vh)
let charge_start = vector(2)
let charge_end = vector(2)
let charge_start[0] = 1n
let charge_end[0] = 2n
let charge_start[1] = 3n
let charge_end[1] = 3n
source $ROOT/meas/model_charge.ctl
.endc
.end
