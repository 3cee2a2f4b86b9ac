offset search, trip point beyond the high end
* expect-fail offset_bracket: error: trip point above the search range
rdummy 1 0 1k
.control
set num_threads=1
op
let trip = 25e-3
let offset_low = -0.02
let offset_high = 0.02
let offset_low_checked = 0
let offset_high_checked = 0
let offset_level = offset_low
repeat 14
  let offset_decision = offset_level gt trip
  source $ROOT/meas/offset_bracket.ctl
end
echo "offset_mv = $&offset_mv"
echo "offset_step_mv = $&offset_step_mv"
.endc
.end
