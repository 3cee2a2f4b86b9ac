Wake measurement: a settled signal that leaves the band again at 6 us counts from its last entry 5 ns before 7 us
* expect wake_us 5.995 2e-3
v1 a 0 pwl(0 0 1u 0 2u 1 6u 1 6.5u 1.1 7u 1)
.control
tran 1n 10.5u 0 1n
let wake_signal = v(a)
let wake_final = 1
let wake_band = 1e-3
let wake_from = 1u
let wake_until = 10u
source $ROOT/meas/wake.ctl
print wake_us
.endc
.end
