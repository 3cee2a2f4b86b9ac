Whole circuit at 5 MHz: calibration from en, then the tone

.model fumsine_cal_core d_cosim simulation="$ROOT/build/cosim/fumsine_cal_cosim.so" delay=300p
.include $ROOT/spice/fumsine_top.spice
.include $ROOT/benches/common/whole_circuit.spice
.param iref_value=10u
.param mode_value=0

vclk clksrc 0 pulse(0 {vccd} 0 100p 100p 6.15n 12.5n)

.control
set num_threads=1
save v(outp) v(outn) v(en) v(done) v(sat) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdda) v(vccd) i(vdda) i(vccd)

* tstep is 1/64 of a clock, so every period is a whole number of steps.
* done rises near 4.838 us, and the run ends three periods and 12 ns later.
* sine5 runs at tt alone, where a 1 ns step limit gave the same code and
* figures as 50 ps (doc/design_notes.rst, Step limit at the slower clocks).
tran 195.3125p 5.45u 0 1n

let tone_fund = 5e6
let tone_end = 5.45u
set fumsine_root = $ROOT
source $ROOT/benches/common/tone.ctl

* waveform and spectrum for the datasheet plot
let vdiff = v(outp) - v(outn)
wrdata sine5_wave vdiff
print spectrum_dbc > sine5_spectrum.txt
.endc

.end
