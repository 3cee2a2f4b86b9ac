Harmonic comparison: model H2 -60, H3 -70, H5 -80 dBc against reference H2 -66, H3 -64, H5 -80.5 dBc
* expect h2_diff 6 0.01
* expect h3_diff -6 0.01
* expect h5_diff 0.5 0.01
* expect h2_error 6 0.01
* expect h3_error 6 0.01
* expect h5_error 0.5 0.01
bmodel m 0 v = 0.2*sin(2*pi*20e6*time) + 0.2e-3*sin(2*2*pi*20e6*time + 0.3) + 0.2*3.16228e-4*sin(3*2*pi*20e6*time + 0.7) + 0.2e-4*sin(5*2*pi*20e6*time + 1.1)
breference r 0 v = 0.2*sin(2*pi*20e6*time) + 0.2*5.01187e-4*sin(2*2*pi*20e6*time + 0.9) + 0.2*6.30957e-4*sin(3*2*pi*20e6*time + 0.2) + 0.2*9.44061e-5*sin(5*2*pi*20e6*time + 2.1)
r1 m 0 1k
r2 r 0 1k
.control
tran 48.828125p 100n 0 20p
let spectrum_fund = 20e6
let spectrum_end = 100n
let spectrum_signal = v(m)
source $ROOT/meas/spectrum.ctl
let model_levels = spectrum_dbc
let spectrum_signal = v(r)
source $ROOT/meas/spectrum.ctl
let compare_model = model_levels
let compare_reference = spectrum_dbc
compose compare_harmonics values 2 3 5
source $ROOT/meas/compare.ctl
let h2_diff = compare_difference[0]
let h3_diff = compare_difference[1]
let h5_diff = compare_difference[2]
let h2_error = compare_error[0]
let h3_error = compare_error[1]
let h5_error = compare_error[2]
print h2_diff h3_diff h5_diff h2_error h3_error h5_error
.endc
.end
