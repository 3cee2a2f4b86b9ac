Wake measurement: a first-order fall from 3 to 1 with tau 0.5 us enters a 2e-3 band ln(1000) tau after its start
* expect wake_us 3.453878 2e-3
i1 0 a pwl(0 3 1u 3 1.001u 1)
r1 a 0 1
c1 a 0 0.5u
.control
tran 1n 12u 0 1n
let wake_signal = v(a)
let wake_final = 1
let wake_band = 2e-3
let wake_from = 1.001u
let wake_until = 11u
source $ROOT/meas/wake.ctl
print wake_us
.endc
.end
