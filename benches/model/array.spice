Array tables for the model: tap currents over ix, output slope, steering, tail coupling

* Both outputs are held by sources: the tables are defined at fixed output
* voltages, and the model puts the loads back around them. tap_v0 is the
* middle of the output swing, and ix spans the trim codes with 15 % margin.
.param tap_v0 = {vdd - 0.2013 / 2}
.param slope_step = 0.1
.param ix_low = {0.85 * trim_current_0_0}
.param ix_high = {1.15 * trim_current_63_1}
.csparam ix_low = {ix_low}
.csparam ix_high = {ix_high}
.csparam tap_v0 = {tap_v0}
.csparam slope_step = {slope_step}
.csparam gate_level = {vccd}
.csparam coupling_frequency = 20e6

* Gate crossing level from the drive's edges taken as linear ramps: a
* rising and a falling edge with 50 % delays dr, df and 10-90 % slews sr, sf
* cross at 0.5 + 0.8 (df - dr) / (sr + sf) of the high level.
.param cross_0 = {0.5 + 0.4 * (edge_delay_0_3 - edge_delay_0_0) / (edge_slew_0_0 + edge_slew_0_3) + 0.4 * (edge_delay_0_1 - edge_delay_0_2) / (edge_slew_0_1 + edge_slew_0_2)}
.param cross_1 = {0.5 + 0.4 * (edge_delay_1_3 - edge_delay_1_0) / (edge_slew_1_0 + edge_slew_1_3) + 0.4 * (edge_delay_1_1 - edge_delay_1_2) / (edge_slew_1_1 + edge_slew_1_2)}
.param cross_2 = {0.5 + 0.4 * (edge_delay_2_3 - edge_delay_2_0) / (edge_slew_2_0 + edge_slew_2_3) + 0.4 * (edge_delay_2_1 - edge_delay_2_2) / (edge_slew_2_1 + edge_slew_2_2)}
.param cross_3 = {0.5 + 0.4 * (edge_delay_3_3 - edge_delay_3_0) / (edge_slew_3_0 + edge_slew_3_3) + 0.4 * (edge_delay_3_1 - edge_delay_3_2) / (edge_slew_3_1 + edge_slew_3_2)}
.param cross_4 = {0.5 + 0.4 * (edge_delay_4_3 - edge_delay_4_0) / (edge_slew_4_0 + edge_slew_4_3) + 0.4 * (edge_delay_4_1 - edge_delay_4_2) / (edge_slew_4_1 + edge_slew_4_2)}
.param cross_5 = {0.5 + 0.4 * (edge_delay_5_3 - edge_delay_5_0) / (edge_slew_5_0 + edge_slew_5_3) + 0.4 * (edge_delay_5_1 - edge_delay_5_2) / (edge_slew_5_1 + edge_slew_5_2)}
.param cross_6 = {0.5 + 0.4 * (edge_delay_6_3 - edge_delay_6_0) / (edge_slew_6_0 + edge_slew_6_3) + 0.4 * (edge_delay_6_1 - edge_delay_6_2) / (edge_slew_6_1 + edge_slew_6_2)}
.param cross_7 = {0.5 + 0.4 * (edge_delay_7_3 - edge_delay_7_0) / (edge_slew_7_0 + edge_slew_7_3) + 0.4 * (edge_delay_7_1 - edge_delay_7_2) / (edge_slew_7_1 + edge_slew_7_2)}
.param steer_cm = {vccd * (cross_0 + cross_1 + cross_2 + cross_3 + cross_4 + cross_5 + cross_6 + cross_7) / 8}
.csparam steer_cm = {steer_cm}

vdda vdda 0 {vdd}
vbench bench 0 {vdd}

* reference current: 100 Mohm returned near the pin's level
vrtn irefrtn 0 0.85
iiref irefrtn irefpin 10u
rref irefrtn irefpin 100meg
vpin irefpin iref 0

