drive sequence, fifth-mode routing with tap 3 on Q of flop 2 in place of Q_N
* every state differs, the reset state too
* expect sequence_errors 33 0.1
vp0 p0 0 pulse(0 1.8 5.475n 50p 50p 7.95n 16n)
vn0 n0 0 pulse(1.8 0 5.475n 50p 50p 7.95n 16n)
vp1 p1 0 pulse(0 1.8 7.475n 50p 50p 7.95n 16n)
vn1 n1 0 pulse(1.8 0 7.475n 50p 50p 7.95n 16n)
vp2 p2 0 pulse(0 1.8 4.475n 50p 50p 7.95n 16n)
vn2 n2 0 pulse(1.8 0 4.475n 50p 50p 7.95n 16n)
vp3 p3 0 pulse(0 1.8 6.475n 50p 50p 7.95n 16n)
vn3 n3 0 pulse(1.8 0 6.475n 50p 50p 7.95n 16n)
vp4r p4r 0 pulse(1.8 0 9.475n 50p 50p 7.95n 16n)
vp4 p4 p4r pwl(0 -1.8 2.975n -1.8 3.025n 0)
vn4r n4r 0 pulse(0 1.8 9.475n 50p 50p 7.95n 16n)
vn4 n4 n4r pwl(0 1.8 2.975n 1.8 3.025n 0)
vp5 p5 0 pulse(0 1.8 11.475n 50p 50p 7.95n 16n)
vn5 n5 0 pulse(1.8 0 11.475n 50p 50p 7.95n 16n)
vp6 p6 0 pulse(0 1.8 8.475n 50p 50p 7.95n 16n)
vn6 n6 0 pulse(1.8 0 8.475n 50p 50p 7.95n 16n)
vp7 p7 0 pulse(0 1.8 10.475n 50p 50p 7.95n 16n)
vn7 n7 0 pulse(1.8 0 10.475n 50p 50p 7.95n 16n)
.control
set num_threads=1
tran 10p 37n
let drive_vccd = 1.8
let drive_tclk = 1e-9
let drive_first = 5e-9
let drive_states = 32
let drive_hold_from = 0.5e-9
let drive_hold_to = 2.5e-9
compose drive_phases values 1 3 0 10 13 7 4 6
source $ROOT/meas/drive_sequence.ctl
quit 0
.endc
.end
