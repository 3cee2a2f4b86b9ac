Need measurement: no drop vector
* expect-fail need: error: no vector need_drop
r1 a 0 1
.control
op
compose need_trim values 0 51 52 63
let need_target = 0.2013
source $ROOT/meas/need.ctl
print need_code
.endc
.end
