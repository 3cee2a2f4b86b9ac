Need measurement: one drop fewer than codes
* expect-fail need: error: 4 codes but 3 drops
r1 a 0 1
.control
op
compose need_trim values 0 51 52 63
compose need_drop values 0.16 0.2008 0.2016
let need_target = 0.2013
source $ROOT/meas/need.ctl
print need_code
.endc
.end
