Whole circuit off: iref removed and en low, with the clock stopped and then running

.model fumsine_cal_core d_cosim simulation="$ROOT/build/cosim/fumsine_cal_cosim.so" delay=300p
.include $ROOT/spice/fumsine_top.spice
.include $ROOT/benches/common/pins.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vload loadrail 0 {vccd}

* iref removed: no current, and the pin returned to ground through the
* 100 Mohm of the source
vrtn irefrtn 0 0
iiref irefrtn irefpin 0
rref irefrtn irefpin 100meg
vpin irefpin iref 0
vvref vrefsrc 0 {vdd-0.2013}
rvref vrefsrc vref 1k

* en stays low; the clock starts at 200 ns
vclk clksrc 0 pulse(0 {vccd} 200n 100p 100p 1.4625n 3.125n)
rclk clksrc clk 50
ven en 0 0
vmode mode 0 0

* The comparator's output latch holds its last decision with both inputs
* low, and its balance point is an operating point too, with crowbar
* current in both halves. A real latch leaves it at once; the nodeset
* starts the operating point on a decided state instead.
.nodeset v(xtop.xcomp.q)=0 v(xtop.xcomp.qb)={vdd}

.control
set num_threads=1
save v(vdda) v(vccd) i(vdda) i(vccd)

tran 48.828125p 300n 0 1n
let supply_current = -i(vdda) - i(vccd)
let supply_start = 100n
let supply_end = 200n
source $ROOT/meas/supply.ctl
let standby_ua = supply_ma * 1000
let supply_current = -i(vccd)
source $ROOT/meas/supply.ctl
let standby_vccd_ua = supply_ma * 1000
let supply_current = -i(vdda) - i(vccd)
let supply_start = 203.125n
let supply_end = 296.875n
source $ROOT/meas/supply.ctl
let off_clocked_ua = supply_ma * 1000
print standby_ua standby_vccd_ua off_clocked_ua
.endc

.end
