Harmonic comparison: a harmonic past the last level
* expect-fail compare: error: no level for harmonic 5
v1 a 0 1
r1 a 0 1k
.control
op
compose compare_model values (0) (0) (-71) (-73) (-80)
compose compare_reference values (0) (0) (-75) (-70) (-81)
compose compare_harmonics values 2 5
source $ROOT/meas/compare.ctl
.endc
.end
