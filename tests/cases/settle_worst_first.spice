Strobe settling: the worst, 0.09 LSB above, at the first instant
* expect settle_worst_lsb 0.09 1e-3
* expect settle_worst_at 1 0
vs sample 0 pwl(0 1.8 99.95n 1.8 100.05n 0 109.95n 0 110.05n 1.8 199.95n 1.8 200.05n 0 209.95n 0 210.05n 1.8 299.95n 1.8 300.05n 0 309.95n 0 310.05n 1.8)
vd drop 0 pwl(0 0.20009 104.95n 0.20009 105.05n 0.20996 204.95n 0.20996 205.05n 0.20501 400n 0.20501)
.control
op
tran 0.05n 400n 0 0.05n
let settle_signal = v(drop)
let settle_sample = v(sample)
let settle_threshold = 0.9
compose settle_final values 0.200 0.210 0.205
let settle_lsb = 1m
source $ROOT/meas/settle.ctl
print settle_worst_lsb settle_worst_at
.endc
.end
