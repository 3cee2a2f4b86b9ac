Held code: pins 1 1 0 1 0 0 from the MSB give 52
* expect held_code 52 0
.control
op
let code_bits = vector(6)
let code_bits[0] = 1.8
let code_bits[1] = 1.79
let code_bits[2] = 0.01
let code_bits[3] = 1.8
let code_bits[4] = 0
let code_bits[5] = 0.02
let code_high = 1.8
source $ROOT/meas/code.ctl
print held_code
.endc
r1 a 0 1
.end
