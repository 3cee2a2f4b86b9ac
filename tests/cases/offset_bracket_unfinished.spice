offset search stopped before the high end was tried leaves offset_mv alone
* expect offset_mv 999 0
rdummy 1 0 1k
.control
set num_threads=1
op
let offset_mv = 999
let offset_low = -0.02
let offset_high = 0.02
let offset_low_checked = 0
let offset_high_checked = 0
let offset_level = offset_low
let offset_decision = 0
source $ROOT/meas/offset_bracket.ctl
echo "offset_mv = $&offset_mv"
.endc
.end
