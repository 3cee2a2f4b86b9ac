Supply measurement: no current vector
* expect-fail supply: error: no vector supply_current
v1 a 0 1.8
r1 a 0 1k
.control
op
tran 0.1n 100n
let supply_start = 50n
let supply_end = 100n
source $ROOT/meas/supply.ctl
.endc
.end
