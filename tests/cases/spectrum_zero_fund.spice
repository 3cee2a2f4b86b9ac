Spectrum measurement: a fundamental of zero
* expect-fail spectrum: error: the fundamental is not positive
b1 s 0 v = sin(2*pi*20e6*time)
r1 s 0 1k
.control
op
tran 48.828125p 200n 0 20p
let spectrum_signal = v(s)
let spectrum_fund = 0
let spectrum_end = 200n
source $ROOT/meas/spectrum.ctl
.endc
.end
