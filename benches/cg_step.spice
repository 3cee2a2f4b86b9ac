Coefficient generator step: bias and array from enable and from an MSB trim step

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

iiref vdda iref 10u
rref vdda iref 10meg

* enable at 50 ns, code 100000 to 000000 at 1.05 us, through the logic's buffers
von bon 0 pwl(0 0 50n 0 50.1n {vccd})
vb5 b5 0 pwl(0 {vccd} 1.05u {vccd} 1.0501u 0)
xoo bon 0 0 vccd vccd bias_on sky130_fd_sc_hd__buf_2
xo5 b5 0 0 vccd vccd trim5 sky130_fd_sc_hd__buf_2
xo4 0 0 0 vccd vccd trim4 sky130_fd_sc_hd__buf_2
xo3 0 0 0 vccd vccd trim3 sky130_fd_sc_hd__buf_2
xo2 0 0 0 vccd vccd trim2 sky130_fd_sc_hd__buf_2
xo1 0 0 0 vccd vccd trim1 sky130_fd_sc_hd__buf_2
xo0 0 0 0 vccd vccd trim0 sky130_fd_sc_hd__buf_2
xoh 0 0 0 vccd vccd half sky130_fd_sc_hd__buf_2

* counter in reset: every tap to outn
xbias vdda 0 iref ix vcn vcp trim5 trim4 trim3 trim2 trim1 trim0 half bias_on fumsine_bias
xarray vdda 0 ix vcn vcp outp outn 0 0 0 0 0 0 0 0 vccd vccd vccd vccd vccd vccd vccd vccd fumsine_array
xloads vdda outp outn 0 fumsine_loads
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save v(vdda) v(outn)
tran 0.1n 2.05u 0 0.5n
let drop = v(vdda) - v(outn)

* 0.1 LSB of the mid-code drop, which is 140 legs' worth
meas tran drop_mid avg drop from=0.95u to=1.05u > /dev/null
let lsb = drop_mid / 140
let drop_mv = drop_mid * 1000
print drop_mv

let step_signal = drop
let step_tolerance = 0.1 * lsb
let step_at = 50n
let step_until = 1.05u
source $ROOT/meas/step.ctl
let overshoot_en_pct = step_overshoot_pct
let settle_en_ns = step_settle_ns

let step_at = 1.05u
let step_until = 2.05u
source $ROOT/meas/step.ctl
let overshoot_msb_pct = step_overshoot_pct
let settle_msb_ns = step_settle_ns

let overshoot_pct = step_worst_pct
print overshoot_pct overshoot_en_pct overshoot_msb_pct settle_en_ns settle_msb_ns
.endc

.end
