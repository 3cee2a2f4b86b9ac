Trim measurement: ramp of 1 mV steps from 100 mV
* expect span_pct 23.4848 0.001
* expect span_down_pct 24.2424 0.001
* expect span_up_pct 23.4848 0.001
* expect step_pct 1.0 0.0001
* expect half_pct 0.378788 0.0001
r1 a 0 1
.control
op
let code = vector(64)
let drop = 0.1 + 0.001 * code
let drop_half = 0.1325
source $ROOT/meas/trim.ctl
.endc
.end
