Need error: 203.3 mV held against 201.3 mV is 0.99354 % high
* expect need_error_pct 0.99354 1e-4
r1 a 0 1
.control
op
let need_held_drop = 0.2033
let need_target = 0.2013
source $ROOT/meas/need_error.ctl
print need_error_pct
.endc
.end
