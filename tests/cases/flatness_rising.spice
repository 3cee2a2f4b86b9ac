Flatness: 380, 400 and 390 mVpp, 20 MHz highest
* expect flatness_db 0.445528 1e-5
r1 a 0 1
.control
op
let flat_mvpp = vector(3)
let flat_mvpp[0] = 380
let flat_mvpp[1] = 400
let flat_mvpp[2] = 390
source $ROOT/meas/flatness.ctl
print flatness_db
.endc
.end
