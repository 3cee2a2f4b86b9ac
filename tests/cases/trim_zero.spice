Trim measurement: a code with no drop
* expect-fail trim: error: drop is not positive everywhere
r1 a 0 1
.control
op
let code = vector(64)
let drop = 0.1 + 0.001 * code - 0.1 * (code eq 0)
let drop_half = 0.1325
source $ROOT/meas/trim.ctl
.endc
.end
