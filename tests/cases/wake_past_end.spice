Wake measurement: a window that ends with the run must fail
* expect-fail wake: error: the window must lie inside the run
v1 a 0 pwl(0 0 1u 1)
.control
tran 1n 3u
let wake_signal = v(a)
let wake_final = 1
let wake_band = 1e-3
let wake_from = 0.5u
let wake_until = 3u
source $ROOT/meas/wake.ctl
print wake_us
.endc
.end
