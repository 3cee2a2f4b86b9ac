Tail coupling: taps coupling 1 to 8 fF to outp and 8 to 1 fF to outn, 7 fF directly between the outputs
* expect tap0_to_p 1e-15 1e-21
* expect tap7_to_p 8e-15 1e-21
* expect tap0_to_n 8e-15 1e-21
* expect tap7_to_n 1e-15 1e-21
* expect tap3_to_p 4e-15 1e-21
* expect tap3_to_n 5e-15 1e-21
v1 a 0 1
r1 a 0 1k
.control
op
compose coupling_into_n values (43e-15) (42e-15) (40e-15) (37e-15) (33e-15) (28e-15) (22e-15) (15e-15) (7e-15)
compose coupling_into_p values (7e-15) (15e-15) (22e-15) (28e-15) (33e-15) (37e-15) (40e-15) (42e-15) (43e-15)
source $ROOT/meas/model_coupling.ctl
let tap0_to_p = coupling_result[0]
let tap0_to_n = coupling_result[1]
let tap3_to_p = coupling_result[6]
let tap3_to_n = coupling_result[7]
let tap7_to_p = coupling_result[14]
let tap7_to_n = coupling_result[15]
print tap0_to_p tap0_to_n tap3_to_p tap3_to_n tap7_to_p tap7_to_n
.endc
.end
