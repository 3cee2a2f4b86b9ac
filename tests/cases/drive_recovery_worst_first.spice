drive recovery, 9 clocks then 3
* expect recovery_clocks 9 0.1
* expect recovery_from_00000100 3 0.1
* expect recovery_from_01010000 9 0.1
* pick 1 recovers after 3 clocks, pick 0 after 9
.param pick = 1
vthree three 0 pwl(0 32 0.975n 32 1.025n 65 1.975n 65 2.025n 131 2.975n 131 3.025n 7
+ 3.975n 7 4.025n 15 4.975n 15 5.025n 31 5.975n 31 6.025n 63 6.975n 63 7.025n 127
+ 7.975n 127 8.025n 255 8.975n 255 9.025n 254 9.975n 254 10.025n 252
+ 10.975n 252 11.025n 248 11.975n 248 12.025n 240 12.975n 240 13.025n 224
+ 13.975n 224 14.025n 192 14.975n 192 15.025n 128 15.975n 128 16.025n 0
+ 16.975n 0 17.025n 1 17.975n 1 18.025n 3 18.975n 3 19.025n 7 19.975n 7 20.025n 15
+ 20.975n 15 21.025n 31 21.975n 31 22.025n 63 22.975n 63 23.025n 127
+ 23.975n 127 24.025n 255 24.975n 255 25.025n 254 25.975n 254 26.025n 252
+ 26.975n 252 27.025n 248 27.975n 248 28.025n 240 28.975n 240 29.025n 224
+ 29.975n 224 30.025n 192 30.975n 192 31.025n 128 31.975n 128 32.025n 0)
vnine nine 0 pwl(0 10 0.975n 10 1.025n 20 1.975n 20 2.025n 41 2.975n 41 3.025n 83
+ 3.975n 83 4.025n 167 4.975n 167 5.025n 79 5.975n 79 6.025n 159
+ 6.975n 159 7.025n 62 7.975n 62 8.025n 124 8.975n 124 9.025n 248
+ 9.975n 248 10.025n 240 10.975n 240 11.025n 224 11.975n 224 12.025n 192
+ 12.975n 192 13.025n 128 13.975n 128 14.025n 0 14.975n 0 15.025n 1
+ 15.975n 1 16.025n 3 16.975n 3 17.025n 7 17.975n 7 18.025n 15 18.975n 15 19.025n 31
+ 19.975n 31 20.025n 63 20.975n 63 21.025n 127 21.975n 127 22.025n 255
+ 22.975n 255 23.025n 254 23.975n 254 24.025n 252 24.975n 252 25.025n 248
+ 25.975n 248 26.025n 240 26.975n 240 27.025n 224 27.975n 224 28.025n 192
+ 28.975n 192 29.025n 128 29.975n 128 30.025n 0 30.975n 0 31.025n 1
+ 31.975n 1 32.025n 3)
bcode code 0 v = v(nine) + {pick} * (v(three) - v(nine))
vncode ncode code 0
.include $ROOT/tests/cases/drive_recovery_gates.inc
.control
set num_threads=1
alterparam pick = 0
reset
tran 10p 34n
let recovery_vccd = 1.8
let recovery_tclk = 1e-9
let recovery_first = 0.5e-9
let recovery_states = 33
set recovery_start = "01010000"
source $ROOT/meas/drive_recovery.ctl
alterparam pick = 1
reset
tran 10p 34n
let recovery_vccd = 1.8
let recovery_tclk = 1e-9
let recovery_first = 0.5e-9
let recovery_states = 33
set recovery_start = "00000100"
source $ROOT/meas/drive_recovery.ctl
quit 0
.endc
.end
