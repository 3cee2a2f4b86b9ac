Need measurement: only the pair around the target, 1.2 mV apart
* expect need_code 40.25 0.001
* expect need_held 40 0
r1 a 0 1
.control
op
compose need_trim values 40 41
compose need_drop values 0.2010 0.2022
let need_target = 0.2013
source $ROOT/meas/need.ctl
print need_code need_held
.endc
.end
