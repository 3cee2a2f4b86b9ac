drive recovery, one state short of a whole cycle
* expect-fail drive_recovery: error: from 10100000 the gates never follow the Johnson sequence
* 18 states of the plain counter's lock-up loop, then 15 johnson states
vcode code 0 pwl(0 5 0.975n 5 1.025n 11 1.975n 11 2.025n 23 2.975n 23 3.025n 47
+ 3.975n 47 4.025n 95 4.975n 95 5.025n 191 5.975n 191 6.025n 126
+ 6.975n 126 7.025n 253 7.975n 253 8.025n 250 8.975n 250 9.025n 244
+ 9.975n 244 10.025n 232 10.975n 232 11.025n 208 11.975n 208 12.025n 160
+ 12.975n 160 13.025n 64 13.975n 64 14.025n 129 14.975n 129 15.025n 2
+ 15.975n 2 16.025n 5 16.975n 5 17.025n 11 17.975n 11 18.025n 0 18.975n 0 19.025n 1
+ 19.975n 1 20.025n 3 20.975n 3 21.025n 7 21.975n 7 22.025n 15 22.975n 15 23.025n 31
+ 23.975n 31 24.025n 63 24.975n 63 25.025n 127 25.975n 127 26.025n 255
+ 26.975n 255 27.025n 254 27.975n 254 28.025n 252 28.975n 252 29.025n 248
+ 29.975n 248 30.025n 240 30.975n 240 31.025n 224 31.975n 224 32.025n 192)
vncode ncode code 0
.include $ROOT/tests/cases/drive_recovery_gates.inc
.control
set num_threads=1
tran 10p 34n
let recovery_vccd = 1.8
let recovery_tclk = 1e-9
let recovery_first = 0.5e-9
let recovery_states = 33
set recovery_start = "10100000"
source $ROOT/meas/drive_recovery.ctl
quit 0
.endc
.end
