Flatness: a frequency with no tone
* expect-fail flatness: error: a fundamental is not positive
r1 a 0 1
.control
op
let flat_mvpp = vector(3)
let flat_mvpp[0] = 400
let flat_mvpp[1] = 0
let flat_mvpp[2] = 390
source $ROOT/meas/flatness.ctl
.endc
.end
