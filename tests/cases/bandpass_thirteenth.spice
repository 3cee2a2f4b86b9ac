Bandpass measurement: a 13th at -35 dBc is in band
* expect bandpass_spur_dbc 35 0.01
* expect bandpass_spur_multiple 13 0
* expect bandpass_sfdr_db 35 0.01
b1 s 0 v = 0.05*sin(5*2*pi*20e6*time) + 0.05*1e-2*sin(3*2*pi*20e6*time + 0.7) + 0.05*1.77828e-2*sin(13*2*pi*20e6*time + 0.2)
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
