Charge windows: 1 uA steady over windows of 1 and 3 ns
* expect short_fc 1 0.001
* expect long_fc 3 0.001
i1 0 h 1u
vh h 0 0
.control
tran 10p 10n
let charge_current = i(vh)
let charge_start = vector(2)
let charge_end = vector(2)
let charge_start[0] = 2n
let charge_end[0] = 3n
let charge_start[1] = 4n
let charge_end[1] = 7n
source $ROOT/meas/model_charge.ctl
let short_fc = charge_result[0] * 1e15
let long_fc = charge_result[1] * 1e15
print short_fc long_fc
.endc
.end
