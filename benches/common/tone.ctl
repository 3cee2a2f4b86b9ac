*ng_script
* Figures of a whole-circuit run: the tone over the period that ends at
* tone_end, then the calibration's figures with the supply current over
* that period. Prints them. The deck sets fumsine_root, because signoff
* replaces $ROOT in deck text only.

let spectrum_signal = v(outp) - v(outn)
let spectrum_fund = tone_fund
let spectrum_end = tone_end
source $fumsine_root/meas/spectrum.ctl

let supply_start = tone_end - 1 / tone_fund
let supply_end = tone_end
source $fumsine_root/benches/common/calibration.ctl

let fund_mvpp = spectrum_fund_mvpp
let sfdr_db = spectrum_sfdr_db
let h2_dbc = spectrum_h2_dbc
let h3_dbc = spectrum_h3_dbc
let h15_dbc = spectrum_h15_dbc
let h17_dbc = spectrum_h17_dbc
print fund_mvpp sfdr_db h2_dbc h3_dbc h15_dbc h17_dbc idd_ma cal_us held_code sat_level
