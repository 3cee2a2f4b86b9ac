Whole circuit at 20 MHz with iref 10.5 uA at ss_cold, where the load is highest

.model fumsine_cal_core d_cosim simulation="$ROOT/build/cosim/fumsine_cal_cosim.so" delay=300p
.include $ROOT/spice/fumsine_top.spice
.include $ROOT/benches/common/whole_circuit.spice
.param iref_value=10.5u
.param mode_value=0

vclk clksrc 0 pulse(0 {vccd} 0 100p 100p 1.4625n 3.125n)

.control
set num_threads=1
save v(outp) v(outn) v(en) v(done) v(sat) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdda) v(vccd) i(vdda) i(vccd)

* tstep is 1/64 of a clock, so every period is a whole number of steps.
* done rises near 1.226 us at every corner, and the run ends three periods
* and 5 ns later.
tran 48.828125p 1.38125u 0 1n

let tone_fund = 20e6
let tone_end = 1.38125u
set fumsine_root = $ROOT
source $ROOT/benches/common/tone.ctl
.endc

.end
