Supply measurement: a window past the run
* expect-fail supply: error: the window ends after the run
v1 a 0 1.8
r1 a 0 1k
.control
op
tran 0.1n 100n
let supply_current = -i(v1)
let supply_start = 50n
let supply_end = 150n
source $ROOT/meas/supply.ctl
.endc
.end
