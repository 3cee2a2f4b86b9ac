*ng_script
* Figures of a whole-circuit run: the tone over the period that ends at
* tone_end, supply current over that period, calibration time, held code
* and sat. Prints them. The deck sets fumsine_root, because signoff
* replaces $ROOT in deck text only.

let last = length(time) - 1
let high = v(vccd)[last]

let spectrum_signal = v(outp) - v(outn)
let spectrum_fund = tone_fund
let spectrum_end = tone_end
source $fumsine_root/meas/spectrum.ctl

let supply_current = -i(vdda) - i(vccd)
let supply_start = tone_end - 1 / tone_fund
let supply_end = tone_end
source $fumsine_root/meas/supply.ctl

* iref pin current over the same period
unlet iref_average
meas tran iref_average avg i(vpin) from=$&supply_start to=$&supply_end > /dev/null
if ( iref_average eq iref_average )
else
  echo "tone: error: no iref pin current"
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

let fund_mvpp = spectrum_fund_mvpp
let sfdr_db = spectrum_sfdr_db
let h2_dbc = spectrum_h2_dbc
let h3_dbc = spectrum_h3_dbc
let h15_dbc = spectrum_h15_dbc
let h17_dbc = spectrum_h17_dbc
let idd_ma = supply_ma
print fund_mvpp sfdr_db h2_dbc h3_dbc h15_dbc h17_dbc idd_ma cal_us held_code sat_level
