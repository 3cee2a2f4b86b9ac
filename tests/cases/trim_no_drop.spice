Trim measurement: no drop vector
* expect-fail trim: error: no vector drop
r1 a 0 1
.control
op
let drop_half = 0.1325
source $ROOT/meas/trim.ctl
.endc
.end
