Whole circuit calibrated at 20 MHz, then run at 20, 5 and 1 MHz

.model fumsine_cal_core d_cosim simulation="$ROOT/build/cosim/fumsine_cal_cosim.so" delay=300p
.include $ROOT/spice/fumsine_top.spice
.include $ROOT/benches/common/whole_circuit.spice
.param iref_value=10u
.param mode_value=0

* 320 MHz for 442 clocks, three tone periods after done, then 80 MHz for
* 20 clocks and 16 MHz for 17. Each source stops after its own clocks, so
* no breakpoint of a faster clock is left in a slower part. Each new clock
* starts with its rising edge at the handover, half a clock after the
* last falling edge.
vc320 clksrc c80top pulse(0 {vccd} 0 100p 100p 1.4625n 3.125n 442)
vc80 c80top c16top pulse(0 {vccd} 1.38125u 100p 100p 6.15n 12.5n 20)
vc16 c16top 0 pulse(0 {vccd} 1.63125u 100p 100p 31.15n 62.5n)

* the kit's mismatch switch, set in the header of every mismatch sample
.csparam mismatch_run = {MC_MM_SWITCH}

.control
set num_threads=1
save v(outp) v(outn) v(en) v(done) v(sat) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdda) v(vccd) i(vdda) i(vccd)

* tstep is 1/64 of a 320 MHz clock, so every period is a whole number of
* steps. done rises near 1.226 us at every corner. At 320 MHz the steps
* after each clock edge meet the next edge before they reach the 1 ns
* limit; at 80 and 16 MHz it sets most of the time points
* (doc/design_notes.rst, Step limit of sine20).
* No mismatch row reads the 1 MHz tone, so a mismatch sample stops after
* the 5 MHz one.
if mismatch_run > 0
  tran 48.828125p 1.63125u 0 1n
else
  tran 48.828125p 2.69375u 0 1n
end

* 20 MHz: calibration, held code and the tone over the period that ends
* at the handover
let tone_fund = 20e6
let tone_end = 1.38125u
set fumsine_root = $ROOT
source $ROOT/benches/common/tone.ctl
let flat_mvpp = vector(3)
let flat_mvpp[0] = fund_mvpp

* waveform and spectrum for the datasheet plot
let vdiff = v(outp) - v(outn)
wrdata sine20_wave vdiff
print spectrum_dbc > sine20_spectrum.txt

* 5 MHz over the period from 50 ns after its handover
let spectrum_signal = v(outp) - v(outn)
let spectrum_fund = 5e6
let spectrum_end = 1.63125u
source $ROOT/meas/spectrum.ctl
let fund5_mvpp = spectrum_fund_mvpp
let sfdr5_db = spectrum_sfdr_db
let h2_5_dbc = spectrum_h2_dbc
let h3_5_dbc = spectrum_h3_dbc
let flat_mvpp[1] = fund5_mvpp

print fund5_mvpp sfdr5_db h2_5_dbc h3_5_dbc
if mismatch_run > 0
  quit 0
end

* 1 MHz over the period from one clock after its handover
let spectrum_fund = 1e6
let spectrum_end = 2.69375u
source $ROOT/meas/spectrum.ctl
let fund1_mvpp = spectrum_fund_mvpp
let flat_mvpp[2] = fund1_mvpp

source $ROOT/meas/flatness.ctl
print fund1_mvpp flatness_db
.endc

.end
