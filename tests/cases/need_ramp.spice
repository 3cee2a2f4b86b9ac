Need measurement: ramp of 0.8 mV a code from 160 mV reaches 201.3 mV at code 51.625
* expect need_code 51.625 0.001
* expect need_held 51 0
r1 a 0 1
.control
op
compose need_trim values 0 51 52 63
let need_drop = 0.16 + 0.0008 * need_trim
let need_target = 0.2013
source $ROOT/meas/need.ctl
print need_code need_held
.endc
.end
