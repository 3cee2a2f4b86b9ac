offset decision, cmp low after the first pulse and high after the last
* expect offset_decision 1 0
vstrobe strobe 0 pulse(0 1.8 5n 50p 50p 3n 20n)
vcmp cmp 0 pwl(0 0 25.6n 0 25.7n 1.8)
rstrobe strobe 0 1k
rcmp cmp 0 1k
.control
set num_threads=1
tran 10p 30n
let strobe = v(strobe)
let cmp = v(cmp)
source $ROOT/meas/offset_decision.ctl
echo "offset_decision = $&offset_decision"
.endc
.end
