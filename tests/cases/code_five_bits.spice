Held code: five pins
* expect-fail code: error: code_bits has 5 bits, not 6
.control
op
let code_bits = vector(5)
let code_high = 1.8
source $ROOT/meas/code.ctl
.endc
r1 a 0 1
.end
