Bandpass measurement: a period of 50 points
* expect-fail bandpass: error: fewer than 64 points in the period
b1 s 0 v = 0.05*sin(5*2*pi*20e6*time)
r1 s 0 1k
.control
set num_threads=1
op
tran 1n 200n 0 20p
let bandpass_signal = v(s)
let bandpass_base = 20e6
let bandpass_end = 200n
source $ROOT/meas/bandpass.ctl
.endc
.end
