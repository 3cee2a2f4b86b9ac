Spectrum measurement: a window that ends at 100 ns sees the tone of that period
* expect spectrum_fund_mvpp 600 0.01
b1 s 0 v = (time < 100n ? 0.3 : 0.2)*sin(2*pi*20e6*time)
r1 s 0 1k
.control
op
tran 48.828125p 200n 0 20p
let spectrum_signal = v(s)
let spectrum_fund = 20e6
let spectrum_end = 200n
let spectrum_end = 100n
source $ROOT/meas/spectrum.ctl
print spectrum_fund_mvpp
.endc
.end
