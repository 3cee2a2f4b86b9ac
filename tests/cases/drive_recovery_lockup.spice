drive recovery, plain counter in its lock-up loop
* expect-fail drive_recovery: error: from 10100000 the gates never follow the Johnson sequence
* d0 = q_n7 from 10100000 never leaves its loop
vcode code 0 pwl(0 5 0.975n 5 1.025n 11 1.975n 11 2.025n 23 2.975n 23 3.025n 47
+ 3.975n 47 4.025n 95 4.975n 95 5.025n 191 5.975n 191 6.025n 126
+ 6.975n 126 7.025n 253 7.975n 253 8.025n 250 8.975n 250 9.025n 244
+ 9.975n 244 10.025n 232 10.975n 232 11.025n 208 11.975n 208 12.025n 160
+ 12.975n 160 13.025n 64 13.975n 64 14.025n 129 14.975n 129 15.025n 2
+ 15.975n 2 16.025n 5 16.975n 5 17.025n 11 17.975n 11 18.025n 23
+ 18.975n 23 19.025n 47 19.975n 47 20.025n 95 20.975n 95 21.025n 191
+ 21.975n 191 22.025n 126 22.975n 126 23.025n 253 23.975n 253 24.025n 250
+ 24.975n 250 25.025n 244 25.975n 244 26.025n 232 26.975n 232 27.025n 208
+ 27.975n 208 28.025n 160 28.975n 160 29.025n 64 29.975n 64 30.025n 129
+ 30.975n 129 31.025n 2 31.975n 2 32.025n 5)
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
