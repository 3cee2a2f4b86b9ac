Step measurement: a clean step comes first, the ringing one second; the worst is 10.97 %
* expect step_worst_pct 10.9657 0.01
* expect step_overshoot_pct 10.9657 0.01
b1 s 0 v = time < 10n ? 0 : (time < 310n ? 1 - exp(-(time - 10n) / 10n) : 2 - exp(-1e8 * (time - 310n)) * cos(2 * pi * 20e6 * (time - 310n)))
r1 s 0 1k
.control
op
tran 0.01n 600n 0 0.02n
let step_signal = v(s)
let step_at = 10n
let step_until = 300n
let step_tolerance = 1m
source $ROOT/meas/step.ctl
let step_at = 310n
let step_until = 600n
source $ROOT/meas/step.ctl
print step_worst_pct step_overshoot_pct
.endc
.end
