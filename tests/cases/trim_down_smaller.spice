Trim measurement: steps double above mid-code, so the down span is the smaller
* expect span_pct 24.2424 0.001
* expect span_up_pct 46.9697 0.001
* expect step_pct 1.51515 0.0001
r1 a 0 1
.control
op
let code = vector(64)
let drop = 0.1 + 0.001 * code + 0.001 * (code - 32) * (code gt 32)
let drop_half = 0.1325
source $ROOT/meas/trim.ctl
.endc
.end
