decision time, cmp never leaves the low rail
* expect-fail offset_delay: error: cmp not high before pulse 3
vstrobe strobe 0 pulse(0 1.8 5n 50p 50p 3n 20n)
vcmp cmp 0 pwl(0 0 80n 0)
rstrobe strobe 0 1k
rcmp cmp 0 1k
.control
set num_threads=1
tran 10p 80n
let strobe = v(strobe)
let cmp = v(cmp)
source $ROOT/meas/offset_delay.ctl
echo "offset_rise_ns = $&offset_rise_ns"
echo "offset_fall_ns = $&offset_fall_ns"
echo "decision_ns = $&decision_ns"
.endc
.end
