Need error: no drop at the held code
* expect-fail need_error: error: no vector need_held_drop
r1 a 0 1
.control
op
let need_target = 0.2013
source $ROOT/meas/need_error.ctl
print need_error_pct
.endc
.end
