Tail coupling: eight states where nine are needed
* expect-fail coupling: error: coupling_into_n has 8 states, not 9
v1 a 0 1
r1 a 0 1k
.control
op
compose coupling_into_n values (43e-15) (42e-15) (40e-15) (37e-15) (33e-15) (28e-15) (22e-15) (15e-15)
compose coupling_into_p values (7e-15) (15e-15) (22e-15) (28e-15) (33e-15) (37e-15) (40e-15) (42e-15) (43e-15)
source $ROOT/meas/model_coupling.ctl
.endc
.end
