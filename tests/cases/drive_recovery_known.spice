drive recovery, worst start state of the corrected counter
* expect recovery_clocks 13 0.1
* expect recovery_from_01100100 13 0.1
* 13 states outside the sequence, then 20 johnson states
vcode code 0 pwl(0 38 0.975n 38 1.025n 77 1.975n 77 2.025n 155 2.975n 155 3.025n 54
+ 3.975n 54 4.025n 109 4.975n 109 5.025n 219 5.975n 219 6.025n 182
+ 6.975n 182 7.025n 108 7.975n 108 8.025n 216 8.975n 216 9.025n 176
+ 9.975n 176 10.025n 96 10.975n 96 11.025n 193 11.975n 193 12.025n 131
+ 12.975n 131 13.025n 7 13.975n 7 14.025n 15 14.975n 15 15.025n 31
+ 15.975n 31 16.025n 63 16.975n 63 17.025n 127 17.975n 127 18.025n 255
+ 18.975n 255 19.025n 254 19.975n 254 20.025n 252 20.975n 252 21.025n 248
+ 21.975n 248 22.025n 240 22.975n 240 23.025n 224 23.975n 224 24.025n 192
+ 24.975n 192 25.025n 128 25.975n 128 26.025n 0 26.975n 0 27.025n 1
+ 27.975n 1 28.025n 3 28.975n 3 29.025n 7 29.975n 7 30.025n 15 30.975n 15 31.025n 31
+ 31.975n 31 32.025n 63)
vncode ncode code 0
.include $ROOT/tests/cases/drive_recovery_gates.inc
.control
set num_threads=1
tran 10p 34n
let recovery_vccd = 1.8
let recovery_tclk = 1e-9
let recovery_first = 0.5e-9
let recovery_states = 33
set recovery_start = "01100100"
source $ROOT/meas/drive_recovery.ctl
quit 0
.endc
.end
