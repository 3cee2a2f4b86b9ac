Bandpass measurement: the base itself at -30 dBc is worse than the 9th at -36 dBc
* expect bandpass_spur_dbc 30 0.01
* expect bandpass_spur_multiple 1 0
* expect bandpass_sfdr_db 12 0.01
b1 s 0 v = 0.05*sin(5*2*pi*20e6*time) + 0.05*3.16228e-2*sin(2*pi*20e6*time + 0.5) + 0.05*1.58489e-2*sin(9*2*pi*20e6*time + 0.9) + 0.05*0.251189*sin(11*2*pi*20e6*time + 1.3) + 0.05*0.1*sin(21*2*pi*20e6*time + 2.1)
r1 s 0 1k
.control
set num_threads=1
op
tran 48.828125p 200n 0 20p
let bandpass_signal = v(s)
let bandpass_base = 20e6
let bandpass_end = 200n
source $ROOT/meas/bandpass.ctl
print bandpass_tone_mvpp bandpass_spur_dbc bandpass_sfdr_db bandpass_image11_dbc bandpass_image21_dbc bandpass_spur_multiple
.endc
.end
