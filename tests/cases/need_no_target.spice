Need measurement: no target
* expect-fail need: error: no vector need_target
r1 a 0 1
.control
op
compose need_trim values 0 51 52 63
let need_drop = 0.16 + 0.0008 * need_trim
source $ROOT/meas/need.ctl
print need_code
.endc
.end
