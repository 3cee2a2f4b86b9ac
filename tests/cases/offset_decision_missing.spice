offset decision without a cmp vector
* expect-fail offset_decision: error: no cmp vector
vstrobe strobe 0 pulse(0 1.8 5n 50p 50p 3n 20n)
rstrobe strobe 0 1k
.control
set num_threads=1
tran 10p 30n
let strobe = v(strobe)
source $ROOT/meas/offset_decision.ctl
echo "offset_decision = $&offset_decision"
.endc
.end
