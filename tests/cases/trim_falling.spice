Trim measurement: a trim that lowers the drop gives negative spans
* expect span_pct -24.4275 0.001
* expect span_up_pct -23.6641 0.001
* expect step_pct 0.990099 0.0001
* expect step_low_pct -0.990099 0.0001
r1 a 0 1
.control
op
let code = vector(64)
let drop = 0.163 - 0.001 * code
let drop_half = 0.131
source $ROOT/meas/trim.ctl
.endc
.end
