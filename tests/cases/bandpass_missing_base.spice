Bandpass measurement: no base vector
* expect-fail bandpass: error: no vector bandpass_base
b1 s 0 v = 0.05*sin(5*2*pi*20e6*time)
r1 s 0 1k
.control
set num_threads=1
op
tran 48.828125p 200n 0 20p
let bandpass_signal = v(s)
let bandpass_end = 200n
source $ROOT/meas/bandpass.ctl
.endc
.end
