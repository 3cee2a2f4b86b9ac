Bandpass measurement: an inverted tone on a 0.9 V common mode keeps its amplitude, and the mean is index 0
* expect bandpass_tone_mvpp 100 0.01
* expect bandpass_spur_dbc 40 0.01
* expect bandpass_sfdr_db 12 0.01
* expect bandpass_case_dc 25.105 0.01
b1 s 0 v = 0.9 - 0.05*cos(5*2*pi*20e6*time) - 0.05*1e-2*cos(3*2*pi*20e6*time) - 0.05*0.251189*cos(11*2*pi*20e6*time)
r1 s 0 1k
.control
set num_threads=1
op
tran 48.828125p 200n 0 20p
let bandpass_signal = v(s)
let bandpass_base = 20e6
let bandpass_end = 200n
source $ROOT/meas/bandpass.ctl
let bandpass_case_dc = bandpass_dbc[0]
print bandpass_tone_mvpp bandpass_spur_dbc bandpass_sfdr_db bandpass_image11_dbc bandpass_image21_dbc bandpass_spur_multiple bandpass_case_dc
.endc
.end
