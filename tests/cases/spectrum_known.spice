Spectrum measurement: 400 mVpp with a third at -50 dBc and a fifth at -60 dBc gives 50 dB
* expect spectrum_fund_mvpp 400 0.01
* expect spectrum_sfdr_db 50 0.01
* expect spectrum_h3_dbc -50 0.01
b1 s 0 v = 0.2*sin(2*pi*20e6*time) + 0.2*3.16228e-3*sin(3*2*pi*20e6*time + 0.7) + 0.2*1e-3*sin(5*2*pi*20e6*time + 1.1)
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
