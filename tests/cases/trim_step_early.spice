Trim measurement: a 3 mV step from code 1 to 2 is the worst
* expect step_pct 2.9703 0.0001
r1 a 0 1
.control
op
let code = vector(64)
let drop = 0.1 + 0.001 * code + 0.002 * (code gt 1)
let drop_half = 0.1345
source $ROOT/meas/trim.ctl
.endc
.end
