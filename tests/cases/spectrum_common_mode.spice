Spectrum measurement: the same tone on a 1.7 V common mode, cosine phase
* expect spectrum_fund_mvpp 400 0.01
* expect spectrum_sfdr_db 50 0.01
b1 s 0 v = 1.7 + 0.2*cos(2*pi*20e6*time) + 0.2*3.16228e-3*cos(3*2*pi*20e6*time) + 0.2*1e-3*cos(5*2*pi*20e6*time)
r1 s 0 1k
.control
op
tran 48.828125p 200n 0 20p
let spectrum_signal = v(s)
let spectrum_fund = 20e6
let spectrum_end = 200n

source $ROOT/meas/spectrum.ctl
print spectrum_fund_mvpp spectrum_sfdr_db spectrum_h2_dbc spectrum_h3_dbc spectrum_h15_dbc spectrum_h17_dbc
.endc
.end
