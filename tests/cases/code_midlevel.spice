Held code: a pin at mid-rail is no code
* expect-fail code: error: a trim bit is not at a logic level
.control
op
let code_bits = 0 * vector(6)
let code_bits[3] = 0.9
let code_high = 1.8
source $ROOT/meas/code.ctl
.endc
r1 a 0 1
.end
