Charge windows: a window past the end of the run
* expect-fail charge: error: window 0 ends after the run
i1 0 h 1u
vh h 0 0
.control
tran 10p 5n
let charge_current = i(vh)
let charge_start = 4n
let charge_end = 6n
source $ROOT/meas/model_charge.ctl
.endc
.end
