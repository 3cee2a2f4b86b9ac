Trim measurement: a 3 mV step from code 61 to 62 is the worst
* expect step_pct 1.86335 0.0001
r1 a 0 1
.control
op
let code = vector(64)
let drop = 0.1 + 0.001 * code + 0.002 * (code gt 61)
let drop_half = 0.1325
source $ROOT/meas/trim.ctl
.endc
.end
