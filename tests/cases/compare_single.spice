Harmonic comparison: one harmonic alone, model 3 dB under the reference
* expect h3_diff -3 1e-9
* expect h3_error 3 1e-9
v1 a 0 1
r1 a 0 1k
.control
op
compose compare_model values (0) (0) (-71) (-73) (-80)
compose compare_reference values (0) (0) (-75) (-70) (-81)
compose compare_harmonics values 3
source $ROOT/meas/compare.ctl
let h3_diff = compare_difference
let h3_error = compare_error
print h3_diff h3_error
.endc
.end
