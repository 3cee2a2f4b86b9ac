Search settling: three strobes, the first worst; the drop moves 0.5, 0.2 and 0.1 LSB in the 10 ns before them
* expect search_settle_lsb 0.5 1e-3
vs strobe 0 pwl(0 0 99.95n 0 100.05n 1.8 110n 1.8 110.1n 0 199.95n 0 200.05n 1.8 210n 1.8 210.1n 0 299.95n 0 300.05n 1.8 310n 1.8 310.1n 0)
vd drop 0 pwl(0 0.2 90n 0.2 100n 0.2005 190n 0.2005 200n 0.2007 290n 0.2007 300n 0.2008 400n 0.2008)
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
