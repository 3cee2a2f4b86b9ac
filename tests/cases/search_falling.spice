Search settling: three strobes; the drop falls 0.2, 0.5 and 0.1 LSB in the 10 ns before them
* expect search_settle_lsb 0.5 1e-3
vs strobe 0 pwl(0 0 99.95n 0 100.05n 1.8 110n 1.8 110.1n 0 199.95n 0 200.05n 1.8 210n 1.8 210.1n 0 299.95n 0 300.05n 1.8 310n 1.8 310.1n 0)
vd drop 0 pwl(0 0.2 90n 0.2 100n 0.1998 190n 0.1998 200n 0.1993 290n 0.1993 300n 0.1992 400n 0.1992)
.control
op
tran 0.05n 400n 0 0.05n
let search_drop = v(drop)
let search_strobe = v(strobe)
let search_threshold = 0.9
let search_lsb = 1m
let search_window = 10n
source $ROOT/meas/search.ctl
print search_settle_lsb search_count
.endc
.end
