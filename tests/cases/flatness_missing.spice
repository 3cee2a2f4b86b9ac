Flatness: no fundamentals
* expect-fail flatness: error: no vector flat_mvpp
r1 a 0 1
.control
op
source $ROOT/meas/flatness.ctl
.endc
.end
