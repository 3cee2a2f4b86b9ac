Flatness: 400, 420 and 380 mVpp, the middle one highest
* expect flatness_db 0.869314 1e-5
r1 a 0 1
.control
op
let flat_mvpp = vector(3)
let flat_mvpp[0] = 400
let flat_mvpp[1] = 420
let flat_mvpp[2] = 380
source $ROOT/meas/flatness.ctl
print flatness_db
.endc
.end
