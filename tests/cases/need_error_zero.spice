Need error: a held drop of zero, as from a failed operating point
* expect-fail need_error: error: no drop at the held code
r1 a 0 1
.control
op
let need_held_drop = 0
let need_target = 0.2013
source $ROOT/meas/need_error.ctl
print need_error_pct
.endc
.end