* Cascode lines from the bias block at code 32 and iref 10 uA. bias_on is
* low, so every leg goes to the dump and the bench source is the array's
* only ix. The lines do not depend on the legs.
vtrim5 trim5 0 {vccd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhalf half 0 0
vbias_on bias_on 0 0
xbias vdda 0 iref ix_bias vcn vcp trim5 trim4 trim3 trim2 trim1 trim0 half bias_on fumsine_bias

iix bench ix {ix_low}

* Gate levels: the control section sets the DC values for the tables over
* ix and output voltage. The steering table is a slow ramp of one tap at a
* time in a transient, each tap off (both gates low) outside its window.
.param window = 90u settle = 5u ramp = 80u
.csparam window = {window}
.csparam settle = {settle}
.csparam ramp = {ramp}
vp0 p0 0 dc 0 pwl(0 0 1n {steer_cm - 0.2} {settle} {steer_cm - 0.2} {settle + ramp} {steer_cm + 0.2} {settle + ramp + 1n} 0)
vn0 n0 0 dc {vccd} pwl(0 0 1n {steer_cm + 0.2} {settle} {steer_cm + 0.2} {settle + ramp} {steer_cm - 0.2} {settle + ramp + 1n} 0)
vp1 p1 0 dc 0 pwl(0 0 {1 * window} 0 {1 * window + 1n} {steer_cm - 0.2} {1 * window + settle} {steer_cm - 0.2} {1 * window + settle + ramp} {steer_cm + 0.2} {1 * window + settle + ramp + 1n} 0)
vn1 n1 0 dc {vccd} pwl(0 0 {1 * window} 0 {1 * window + 1n} {steer_cm + 0.2} {1 * window + settle} {steer_cm + 0.2} {1 * window + settle + ramp} {steer_cm - 0.2} {1 * window + settle + ramp + 1n} 0)
vp2 p2 0 dc 0 pwl(0 0 {2 * window} 0 {2 * window + 1n} {steer_cm - 0.2} {2 * window + settle} {steer_cm - 0.2} {2 * window + settle + ramp} {steer_cm + 0.2} {2 * window + settle + ramp + 1n} 0)
vn2 n2 0 dc {vccd} pwl(0 0 {2 * window} 0 {2 * window + 1n} {steer_cm + 0.2} {2 * window + settle} {steer_cm + 0.2} {2 * window + settle + ramp} {steer_cm - 0.2} {2 * window + settle + ramp + 1n} 0)
vp3 p3 0 dc 0 pwl(0 0 {3 * window} 0 {3 * window + 1n} {steer_cm - 0.2} {3 * window + settle} {steer_cm - 0.2} {3 * window + settle + ramp} {steer_cm + 0.2} {3 * window + settle + ramp + 1n} 0)
vn3 n3 0 dc {vccd} pwl(0 0 {3 * window} 0 {3 * window + 1n} {steer_cm + 0.2} {3 * window + settle} {steer_cm + 0.2} {3 * window + settle + ramp} {steer_cm - 0.2} {3 * window + settle + ramp + 1n} 0)
vp4 p4 0 dc 0 pwl(0 0 {4 * window} 0 {4 * window + 1n} {steer_cm - 0.2} {4 * window + settle} {steer_cm - 0.2} {4 * window + settle + ramp} {steer_cm + 0.2} {4 * window + settle + ramp + 1n} 0)
vn4 n4 0 dc {vccd} pwl(0 0 {4 * window} 0 {4 * window + 1n} {steer_cm + 0.2} {4 * window + settle} {steer_cm + 0.2} {4 * window + settle + ramp} {steer_cm - 0.2} {4 * window + settle + ramp + 1n} 0)
vp5 p5 0 dc 0 pwl(0 0 {5 * window} 0 {5 * window + 1n} {steer_cm - 0.2} {5 * window + settle} {steer_cm - 0.2} {5 * window + settle + ramp} {steer_cm + 0.2} {5 * window + settle + ramp + 1n} 0)
vn5 n5 0 dc {vccd} pwl(0 0 {5 * window} 0 {5 * window + 1n} {steer_cm + 0.2} {5 * window + settle} {steer_cm + 0.2} {5 * window + settle + ramp} {steer_cm - 0.2} {5 * window + settle + ramp + 1n} 0)
vp6 p6 0 dc 0 pwl(0 0 {6 * window} 0 {6 * window + 1n} {steer_cm - 0.2} {6 * window + settle} {steer_cm - 0.2} {6 * window + settle + ramp} {steer_cm + 0.2} {6 * window + settle + ramp + 1n} 0)
vn6 n6 0 dc {vccd} pwl(0 0 {6 * window} 0 {6 * window + 1n} {steer_cm + 0.2} {6 * window + settle} {steer_cm + 0.2} {6 * window + settle + ramp} {steer_cm - 0.2} {6 * window + settle + ramp + 1n} 0)
vp7 p7 0 dc 0 pwl(0 0 {7 * window} 0 {7 * window + 1n} {steer_cm - 0.2} {7 * window + settle} {steer_cm - 0.2} {7 * window + settle + ramp} {steer_cm + 0.2} {7 * window + settle + ramp + 1n} 0)
vn7 n7 0 dc {vccd} pwl(0 0 {7 * window} 0 {7 * window + 1n} {steer_cm + 0.2} {7 * window + settle} {steer_cm + 0.2} {7 * window + settle + ramp} {steer_cm - 0.2} {7 * window + settle + ramp + 1n} 0)

xarray vdda 0 ix vcn vcp outp outn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 fumsine_array
vop outp 0 dc {tap_v0} ac 0
von outn 0 dc {tap_v0} ac 0

.control
set num_threads=1
setplot new
set results = $curplot
let ix_values = ix_low + (ix_high - ix_low) * vector(5) / 4
let ix_step = (ix_high - ix_low) / 4

* sweeps stop a tenth of a step past their last point, so that rounding
* never drops it
let ix_stop = ix_high + ix_step / 10
let ix_mid = ix_values[2]
let currents = vector(40)
let slopes = vector(8)
let slope_low = tap_v0 - slope_step
let slope_high = tap_v0 + slope_step
let slope_stop = slope_high + slope_step / 10

* each tap alone on outp, the rest on outn, over ix and around tap_v0
let tap = 0
while tap < 8
  foreach other 0 1 2 3 4 5 6 7
    alter vp$other dc = 0
    alter vn$other dc = $&gate_level
  end
  alter vp$&tap dc = $&gate_level
  alter vn$&tap dc = 0
  alter iix dc = $&ix_low
  dc iix $&ix_low $&ix_stop $&ix_step
  set point = $curplot
  let value = -i(vop)
  let count = length(value)
  if count <> 5
    echo "array: error: the ix sweep gave $&count points, not 5"
    quit 1
  end
  setplot $results
  let column = 0
  while column < 5
    let currents[5 * tap + column] = {$point}.value[column]
    let column = column + 1
  end
  destroy $point

  alter iix dc = $&ix_mid
  dc vop $&slope_low $&slope_stop $&slope_step
  set point = $curplot
  let value = -i(vop)
  let count = length(value)
  if count <> 3
    echo "array: error: the output sweep gave $&count points, not 3"
    quit 1
  end
  setplot $results
  let slopes[tap] = ({$point}.value[2] - {$point}.value[0]) / (2 * slope_step) / {$point}.value[1]
  destroy $point
  let tap = tap + 1
end

* Coupling of each output to the tail nodes at the middle ix. Charge that
* an output pushes into a tail leaves through whichever switch is on, so
* with both outputs held, the current that reaches the other output grows
* by one tap's coupling each time a tap moves over to it. State s has
* taps 0 to s - 1 on outp.
alter iix dc = $&ix_mid
let coupling_into_n = vector(9)
let coupling_into_p = vector(9)
let state = 0
while state < 9
  let tap = 0
  while tap < 8
    if tap < state
      alter vp$&tap dc = $&gate_level
      alter vn$&tap dc = 0
    else
      alter vp$&tap dc = 0
      alter vn$&tap dc = $&gate_level
    end
    let tap = tap + 1
  end
  alter @vop[acmag] = 1
  alter @von[acmag] = 0
  ac lin 1 $&coupling_frequency $&coupling_frequency
  set point = $curplot
  let value = real(imag(i(von)) / (2 * pi * coupling_frequency))
  setplot $results
  let coupling_into_n[state] = {$point}.value
  destroy $point
  alter @vop[acmag] = 0
  alter @von[acmag] = 1
  ac lin 1 $&coupling_frequency $&coupling_frequency
  set point = $curplot
  let value = real(imag(i(vop)) / (2 * pi * coupling_frequency))
  setplot $results
  let coupling_into_p[state] = {$point}.value
  destroy $point
  let state = state + 1
end
alter @von[acmag] = 0
source $ROOT/meas/model_coupling.ctl

* Steering of each tap alone at the middle ix, the others off. A DC point
* of the array takes hundreds of Newton iterations, a ramp step a few. At
* 10 mV a microsecond the tail nodes' charging current is negligible, and
* steps of an eighth of the grid keep the interpolation onto it exact.
let steps = 81
let dv_values = 0.8 * vector(steps) / (steps - 1) - 0.4
let fractions = vector(8 * steps)
foreach other 0 1 2 3 4 5 6 7
  alter vp$other dc = 0
  alter vn$other dc = 0
end
alter iix dc = $&ix_mid
let grid = ramp / (steps - 1)
let limit = grid / 8
let stop = 8 * window
option method=gear
save outp outn i(vop) i(von) i(vpin)
tran $&grid $&stop 0 $&limit
set point = $curplot
let iref_ua = i(vpin)[0] * 1e6
print iref_ua
linearize i(vop) i(von)
set grid_plot = $curplot
let into_p = -i(vop)
let into_n = -i(von)
let share = into_p / (into_p + into_n)
setplot $results
let tap = 0
while tap < 8
  let index = 0
  while index < steps
    let sample = floor((tap * window + settle) / grid + 0.5) + index
    let fractions[steps * tap + index] = {$grid_plot}.share[sample]
    let index = index + 1
  end
  let tap = tap + 1
end
destroy $grid_plot
destroy $point

* full steering at both ends of the table, rising in between
let tap = 0
while tap < 8
  let rise = fractions[steps * tap + 1, steps * tap + steps - 1] - fractions[steps * tap, steps * tap + steps - 2]
  if vecmin(rise) < 0
    echo "array: error: the steering of tap $&tap falls somewhere"
    quit 1
  end
  let first = fractions[steps * tap]
  let last = fractions[steps * tap + steps - 1]
  if first > 1e-3
    echo "array: error: tap $&tap keeps $&first of its current on outp at the low end"
    quit 1
  end
  if last < 1 - 1e-3
    echo "array: error: tap $&tap puts only $&last of its current on outp at the high end"
    quit 1
  end
  let tap = tap + 1
end

set print_name = array_ix
let print_values = ix_values
let print_columns = 1
let print_first = 0
source $ROOT/meas/model_print.ctl
set print_name = tap_current
let print_values = currents
let print_columns = 5
source $ROOT/meas/model_print.ctl
set print_name = tap_v0
let print_values = tap_v0
let print_columns = 1
source $ROOT/meas/model_print.ctl
set print_name = tap_slope
let print_values = slopes
source $ROOT/meas/model_print.ctl
set print_name = steer_dv
let print_values = dv_values
source $ROOT/meas/model_print.ctl
set print_name = steer
let print_values = fractions
let print_columns = steps
source $ROOT/meas/model_print.ctl
set print_name = steer_cm
let print_values = steer_cm
let print_columns = 1
source $ROOT/meas/model_print.ctl
set print_name = tail_cap
let print_values = coupling_result
let print_columns = 2
source $ROOT/meas/model_print.ctl
.endc

.end
