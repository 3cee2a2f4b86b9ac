Bandpass measurement: a period that ends at 100 ns sees the tone of that period
* expect bandpass_tone_mvpp 200 0.02
b1 s 0 v = (time < 100n ? 0.1 : 0.05)*sin(5*2*pi*20e6*time)
r1 s 0 1k
.control
set num_threads=1
op
tran 48.828125p 200n 0 20p
let bandpass_signal = v(s)
let bandpass_base = 20e6
let bandpass_end = 100n
source $ROOT/meas/bandpass.ctl
print bandpass_tone_mvpp bandpass_spur_dbc bandpass_sfdr_db bandpass_image11_dbc bandpass_image21_dbc bandpass_spur_multiple
.endc
.end
