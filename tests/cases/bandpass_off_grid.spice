Bandpass measurement: a period that is not a whole number of time steps
* expect-fail bandpass: error: the period is not a whole number of time steps
b1 s 0 v = 0.05*sin(5*2*pi*20e6*time)
r1 s 0 1k
.control
set num_threads=1
op
tran 0.07n 200n 0 20p
let bandpass_signal = v(s)
let bandpass_base = 20e6
let bandpass_end = 200n
source $ROOT/meas/bandpass.ctl
.endc
.end
