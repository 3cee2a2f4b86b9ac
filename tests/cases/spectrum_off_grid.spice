Spectrum measurement: a period that is not a whole number of time steps
* expect-fail spectrum: error: the period is not a whole number of time steps
b1 s 0 v = sin(2*pi*20e6*time)
r1 s 0 1k
.control
op
tran 0.07n 200n 0 20p
let spectrum_signal = v(s)
let spectrum_fund = 20e6
let spectrum_end = 200n
source $ROOT/meas/spectrum.ctl
.endc
.end
