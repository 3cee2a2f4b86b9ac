Trim measurement: no half-LSB point
* expect-fail trim: error: no vector drop_half
r1 a 0 1
.control
op
let code = vector(64)
let drop = 0.1 + 0.001 * code
source $ROOT/meas/trim.ctl
.endc
.end
