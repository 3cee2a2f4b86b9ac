Coefficient generator step: bias and array from enable, after an MSB trim step and through a search, with the comparator on outn

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* reference current: 100 Mohm returned near the pin's level
vrtn irefrtn 0 0.85
iiref irefrtn irefpin 10u
rref irefrtn irefpin 100meg
vpin irefpin iref 0

* comparator reference as in the whole-circuit benches
vvref vrefsrc 0 {vdd-0.2013}
rvref vrefsrc vref 1k

* Logic outputs for the search run at 320 MHz, bias_on rising at 50 ns. A
* step is 16 clocks (50 ns), and the decisions fall on step edges 9, 12, 15,
* 18, 21 and 24, where the next code is set. The sampling switches open 3
* clocks before a decision edge, 45 clocks after the code changed, and close
* 3 clocks after it. The strobe is the clock after the opening. The codes
* are those of the search that holds 26, the typical code: its first step
* is 16 LSB, the largest of any search, and its steps take both signs. The
* control section rewrites these sources for the operating points and the
* step run.
von bon_source 0 pwl(0 0 50n 0 50.1n {vccd})
vb5 b5_source 0 pwl(0 {vccd} 500n {vccd} 500.1n 0)
vb4 b4_source 0 pwl(0 0 500n 0 500.1n {vccd})
vb3 b3_source 0 pwl(0 0 650n 0 650.1n {vccd})
vb2 b2_source 0 pwl(0 0 800n 0 800.1n {vccd} 950n {vccd} 950.1n 0)
vb1 b1_source 0 pwl(0 0 950n 0 950.1n {vccd})
vb0 b0_source 0 pwl(0 0 1100n 0 1100.1n {vccd})
vsample sample_source 0 pwl(0 0 53.125n 0 53.225n {vccd}
+ 490.625n {vccd} 490.725n 0 509.375n 0 509.475n {vccd}
+ 640.625n {vccd} 640.725n 0 659.375n 0 659.475n {vccd}
+ 790.625n {vccd} 790.725n 0 809.375n 0 809.475n {vccd}
+ 940.625n {vccd} 940.725n 0 959.375n 0 959.475n {vccd}
+ 1090.625n {vccd} 1090.725n 0 1109.375n 0 1109.475n {vccd}
+ 1240.625n {vccd} 1240.725n 0)
vstrobe strobe_source 0 pwl(0 0
+ 493.75n 0 493.85n {vccd} 496.875n {vccd} 496.975n 0
+ 643.75n 0 643.85n {vccd} 646.875n {vccd} 646.975n 0
+ 793.75n 0 793.85n {vccd} 796.875n {vccd} 796.975n 0
+ 943.75n 0 943.85n {vccd} 946.875n {vccd} 946.975n 0
+ 1093.75n 0 1093.85n {vccd} 1096.875n {vccd} 1096.975n 0
+ 1243.75n 0 1243.85n {vccd} 1246.875n {vccd} 1246.975n 0)

* 50 ohm for the logic's flop outputs, then the logic's buffers
ron bon_source bon 50
rb5 b5_source b5 50
rb4 b4_source b4 50
rb3 b3_source b3 50
rb2 b2_source b2 50
rb1 b1_source b1 50
rb0 b0_source b0 50
rsample sample_source sample_in 50
rstrobe strobe_source strobe_in 50
xoo bon 0 0 vccd vccd bias_on sky130_fd_sc_hd__buf_2
xo5 b5 0 0 vccd vccd trim5 sky130_fd_sc_hd__buf_2
xo4 b4 0 0 vccd vccd trim4 sky130_fd_sc_hd__buf_2
xo3 b3 0 0 vccd vccd trim3 sky130_fd_sc_hd__buf_2
xo2 b2 0 0 vccd vccd trim2 sky130_fd_sc_hd__buf_2
xo1 b1 0 0 vccd vccd trim1 sky130_fd_sc_hd__buf_2
xo0 b0 0 0 vccd vccd trim0 sky130_fd_sc_hd__buf_2
xoh 0 0 0 vccd vccd half sky130_fd_sc_hd__buf_2
xos sample_in 0 0 vccd vccd sample sky130_fd_sc_hd__buf_2
xot strobe_in 0 0 vccd vccd strobe sky130_fd_sc_hd__buf_2

* counter in reset: every tap to outn
xbias vdda 0 iref ix vcn vcp trim5 trim4 trim3 trim2 trim1 trim0 half bias_on fumsine_bias
xarray vdda 0 ix vcn vcp outp outn 0 0 0 0 0 0 0 0 vccd vccd vccd vccd vccd vccd vccd vccd fumsine_array
xloads vdda outp outn 0 fumsine_loads
xcomp vdda 0 outn vref sample strobe cmp fumsine_comp
xcmp_input cmp 0 0 vccd vccd cmp_logic sky130_fd_sc_hd__buf_1

