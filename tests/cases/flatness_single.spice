Flatness: one frequency is no spread
* expect-fail flatness: error: fewer than two frequencies
r1 a 0 1
.control
op
let flat_mvpp = vector(1)
let flat_mvpp[0] = 400
source $ROOT/meas/flatness.ctl
.endc
.end
