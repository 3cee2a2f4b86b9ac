decision time without a strobe vector
* expect-fail offset_delay: error: no strobe vector
vcmp cmp 0 pwl(0 0 25.535n 0 25.635n 1.8 46.035n 1.8 46.135n 0 65.535n 0 65.635n 1.8)
rcmp cmp 0 1k
.control
set num_threads=1
tran 10p 80n
let cmp = v(cmp)
source $ROOT/meas/offset_delay.ctl
echo "decision_ns = $&decision_ns"
.endc
.end
