*ng_script
* Calibration figures of a whole-circuit run: supply current and iref pin
* current from supply_start to supply_end, en to done, held code and sat.
* The deck sets fumsine_root.

let last = length(time) - 1
let high = v(vccd)[last]

let supply_current = -i(vdda) - i(vccd)
source $fumsine_root/meas/supply.ctl

* iref pin current over the same period
unlet iref_average
meas tran iref_average avg i(vpin) from=$&supply_start to=$&supply_end > /dev/null
if ( iref_average eq iref_average )
else
  echo "calibration: error: no iref pin current"
  quit 1
end
let iref_ua = iref_average * 1e6
print iref_ua

let cal_en = v(en)
let cal_done = v(done)
let cal_threshold = high / 2
source $fumsine_root/meas/caltime.ctl

let code_bits = vector(6)
let code_bits[0] = v(trim5)[last]
let code_bits[1] = v(trim4)[last]
let code_bits[2] = v(trim3)[last]
let code_bits[3] = v(trim2)[last]
let code_bits[4] = v(trim1)[last]
let code_bits[5] = v(trim0)[last]
let code_high = high
source $fumsine_root/meas/code.ctl
let sat_level = v(sat)[last] / high
let idd_ma = supply_ma
