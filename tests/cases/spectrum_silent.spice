Spectrum measurement: a signal with no tone
* expect-fail spectrum: error: no fundamental
r1 s 0 1k
v1 s 0 1
.control
op
tran 48.828125p 200n 0 20p
let spectrum_signal = v(s)
let spectrum_fund = 20e6
let spectrum_end = 200n
source $ROOT/meas/spectrum.ctl
.endc
.end
