Held code: the same pins in the other order give 11, so a swapped bus shows
* expect held_code 11 0
.control
op
let code_bits = vector(6)
let code_bits[0] = 0
let code_bits[1] = 0
let code_bits[2] = 1.8
let code_bits[3] = 0
let code_bits[4] = 1.8
let code_bits[5] = 1.8
let code_high = 1.8
source $ROOT/meas/code.ctl
print held_code
.endc
r1 a 0 1
.end
