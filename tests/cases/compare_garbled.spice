Harmonic comparison: a reference level above the fundamental, as from a garbled spectrum
* expect-fail compare: error: the reference level of harmonic 3
v1 a 0 1
r1 a 0 1k
.control
op
compose compare_model values (0) (0) (-71) (-73) (-80)
compose compare_reference values (0) (0) (-75) (12) (-81)
compose compare_harmonics values 2 3
source $ROOT/meas/compare.ctl
.endc
.end
