Harmonic comparison: reference levels one short
* expect-fail compare: error: 5 model levels against 4 reference levels
v1 a 0 1
r1 a 0 1k
.control
op
compose compare_model values (0) (0) (-71) (-73) (-80)
compose compare_reference values (0) (0) (-75) (-70)
compose compare_harmonics values 2 3
source $ROOT/meas/compare.ctl
.endc
.end
