Harmonic comparison: no reference levels
* expect-fail compare: error: no vector compare_reference
v1 a 0 1
r1 a 0 1k
.control
op
compose compare_model values (0) (0) (-71) (-73) (-80)
compose compare_harmonics values 2 3
source $ROOT/meas/compare.ctl
.endc
.end
