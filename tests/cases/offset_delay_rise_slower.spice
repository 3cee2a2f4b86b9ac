decision time, cmp rises 1.1 ns and falls 0.6 ns after the strobe
* expect offset_rise_ns 1.1 0.02
* expect offset_fall_ns 0.6 0.02
* expect decision_ns 1.1 0.02
vstrobe strobe 0 pulse(0 1.8 5n 50p 50p 3n 20n)
vcmp cmp 0 pwl(0 0 26.035n 0 26.135n 1.8 45.535n 1.8 45.635n 0 65.535n 0 65.635n 1.8)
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
