Search settling: a strobe earlier than one window into the run
* expect-fail search: error: a strobe comes before one window of data
vs strobe 0 pwl(0 0 4.95n 0 5.05n 1.8)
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
