Need measurement: target under the drop at code 0, extended with the step from 0 to 1
* expect need_code -3.48 0.001
* expect need_held 0 0
r1 a 0 1
.control
op
compose need_trim values 0 1 63
compose need_drop values 0.21 0.2125 0.3
let need_target = 0.2013
source $ROOT/meas/need.ctl
print need_code need_held
.endc
.end
