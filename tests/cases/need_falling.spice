Need measurement: a drop that falls as the code rises
* expect-fail need: error: the drop does not rise with the code
r1 a 0 1
.control
op
compose need_trim values 0 51 52 63
let need_drop = 0.25 - 0.0008 * need_trim
let need_target = 0.2013
source $ROOT/meas/need.ctl
print need_code
.endc
.end
