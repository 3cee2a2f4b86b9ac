Bandpass measurement: sourced after the spectrum measurement, each keeps its own figures
* expect spectrum_fund_mvpp 400 0.01
* expect spectrum_sfdr_db 12.041 0.01
* expect bandpass_tone_mvpp 100 0.01
* expect bandpass_spur_dbc -12.041 0.01
* expect bandpass_spur_multiple 1 0
* expect bandpass_image11_dbc -40 0.01
b1 s 0 v = 0.2*sin(2*pi*20e6*time) + 0.05*sin(5*2*pi*20e6*time + 0.3) + 0.05*1e-2*sin(11*2*pi*20e6*time)
r1 s 0 1k
.control
set num_threads=1
op
tran 48.828125p 200n 0 20p
let spectrum_signal = v(s)
let spectrum_fund = 20e6
let spectrum_end = 200n
source $ROOT/meas/spectrum.ctl
let bandpass_signal = v(s)
let bandpass_base = 20e6
let bandpass_end = 200n
source $ROOT/meas/bandpass.ctl
print spectrum_fund_mvpp spectrum_sfdr_db bandpass_tone_mvpp bandpass_spur_dbc bandpass_sfdr_db bandpass_image11_dbc bandpass_spur_multiple
.endc
.end
