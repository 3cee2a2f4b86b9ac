Wake measurement: no final value must fail
* expect-fail wake: error: no vector wake_final
v1 a 0 pwl(0 0 1u 1)
.control
tran 1n 3u
let wake_signal = v(a)
let wake_band = 1e-3
let wake_from = 1u
let wake_until = 3u
source $ROOT/meas/wake.ctl
print wake_us
.endc
.end
