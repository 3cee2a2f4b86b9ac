Step measurement: a signal that does not step
* expect-fail step: error: no step larger than ten times the tolerance
r1 s 0 1k
v1 s 0 1
.control
op
tran 0.1n 300n
let step_signal = v(s)
let step_at = 10n
let step_until = 300n
let step_tolerance = 1m
source $ROOT/meas/step.ctl
.endc
.end
