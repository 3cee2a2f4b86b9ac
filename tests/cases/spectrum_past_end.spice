Spectrum measurement: a period that ends after the run
* expect-fail spectrum: error: the period ends after the run
b1 s 0 v = sin(2*pi*20e6*time)
r1 s 0 1k
.control
op
tran 48.828125p 200n 0 20p
let spectrum_signal = v(s)
let spectrum_fund = 20e6
let spectrum_end = 250n
source $ROOT/meas/spectrum.ctl
.endc
.end
