Need measurement: a single code tried
* expect-fail need: error: 1 codes tried, at least 2 are needed
r1 a 0 1
.control
op
let need_trim = 32
let need_drop = 0.2
let need_target = 0.2013
source $ROOT/meas/need.ctl
print need_code
.endc
.end
