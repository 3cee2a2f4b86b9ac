Need measurement: a drop that falls between codes 51 and 52 and rises elsewhere
* expect-fail need: error: the drop does not rise with the code
r1 a 0 1
.control
op
compose need_trim values 0 51 52 63
compose need_drop values 0.16 0.202 0.201 0.21
let need_target = 0.2013
source $ROOT/meas/need.ctl
print need_code
.endc
.end
