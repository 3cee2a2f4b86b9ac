Wake measurement: a first-order rise with tau 1 us enters a 1e-3 band ln(1000) tau after its start
* expect wake_us 6.907755 2e-3
i1 0 a pwl(0 0 1u 0 1.001u 1)
r1 a 0 1
c1 a 0 1u
.control
tran 2n 12u 0 2n
let wake_signal = v(a)
let wake_final = 1
let wake_band = 1e-3
let wake_from = 1.001u
let wake_until = 11u
source $ROOT/meas/wake.ctl
print wake_us
.endc
.end
