Need measurement: target over the drop at code 63, extended with the step from 62 to 63
* expect need_code 77.65 0.001
* expect need_held 63 0
r1 a 0 1
.control
op
compose need_trim values 0 62 63
compose need_drop values 0.1 0.17 0.172
let need_target = 0.2013
source $ROOT/meas/need.ctl
print need_code need_held
.endc
.end
