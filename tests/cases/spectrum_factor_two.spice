Spectrum measurement: a 200 mV amplitude is 400 mVpp, not 200 or 800
* expect spectrum_fund_mvpp 400 0.01
b1 s 0 v = 0.2*sin(2*pi*20e6*time)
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
