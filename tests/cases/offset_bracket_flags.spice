offset search with an end flag that is not a logic level
* expect-fail offset_bracket: error: end flags are neither 0 nor 1
rdummy 1 0 1k
.control
set num_threads=1
op
let offset_low = -0.02
let offset_high = 0.02
let offset_low_checked = 2
let offset_high_checked = 0
let offset_level = offset_low
let offset_decision = 0
source $ROOT/meas/offset_bracket.ctl
echo "offset_mv = $&offset_mv"
.endc
.end
