Search settling: no drop vector
* expect-fail search: error: no vector search_drop
vs strobe 0 pwl(0 0 99.95n 0 100.05n 1.8)
.control
op
tran 0.05n 400n 0 0.05n
let search_strobe = v(strobe)
let search_threshold = 0.9
let search_lsb = 1m
let search_window = 10n
source $ROOT/meas/search.ctl
.endc
.end
