Search settling: a strobe that never rises
* expect-fail search: error: no strobe
vs strobe 0 0
vd drop 0 0.2
.control
op
tran 0.05n 400n 0 0.05n
let search_drop = v(drop)
let search_strobe = v(strobe)
let search_threshold = 0.9
let search_lsb = 1m
let search_window = 10n
source $ROOT/meas/search.ctl
.endc
.end
