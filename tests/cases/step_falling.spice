Step measurement: the same ringing falling from 2 V to 1 V, undershoot counted as overshoot
* expect step_overshoot_pct 10.9657 0.01
* expect step_settle_ns 59.398 0.1
b1 s 0 v = time < 10n ? 2 : 1 + exp(-1e8 * (time - 10n)) * cos(2 * pi * 20e6 * (time - 10n))
r1 s 0 1k
.control
op
tran 0.01n 300n 0 0.02n
let step_signal = v(s)
let step_at = 10n
let step_until = 300n
let step_tolerance = 1m
source $ROOT/meas/step.ctl
print step_settle_ns step_overshoot_pct
.endc
.end
