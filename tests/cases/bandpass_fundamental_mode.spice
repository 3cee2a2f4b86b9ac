Bandpass measurement: a fundamental-mode output has no tone at the 5th multiple
* expect-fail bandpass: error: no tone at the 5th multiple
b1 s 0 v = 0.9 + 0.2*sin(2*pi*20e6*time)
r1 s 0 1k
.control
set num_threads=1
op
tran 48.828125p 200n 0 20p
let bandpass_signal = v(s)
let bandpass_base = 20e6
let bandpass_end = 200n
source $ROOT/meas/bandpass.ctl
.endc
.end
