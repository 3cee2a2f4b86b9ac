Wake measurement: a signal still outside the band at the end of the window must fail
* expect-fail wake: error: not within the band at the end of the window
i1 0 a pwl(0 0 1u 0 1.001u 1)
r1 a 0 1
c1 a 0 1u
.control
tran 2n 6.5u 0 2n
let wake_signal = v(a)
let wake_final = 1
let wake_band = 1e-3
let wake_from = 1.001u
let wake_until = 6u
source $ROOT/meas/wake.ctl
print wake_us
.endc
.end
