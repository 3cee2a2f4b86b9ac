decision time with three strobe pulses only
* expect-fail offset_delay: error: fewer than four strobe pulses
vstrobe strobe 0 pulse(0 1.8 5n 50p 50p 3n 20n)
vcmp cmp 0 pwl(0 0 25.535n 0 25.635n 1.8 46.035n 1.8 46.135n 0)
rstrobe strobe 0 1k
rcmp cmp 0 1k
.control
set num_threads=1
tran 10p 60n
let strobe = v(strobe)
let cmp = v(cmp)
source $ROOT/meas/offset_delay.ctl
echo "decision_ns = $&decision_ns"
.endc
.end
