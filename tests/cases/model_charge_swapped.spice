Charge windows: the later window listed first keeps its own result
* expect fall_fc -9 0.01
* expect rise_fc 18 0.01
v1 a 0 pwl(0 0 1n 0 1.1n 1.8 3n 1.8 3.2n 0.9)
c1 a h 10f
vh h 0 0
.control
tran 1p 5n 0 10p
let charge_current = i(vh)
let charge_start = vector(2)
let charge_end = vector(2)
let charge_start[0] = 2.5n
let charge_end[0] = 4n
let charge_start[1] = 0.5n
let charge_end[1] = 2n
source $ROOT/meas/model_charge.ctl
let fall_fc = charge_result[0] * 1e15
let rise_fc = charge_result[1] * 1e15
print fall_fc rise_fc
.endc
.end
