Step measurement: first-order rise with a 10 ns time constant
* expect step_settle_ns 69.0776 0.1
* expect step_overshoot_pct 0 0.001
* expect step_worst_pct 0 0.001
b1 s 0 v = time < 10n ? 0 : 1 - exp(-(time - 10n) / 10n)
r1 s 0 1k
.control
op
tran 0.01n 300n 0 0.02n
let step_signal = v(s)
let step_at = 10n
let step_until = 300n
let step_tolerance = 1m
source $ROOT/meas/step.ctl
print step_settle_ns step_overshoot_pct step_worst_pct
.endc
.end
