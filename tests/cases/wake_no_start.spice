Wake measurement: a signal inside the band from the start says nothing about the wake-up and must fail
* expect-fail wake: error: already within the band at the start of the window
v1 a 0 1
.control
tran 1n 3.5u
let wake_signal = v(a)
let wake_final = 1
let wake_band = 1e-3
let wake_from = 1u
let wake_until = 3u
source $ROOT/meas/wake.ctl
print wake_us
.endc
.end
