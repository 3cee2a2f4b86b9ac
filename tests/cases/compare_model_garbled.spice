Harmonic comparison: a model level at 0 dBc, as from a silent fundamental
* expect-fail compare: error: the model's level of harmonic 2
v1 a 0 1
r1 a 0 1k
.control
op
compose compare_model values (0) (0) (0) (-73) (-80)
compose compare_reference values (0) (0) (-75) (-70) (-81)
compose compare_harmonics values 2 3
source $ROOT/meas/compare.ctl
.endc
.end
