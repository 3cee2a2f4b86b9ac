Step measurement: a window that ends before its step
* expect-fail step: error: the window ends before the step
b1 s 0 v = time < 10n ? 0 : 1
r1 s 0 1k
.control
op
tran 0.1n 300n
let step_signal = v(s)
let step_at = 200n
let step_until = 100n
let step_tolerance = 1m
source $ROOT/meas/step.ctl
.endc
.end
