Whole circuit calibrated at 20 MHz, then run at 5 and 1 MHz

.model fumsine_cal_core d_cosim simulation="$ROOT/build/cosim/fumsine_cal_cosim.so" delay=300p
.include $ROOT/spice/fumsine_top.spice
.include $ROOT/benches/common/whole_circuit.spice
.param iref_value=10u

* 320 MHz until 1.38125 us, three periods after done, then 80 MHz for
* 250 ns and 16 MHz for 1062.5 ns. Each lower tone is measured over its
* last period, after 50 ns or one clock to settle. Each gate changes while
* both clocks are low, and each new clock starts with its rising edge at
* the handover.
vc320 c320 0 pulse(0 {vccd} 0 100p 100p 1.4625n 3.125n)
vc80 c80 0 pulse(0 {vccd} 1.38125u 100p 100p 6.15n 12.5n)
vc16 c16 0 pulse(0 {vccd} 1.63125u 100p 100p 31.15n 62.5n)
vg320 g320 0 pwl(0 1 1.38075u 1 1.38076u 0)
vg80 g80 0 pwl(0 0 1.38075u 0 1.38076u 1 1.63025u 1 1.63026u 0)
vg16 g16 0 pwl(0 0 1.63025u 0 1.63026u 1)
bclk clksrc 0 v = v(c320) * v(g320) + v(c80) * v(g80) + v(c16) * v(g16)

.control
set num_threads=1
save v(outp) v(outn) v(en) v(done) v(vccd)

* tstep is 1/64 of a 320 MHz clock, so every period is a whole number
* of steps. A 16 MHz clock phase lasts 31 ns; a 1 ns step limit leaves the
* edges to the truncation error (doc/design_notes.rst).
tran 48.828125p 2.69375u 0 1n

let spectrum_signal = v(outp) - v(outn)
let flat_mvpp = vector(3)

let spectrum_fund = 20e6
let spectrum_end = 1.38125u
source $ROOT/meas/spectrum.ctl
let fund20_mvpp = spectrum_fund_mvpp
let flat_mvpp[0] = spectrum_fund_mvpp

let spectrum_fund = 5e6
let spectrum_end = 1.63125u
source $ROOT/meas/spectrum.ctl
let fund5_mvpp = spectrum_fund_mvpp
let flat_mvpp[1] = spectrum_fund_mvpp

let spectrum_fund = 1e6
let spectrum_end = 2.69375u
source $ROOT/meas/spectrum.ctl
let fund1_mvpp = spectrum_fund_mvpp
let flat_mvpp[2] = spectrum_fund_mvpp

source $ROOT/meas/flatness.ctl
print fund20_mvpp fund5_mvpp fund1_mvpp flatness_db
.endc

.end
