Tail coupling: no capacitances reaching outp
* expect-fail coupling: error: no vector coupling_into_p
v1 a 0 1
r1 a 0 1k
.control
op
compose coupling_into_n values (43e-15) (42e-15) (40e-15) (37e-15) (33e-15) (28e-15) (22e-15) (15e-15) (7e-15)
source $ROOT/meas/model_coupling.ctl
.endc
.end
