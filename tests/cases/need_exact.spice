Need measurement: a target equal to the drop at code 32 gives exactly 32
* expect need_code 32 1e-6
* expect need_held 32 0
r1 a 0 1
.control
op
compose need_trim values 0 31 32 63
compose need_drop values 0.12 0.19 0.2013 0.28
let need_target = 0.2013
source $ROOT/meas/need.ctl
print need_code need_held
.endc
.end
