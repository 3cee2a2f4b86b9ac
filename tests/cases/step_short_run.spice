Step measurement: a run that stops before the window ends
* expect-fail step: error: the run ends before the window
b1 s 0 v = time < 10n ? 0 : 1
r1 s 0 1k
.control
op
tran 0.1n 300n
let step_signal = v(s)
let step_at = 10n
let step_until = 400n
let step_tolerance = 1m
source $ROOT/meas/step.ctl
.endc
.end
