Trim measurement: 63 codes in place of 64
* expect-fail trim: error: drop has 63 values, not 64
r1 a 0 1
.control
op
let code = vector(63)
let drop = 0.1 + 0.001 * code
let drop_half = 0.1325
source $ROOT/meas/trim.ctl
.endc
.end
