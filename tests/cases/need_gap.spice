Need measurement: the search stopped with codes 48 and 56 around the target
* expect-fail need: error: codes 48 and 56 around the target are not adjacent
r1 a 0 1
.control
op
compose need_trim values 0 48 56 63
let need_drop = 0.16 + 0.0008 * need_trim
let need_target = 0.2013
source $ROOT/meas/need.ctl
print need_code
.endc
.end
