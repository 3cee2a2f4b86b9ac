Strobe settling: the sampling signal stays high
* expect-fail settle: error: the sampling signal never falls
vs sample 0 1.8
vd drop 0 pwl(0 0.20002 104.95n 0.20002 105.05n 0.20993 204.95n 0.20993 205.05n 0.20503 400n 0.20503)
.control
op
tran 0.05n 400n 0 0.05n
let settle_signal = v(drop)
let settle_sample = v(sample)
let settle_threshold = 0.9
compose settle_final values 0.200 0.210 0.205
let settle_lsb = 1m
source $ROOT/meas/settle.ctl
.endc
.end
