Supply measurement: 1 mA and 0.5 mA rails give 1.5 mA
* expect supply_ma 1.5 1e-6
v1 a 0 1.8
i1 a 0 1m
v2 b 0 1.8
i2 b 0 0.5m
.control
op
tran 0.1n 100n
let supply_current = -i(v1) - i(v2)
let supply_start = 50n
let supply_end = 100n
source $ROOT/meas/supply.ctl
print supply_ma
.endc
.end
