Whole circuit in the fifth-harmonic mode, calibrated at 320 MHz, then the 100 MHz tone

.model fumsine_cal_core d_cosim simulation="$ROOT/build/cosim/fumsine_cal_cosim.so" delay=300p
.include $ROOT/spice/fumsine_top.spice
.include $ROOT/benches/common/whole_circuit.spice
.param iref_value=10u
.param mode_value=1

* 320 MHz from the start, as in sine20, for 442 clocks, which ends the
* staircase period three periods after done. Runs outside CI set fclk
* lower.
.param fclk=320e6
.csparam fclk = {fclk}
vclk clksrc 0 pulse(0 {vccd} 0 100p 100p {0.5 / fclk - 100p} {1 / fclk})

.control
set num_threads=1
save v(outp) v(outn) v(en) v(done) v(sat) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdda) v(vccd) i(vdda) i(vccd)

* The staircase period of 16 clocks is 1000 steps. A step of 1/64 of a
* clock would be printed to six digits in the tran line, which at other
* clocks leaves the period off the step grid.
let tran_step = 16 / (1000 * fclk)
let tone_end = 442 / fclk
let tran_max = 320 / fclk
tran $&tran_step $&tone_end 0 $&tran_max

* the tone at 5 fclk/16 over the staircase period that ends at the stop,
* and the calibration's figures with the supply current over that period
let base = fclk / 16
let bandpass_signal = v(outp) - v(outn)
let bandpass_base = base
let bandpass_end = tone_end
source $ROOT/meas/bandpass.ctl

set fumsine_root = $ROOT
let supply_start = tone_end - 1 / base
let supply_end = tone_end
source $ROOT/benches/common/calibration.ctl

let tone_mvpp = bandpass_tone_mvpp
let spur_dbc = bandpass_spur_dbc
let spur_multiple = bandpass_spur_multiple
let sfdr_db = bandpass_sfdr_db
let image11_dbc = bandpass_image11_dbc
let image21_dbc = bandpass_image21_dbc
let sat_high = sat_level gt 0.5
print tone_mvpp spur_dbc spur_multiple sfdr_db image11_dbc image21_dbc idd_ma cal_us held_code sat_level sat_high

* waveform and spectrum for the datasheet plot
let vdiff = v(outp) - v(outn)
wrdata bandpass_wave vdiff
print bandpass_dbc > bandpass_spectrum.txt
.endc

.end
