Step measurement: damped ringing, 10.97 % overshoot, settled to 1 mV at 59.40 ns
* expect step_overshoot_pct 10.9657 0.01
* expect step_settle_ns 59.398 0.1
b1 s 0 v = time < 10n ? 0 : 1 - exp(-1e8 * (time - 10n)) * cos(2 * pi * 20e6 * (time - 10n))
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
