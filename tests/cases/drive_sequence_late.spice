drive sequence, samples past the end of the run
* expect-fail drive_sequence: error: samples outside
vp0 p0 0 pulse(0 1.8 4.475n 50p 50p 7.95n 16n)
vn0 n0 0 pulse(1.8 0 4.475n 50p 50p 7.95n 16n)
vp1 p1 0 pulse(0 1.8 5.475n 50p 50p 7.95n 16n)
vn1 n1 0 pulse(1.8 0 5.475n 50p 50p 7.95n 16n)
vp2 p2 0 pulse(0 1.8 6.475n 50p 50p 7.95n 16n)
vn2 n2 0 pulse(1.8 0 6.475n 50p 50p 7.95n 16n)
vp3 p3 0 pulse(0 1.8 7.475n 50p 50p 7.95n 16n)
vn3 n3 0 pulse(1.8 0 7.475n 50p 50p 7.95n 16n)
vp4 p4 0 pulse(0 1.8 8.475n 50p 50p 7.95n 16n)
vn4 n4 0 pulse(1.8 0 8.475n 50p 50p 7.95n 16n)
vp5 p5 0 pulse(0 1.8 9.475n 50p 50p 7.95n 16n)
vn5 n5 0 pulse(1.8 0 9.475n 50p 50p 7.95n 16n)
vp6 p6 0 pulse(0 1.8 10.475n 50p 50p 7.95n 16n)
vn6 n6 0 pulse(1.8 0 10.475n 50p 50p 7.95n 16n)
vp7 p7 0 pulse(0 1.8 11.475n 50p 50p 7.95n 16n)
vn7 n7 0 pulse(1.8 0 11.475n 50p 50p 7.95n 16n)
.control
set num_threads=1
tran 10p 37n
let drive_vccd = 1.8
let drive_tclk = 1e-9
let drive_first = 5e-9
let drive_states = 40
let drive_hold_from = 0.5e-9
let drive_hold_to = 4e-9
let drive_phases = vector(8)
source $ROOT/meas/drive_sequence.ctl
quit 0
.endc
.end
