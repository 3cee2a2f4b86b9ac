Bandpass measurement: an 11th at -6 dBc is left out of the in-band level and sets the full SFDR
* expect bandpass_spur_dbc 40 0.01
* expect bandpass_spur_multiple 3 0
* expect bandpass_sfdr_db 6 0.01
* expect bandpass_image11_dbc -6 0.01
* expect bandpass_image21_dbc -20 0.01
b1 s 0 v = 0.05*sin(5*2*pi*20e6*time) + 0.05*1e-2*sin(3*2*pi*20e6*time + 0.7) + 0.05*0.501187*sin(11*2*pi*20e6*time + 1.3) + 0.05*0.1*sin(21*2*pi*20e6*time + 2.1)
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
