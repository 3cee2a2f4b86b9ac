Harmonic comparison: the fundamental asked for as a harmonic
* expect-fail compare: error: harmonic 1 is not above the fundamental
v1 a 0 1
r1 a 0 1k
.control
op
compose compare_model values (0) (0) (-71) (-73) (-80)
compose compare_reference values (0) (0) (-75) (-70) (-81)
compose compare_harmonics values 1 3
source $ROOT/meas/compare.ctl
.endc
.end
