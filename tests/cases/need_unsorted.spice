Need measurement: codes in the order tried, not ascending
* expect-fail need: error: the codes do not rise
r1 a 0 1
.control
op
compose need_trim values 0 63 51 52
let need_drop = 0.16 + 0.0008 * need_trim
let need_target = 0.2013
source $ROOT/meas/need.ctl
print need_code
.endc
.end
