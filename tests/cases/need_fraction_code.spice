Need measurement: a code that is not an integer
* expect-fail need: error: a code is not an integer
r1 a 0 1
.control
op
compose need_trim values 0 51.5 52.5 63
let need_drop = 0.16 + 0.0008 * need_trim
let need_target = 0.2013
source $ROOT/meas/need.ctl
print need_code
.endc
.end
