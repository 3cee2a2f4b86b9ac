Charge windows: 10 fF driven up by 1.8 V, then down by 0.9 V
* expect rise_fc 18 0.01
* expect fall_fc -9 0.01
v1 a 0 pwl(0 0 1n 0 1.1n 1.8 3n 1.8 3.2n 0.9)
c1 a h 10f
vh h 0 0
.control
tran 1p 5n 0 10p
let charge_current = i(vh)
let charge_start = vector(2)
let charge_end = vector(2)
let charge_start[0] = 0.5n
let charge_end[0] = 2n
let charge_start[1] = 2.5n
let charge_end[1] = 4n
source $ROOT/meas/model_charge.ctl
let rise_fc = charge_result[0] * 1e15
let fall_fc = charge_result[1] * 1e15
print rise_fc fall_fc
.endc
.end