* pins and the top level's wire estimates
cloadp outp 0 1p
cloadn outn 0 1p
cw_outp outp 0 100f
cw_outn outn 0 100f
cw_ix ix 0 20f
cw_vcn vcn 0 20f
cw_vcp vcp 0 20f
cw_trim5 trim5 0 10f
cw_trim4 trim4 0 10f
cw_trim3 trim3 0 10f
cw_trim2 trim2 0 10f
cw_trim1 trim1 0 10f
cw_trim0 trim0 0 10f
cw_half half 0 10f
cw_bias_on bias_on 0 10f
cw_sample sample 0 10f
cw_strobe strobe 0 10f
cw_cmp cmp 0 10f
cw_cmp_input cmp_logic 0 10f

* comparator's output latch
.ic v(xcomp.q)=0

.control
set num_threads=1
save v(vdda) v(outn) v(vccd) v(sample) i(vpin)

* search run
tran 0.1n 1.25u 0 0.5n
set search_plot = $curplot
let high = v(vccd)[0]

* settled drop of each code of the search, bias on
setplot new
set results = $curplot
let high = {$search_plot}.high
compose search_codes values 32 16 24 28 26 27
let settle_final = vector(6)
alter @von[pwl] = [ 0 $&high 1 $&high ]
alter @vsample[pwl] = [ 0 $&high 1 $&high ]
alter @vstrobe[pwl] = [ 0 0 1 0 ]
let index = 0
while index < 6
  let code = search_codes[index]
  let level5 = high * (floor(code / 32) - 2 * floor(code / 64))
  let level4 = high * (floor(code / 16) - 2 * floor(code / 32))
  let level3 = high * (floor(code / 8) - 2 * floor(code / 16))
  let level2 = high * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = high * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = high * (code - 2 * floor(code / 2))
  alter @vb5[pwl] = [ 0 $&level5 1 $&level5 ]
  alter @vb4[pwl] = [ 0 $&level4 1 $&level4 ]
  alter @vb3[pwl] = [ 0 $&level3 1 $&level3 ]
  alter @vb2[pwl] = [ 0 $&level2 1 $&level2 ]
  alter @vb1[pwl] = [ 0 $&level1 1 $&level1 ]
  alter @vb0[pwl] = [ 0 $&level0 1 $&level0 ]
  op
  set point = $curplot
  let value = v(vdda) - v(outn)
  setplot $results
  let settle_final[index] = {$point}.value
  destroy $point
  let index = index + 1
end

* step run: enable at 50 ns with the switches closed a clock later, code
* 100000 to 000000 at 1.05 us, no strobe
alter @von[pwl] = [ 0 0 50n 0 50.1n $&high ]
alter @vsample[pwl] = [ 0 0 53.125n 0 53.225n $&high ]
alter @vb5[pwl] = [ 0 $&high 1.05u $&high 1.0501u 0 ]
alter @vb4[pwl] = [ 0 0 1 0 ]
alter @vb3[pwl] = [ 0 0 1 0 ]
alter @vb2[pwl] = [ 0 0 1 0 ]
alter @vb1[pwl] = [ 0 0 1 0 ]
alter @vb0[pwl] = [ 0 0 1 0 ]
tran 0.1n 2.05u 0 0.5n
let drop = v(vdda) - v(outn)

* 0.1 LSB of the mid-code drop, which is 140 legs' worth
meas tran drop_mid avg drop from=0.95u to=1.05u > /dev/null
let lsb = drop_mid / 140
let drop_mv = drop_mid * 1000
meas tran iref_pin avg i(vpin) from=0.95u to=1.05u > /dev/null
let iref_ua = iref_pin * 1e6
print drop_mv iref_ua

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
set step_plot = $curplot

* the operating points stand in for settled levels, so code 32's must
* agree with the step run's held drop
let op_error = abs({$results}.settle_final[0] - drop_mid) / lsb
if op_error > 0.02
  echo "cg_step: error: the operating point of code 32 is $&op_error LSB off the held drop"
  quit 1
end

* The search run's drop as each opening of the sampling switches begins.
* It is read where sample has fallen by a tenth, because the switch gates'
* own edge moves outn by about 1 LSB within 0.1 ns at ff_hot, and by the
* time sample is at mid-supply that charge injection, which the vref side
* sees equally, is already in the drop.
setplot $search_plot
let settle_signal = v(vdda) - v(outn)
let settle_sample = v(sample)
let settle_threshold = 0.9 * high
let settle_final = {$results}.settle_final
let settle_lsb = {$step_plot}.lsb
source $ROOT/meas/settle.ctl
let settle_strobe_lsb = settle_worst_lsb
print settle_strobe_lsb settle_worst_at
.endc

.end
