Flatness: 400, 380 and 390 mVpp, 20 MHz lowest
* expect flatness_db 0.445528 1e-5
r1 a 0 1
.control
op
let flat_mvpp = vector(3)
let flat_mvpp[0] = 400
let flat_mvpp[1] = 380
let flat_mvpp[2] = 390
source $ROOT/meas/flatness.ctl
print flatness_db
.endc
.end
