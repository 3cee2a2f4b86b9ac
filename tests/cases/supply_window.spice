Supply measurement: 1 mA for 60 ns then 3 mA; the last 50 ns average 2.6 mA
* expect supply_ma 2.6 1e-3
v1 a 0 1.8
i1 a 0 pwl(0 1m 60n 1m 60.001n 3m)
.control
op
tran 0.01n 110n
let supply_current = -i(v1)
let supply_start = 50n
let supply_end = 100n
source $ROOT/meas/supply.ctl
print supply_ma
.endc
.end
