Need error: two drops where one held code is meant
* expect-fail need_error: error: need_held_drop has 2 values, not 1
r1 a 0 1
.control
op
compose need_held_drop values 0.2 0.202
let need_target = 0.2013
source $ROOT/meas/need_error.ctl
print need_error_pct
.endc
.end
