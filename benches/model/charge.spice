Gate feedthrough charge for the model: each edge into its output, and its slope with the output level

* Outputs are held by sources, because the charge is defined as the
* current into a fixed output, and ix is 0. Each gate is a ramp with the
* drive's slew for that edge, 50 % points offset by the drive's delays so
* that p and n cross as they do in the drive. Each tap has a slot of
* its own and goes through two cycles, and the second is measured.
.param tap_v0 = {vdd - 0.2013 / 2}
.param slot = 10n
.csparam slot = {slot}

* The charge of an edge also follows its output's level once the tail
* current flows, so two more runs hold the outputs a step apart either
* way, as the tone moves them, with the array table's middle current.
.param level_step = 0.1
.csparam level_step = {level_step}
.csparam level_high = {tap_v0 + level_step}
.csparam level_low = {tap_v0 - level_step}
.csparam tail_current = {array_ix_2_0}

* half of each full ramp, whose 10 to 90 % part is the slew
.param half_0_0 = {edge_slew_0_0 / 1.6}
.param half_0_1 = {edge_slew_0_1 / 1.6}
.param half_0_2 = {edge_slew_0_2 / 1.6}
.param half_0_3 = {edge_slew_0_3 / 1.6}
.param half_1_0 = {edge_slew_1_0 / 1.6}
.param half_1_1 = {edge_slew_1_1 / 1.6}
.param half_1_2 = {edge_slew_1_2 / 1.6}
.param half_1_3 = {edge_slew_1_3 / 1.6}
.param half_2_0 = {edge_slew_2_0 / 1.6}
.param half_2_1 = {edge_slew_2_1 / 1.6}
.param half_2_2 = {edge_slew_2_2 / 1.6}
.param half_2_3 = {edge_slew_2_3 / 1.6}
.param half_3_0 = {edge_slew_3_0 / 1.6}
.param half_3_1 = {edge_slew_3_1 / 1.6}
.param half_3_2 = {edge_slew_3_2 / 1.6}
.param half_3_3 = {edge_slew_3_3 / 1.6}
.param half_4_0 = {edge_slew_4_0 / 1.6}
.param half_4_1 = {edge_slew_4_1 / 1.6}
.param half_4_2 = {edge_slew_4_2 / 1.6}
.param half_4_3 = {edge_slew_4_3 / 1.6}
.param half_5_0 = {edge_slew_5_0 / 1.6}
.param half_5_1 = {edge_slew_5_1 / 1.6}
.param half_5_2 = {edge_slew_5_2 / 1.6}
.param half_5_3 = {edge_slew_5_3 / 1.6}
.param half_6_0 = {edge_slew_6_0 / 1.6}
.param half_6_1 = {edge_slew_6_1 / 1.6}
.param half_6_2 = {edge_slew_6_2 / 1.6}
.param half_6_3 = {edge_slew_6_3 / 1.6}
.param half_7_0 = {edge_slew_7_0 / 1.6}
.param half_7_1 = {edge_slew_7_1 / 1.6}
.param half_7_2 = {edge_slew_7_2 / 1.6}
.param half_7_3 = {edge_slew_7_3 / 1.6}

vdda vdda 0 {vdd}
vbench bench 0 {vdd}

* reference current: 100 Mohm returned near the pin's level
vrtn irefrtn 0 0.85
iiref irefrtn irefpin 10u
rref irefrtn irefpin 100meg
vpin irefpin iref 0

* cascode lines as in the array bench, ix off
vtrim5 trim5 0 {vccd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhalf half 0 0
vbias_on bias_on 0 0
xbias vdda 0 iref ix_bias vcn vcp trim5 trim4 trim3 trim2 trim1 trim0 half bias_on fumsine_bias
iix bench ix 0

* p rises and n falls at 1 and 5 ns into the slot, p falls and n rises at
* 3 and 7 ns, each 50 % point later by the edge delay
vp0 p0 0 pwl(0 0 {0 * slot + 1n + edge_delay_0_0 - half_0_0} 0 {0 * slot + 1n + edge_delay_0_0 + half_0_0} {vccd} {0 * slot + 3n + edge_delay_0_1 - half_0_1} {vccd} {0 * slot + 3n + edge_delay_0_1 + half_0_1} 0 {0 * slot + 5n + edge_delay_0_0 - half_0_0} 0 {0 * slot + 5n + edge_delay_0_0 + half_0_0} {vccd} {0 * slot + 7n + edge_delay_0_1 - half_0_1} {vccd} {0 * slot + 7n + edge_delay_0_1 + half_0_1} 0)
vn0 n0 0 pwl(0 {vccd} {0 * slot + 1n + edge_delay_0_3 - half_0_3} {vccd} {0 * slot + 1n + edge_delay_0_3 + half_0_3} 0 {0 * slot + 3n + edge_delay_0_2 - half_0_2} 0 {0 * slot + 3n + edge_delay_0_2 + half_0_2} {vccd} {0 * slot + 5n + edge_delay_0_3 - half_0_3} {vccd} {0 * slot + 5n + edge_delay_0_3 + half_0_3} 0 {0 * slot + 7n + edge_delay_0_2 - half_0_2} 0 {0 * slot + 7n + edge_delay_0_2 + half_0_2} {vccd})
vp1 p1 0 pwl(0 0 {1 * slot + 1n + edge_delay_1_0 - half_1_0} 0 {1 * slot + 1n + edge_delay_1_0 + half_1_0} {vccd} {1 * slot + 3n + edge_delay_1_1 - half_1_1} {vccd} {1 * slot + 3n + edge_delay_1_1 + half_1_1} 0 {1 * slot + 5n + edge_delay_1_0 - half_1_0} 0 {1 * slot + 5n + edge_delay_1_0 + half_1_0} {vccd} {1 * slot + 7n + edge_delay_1_1 - half_1_1} {vccd} {1 * slot + 7n + edge_delay_1_1 + half_1_1} 0)
vn1 n1 0 pwl(0 {vccd} {1 * slot + 1n + edge_delay_1_3 - half_1_3} {vccd} {1 * slot + 1n + edge_delay_1_3 + half_1_3} 0 {1 * slot + 3n + edge_delay_1_2 - half_1_2} 0 {1 * slot + 3n + edge_delay_1_2 + half_1_2} {vccd} {1 * slot + 5n + edge_delay_1_3 - half_1_3} {vccd} {1 * slot + 5n + edge_delay_1_3 + half_1_3} 0 {1 * slot + 7n + edge_delay_1_2 - half_1_2} 0 {1 * slot + 7n + edge_delay_1_2 + half_1_2} {vccd})
vp2 p2 0 pwl(0 0 {2 * slot + 1n + edge_delay_2_0 - half_2_0} 0 {2 * slot + 1n + edge_delay_2_0 + half_2_0} {vccd} {2 * slot + 3n + edge_delay_2_1 - half_2_1} {vccd} {2 * slot + 3n + edge_delay_2_1 + half_2_1} 0 {2 * slot + 5n + edge_delay_2_0 - half_2_0} 0 {2 * slot + 5n + edge_delay_2_0 + half_2_0} {vccd} {2 * slot + 7n + edge_delay_2_1 - half_2_1} {vccd} {2 * slot + 7n + edge_delay_2_1 + half_2_1} 0)
vn2 n2 0 pwl(0 {vccd} {2 * slot + 1n + edge_delay_2_3 - half_2_3} {vccd} {2 * slot + 1n + edge_delay_2_3 + half_2_3} 0 {2 * slot + 3n + edge_delay_2_2 - half_2_2} 0 {2 * slot + 3n + edge_delay_2_2 + half_2_2} {vccd} {2 * slot + 5n + edge_delay_2_3 - half_2_3} {vccd} {2 * slot + 5n + edge_delay_2_3 + half_2_3} 0 {2 * slot + 7n + edge_delay_2_2 - half_2_2} 0 {2 * slot + 7n + edge_delay_2_2 + half_2_2} {vccd})
vp3 p3 0 pwl(0 0 {3 * slot + 1n + edge_delay_3_0 - half_3_0} 0 {3 * slot + 1n + edge_delay_3_0 + half_3_0} {vccd} {3 * slot + 3n + edge_delay_3_1 - half_3_1} {vccd} {3 * slot + 3n + edge_delay_3_1 + half_3_1} 0 {3 * slot + 5n + edge_delay_3_0 - half_3_0} 0 {3 * slot + 5n + edge_delay_3_0 + half_3_0} {vccd} {3 * slot + 7n + edge_delay_3_1 - half_3_1} {vccd} {3 * slot + 7n + edge_delay_3_1 + half_3_1} 0)
vn3 n3 0 pwl(0 {vccd} {3 * slot + 1n + edge_delay_3_3 - half_3_3} {vccd} {3 * slot + 1n + edge_delay_3_3 + half_3_3} 0 {3 * slot + 3n + edge_delay_3_2 - half_3_2} 0 {3 * slot + 3n + edge_delay_3_2 + half_3_2} {vccd} {3 * slot + 5n + edge_delay_3_3 - half_3_3} {vccd} {3 * slot + 5n + edge_delay_3_3 + half_3_3} 0 {3 * slot + 7n + edge_delay_3_2 - half_3_2} 0 {3 * slot + 7n + edge_delay_3_2 + half_3_2} {vccd})
vp4 p4 0 pwl(0 0 {4 * slot + 1n + edge_delay_4_0 - half_4_0} 0 {4 * slot + 1n + edge_delay_4_0 + half_4_0} {vccd} {4 * slot + 3n + edge_delay_4_1 - half_4_1} {vccd} {4 * slot + 3n + edge_delay_4_1 + half_4_1} 0 {4 * slot + 5n + edge_delay_4_0 - half_4_0} 0 {4 * slot + 5n + edge_delay_4_0 + half_4_0} {vccd} {4 * slot + 7n + edge_delay_4_1 - half_4_1} {vccd} {4 * slot + 7n + edge_delay_4_1 + half_4_1} 0)
vn4 n4 0 pwl(0 {vccd} {4 * slot + 1n + edge_delay_4_3 - half_4_3} {vccd} {4 * slot + 1n + edge_delay_4_3 + half_4_3} 0 {4 * slot + 3n + edge_delay_4_2 - half_4_2} 0 {4 * slot + 3n + edge_delay_4_2 + half_4_2} {vccd} {4 * slot + 5n + edge_delay_4_3 - half_4_3} {vccd} {4 * slot + 5n + edge_delay_4_3 + half_4_3} 0 {4 * slot + 7n + edge_delay_4_2 - half_4_2} 0 {4 * slot + 7n + edge_delay_4_2 + half_4_2} {vccd})
vp5 p5 0 pwl(0 0 {5 * slot + 1n + edge_delay_5_0 - half_5_0} 0 {5 * slot + 1n + edge_delay_5_0 + half_5_0} {vccd} {5 * slot + 3n + edge_delay_5_1 - half_5_1} {vccd} {5 * slot + 3n + edge_delay_5_1 + half_5_1} 0 {5 * slot + 5n + edge_delay_5_0 - half_5_0} 0 {5 * slot + 5n + edge_delay_5_0 + half_5_0} {vccd} {5 * slot + 7n + edge_delay_5_1 - half_5_1} {vccd} {5 * slot + 7n + edge_delay_5_1 + half_5_1} 0)
vn5 n5 0 pwl(0 {vccd} {5 * slot + 1n + edge_delay_5_3 - half_5_3} {vccd} {5 * slot + 1n + edge_delay_5_3 + half_5_3} 0 {5 * slot + 3n + edge_delay_5_2 - half_5_2} 0 {5 * slot + 3n + edge_delay_5_2 + half_5_2} {vccd} {5 * slot + 5n + edge_delay_5_3 - half_5_3} {vccd} {5 * slot + 5n + edge_delay_5_3 + half_5_3} 0 {5 * slot + 7n + edge_delay_5_2 - half_5_2} 0 {5 * slot + 7n + edge_delay_5_2 + half_5_2} {vccd})
vp6 p6 0 pwl(0 0 {6 * slot + 1n + edge_delay_6_0 - half_6_0} 0 {6 * slot + 1n + edge_delay_6_0 + half_6_0} {vccd} {6 * slot + 3n + edge_delay_6_1 - half_6_1} {vccd} {6 * slot + 3n + edge_delay_6_1 + half_6_1} 0 {6 * slot + 5n + edge_delay_6_0 - half_6_0} 0 {6 * slot + 5n + edge_delay_6_0 + half_6_0} {vccd} {6 * slot + 7n + edge_delay_6_1 - half_6_1} {vccd} {6 * slot + 7n + edge_delay_6_1 + half_6_1} 0)
vn6 n6 0 pwl(0 {vccd} {6 * slot + 1n + edge_delay_6_3 - half_6_3} {vccd} {6 * slot + 1n + edge_delay_6_3 + half_6_3} 0 {6 * slot + 3n + edge_delay_6_2 - half_6_2} 0 {6 * slot + 3n + edge_delay_6_2 + half_6_2} {vccd} {6 * slot + 5n + edge_delay_6_3 - half_6_3} {vccd} {6 * slot + 5n + edge_delay_6_3 + half_6_3} 0 {6 * slot + 7n + edge_delay_6_2 - half_6_2} 0 {6 * slot + 7n + edge_delay_6_2 + half_6_2} {vccd})
vp7 p7 0 pwl(0 0 {7 * slot + 1n + edge_delay_7_0 - half_7_0} 0 {7 * slot + 1n + edge_delay_7_0 + half_7_0} {vccd} {7 * slot + 3n + edge_delay_7_1 - half_7_1} {vccd} {7 * slot + 3n + edge_delay_7_1 + half_7_1} 0 {7 * slot + 5n + edge_delay_7_0 - half_7_0} 0 {7 * slot + 5n + edge_delay_7_0 + half_7_0} {vccd} {7 * slot + 7n + edge_delay_7_1 - half_7_1} {vccd} {7 * slot + 7n + edge_delay_7_1 + half_7_1} 0)
vn7 n7 0 pwl(0 {vccd} {7 * slot + 1n + edge_delay_7_3 - half_7_3} {vccd} {7 * slot + 1n + edge_delay_7_3 + half_7_3} 0 {7 * slot + 3n + edge_delay_7_2 - half_7_2} 0 {7 * slot + 3n + edge_delay_7_2 + half_7_2} {vccd} {7 * slot + 5n + edge_delay_7_3 - half_7_3} {vccd} {7 * slot + 5n + edge_delay_7_3 + half_7_3} 0 {7 * slot + 7n + edge_delay_7_2 - half_7_2} 0 {7 * slot + 7n + edge_delay_7_2 + half_7_2} {vccd})

xarray vdda 0 ix vcn vcp outp outn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 fumsine_array
vop outp 0 {tap_v0}
von outn 0 {tap_v0}

* second-cycle 50 % points, the centres of the windows
.csparam centre_0_0 = {0 * slot + 5n + edge_delay_0_0}
.csparam centre_0_1 = {0 * slot + 7n + edge_delay_0_1}
.csparam centre_0_2 = {0 * slot + 7n + edge_delay_0_2}
.csparam centre_0_3 = {0 * slot + 5n + edge_delay_0_3}
.csparam centre_1_0 = {1 * slot + 5n + edge_delay_1_0}
.csparam centre_1_1 = {1 * slot + 7n + edge_delay_1_1}
.csparam centre_1_2 = {1 * slot + 7n + edge_delay_1_2}
.csparam centre_1_3 = {1 * slot + 5n + edge_delay_1_3}
.csparam centre_2_0 = {2 * slot + 5n + edge_delay_2_0}
.csparam centre_2_1 = {2 * slot + 7n + edge_delay_2_1}
.csparam centre_2_2 = {2 * slot + 7n + edge_delay_2_2}
.csparam centre_2_3 = {2 * slot + 5n + edge_delay_2_3}
.csparam centre_3_0 = {3 * slot + 5n + edge_delay_3_0}
.csparam centre_3_1 = {3 * slot + 7n + edge_delay_3_1}
.csparam centre_3_2 = {3 * slot + 7n + edge_delay_3_2}
.csparam centre_3_3 = {3 * slot + 5n + edge_delay_3_3}
.csparam centre_4_0 = {4 * slot + 5n + edge_delay_4_0}
.csparam centre_4_1 = {4 * slot + 7n + edge_delay_4_1}
.csparam centre_4_2 = {4 * slot + 7n + edge_delay_4_2}
.csparam centre_4_3 = {4 * slot + 5n + edge_delay_4_3}
.csparam centre_5_0 = {5 * slot + 5n + edge_delay_5_0}
.csparam centre_5_1 = {5 * slot + 7n + edge_delay_5_1}
.csparam centre_5_2 = {5 * slot + 7n + edge_delay_5_2}
.csparam centre_5_3 = {5 * slot + 5n + edge_delay_5_3}
.csparam centre_6_0 = {6 * slot + 5n + edge_delay_6_0}
.csparam centre_6_1 = {6 * slot + 7n + edge_delay_6_1}
.csparam centre_6_2 = {6 * slot + 7n + edge_delay_6_2}
.csparam centre_6_3 = {6 * slot + 5n + edge_delay_6_3}
.csparam centre_7_0 = {7 * slot + 5n + edge_delay_7_0}
.csparam centre_7_1 = {7 * slot + 7n + edge_delay_7_1}
.csparam centre_7_2 = {7 * slot + 7n + edge_delay_7_2}
.csparam centre_7_3 = {7 * slot + 5n + edge_delay_7_3}

.control
set num_threads=1
save i(vop) i(von) i(vpin)
let stop = 8 * slot

* The model's H5 is the part of these charges that is not proportional to
* the tap weights, so a few percent here moves it by decibels. With a 5 ps
* step limit the charges lie within 0.6 % of a 2 ps run and the model's
* spurs within 0.1 dB, where 20 ps read up to 3.7 % low.
tran 1p $&stop 0 5p
let iref_ua = i(vpin)[0] * 1e6
print iref_ua

* windows 1 ns either side of each 50 % point, outp for e 0 and 1, outn
* for e 2 and 3
let centre_p = vector(16)
let centre_n = vector(16)
let index = 0
foreach tap 0 1 2 3 4 5 6 7
  let centre_p[index] = centre_{$tap}_0
  let centre_p[index + 1] = centre_{$tap}_1
  let centre_n[index] = centre_{$tap}_2
  let centre_n[index + 1] = centre_{$tap}_3
  let index = index + 2
end

let charge_current = i(vop)
let charge_start = centre_p - 1n
let charge_end = centre_p + 1n
source $ROOT/meas/model_charge.ctl
let into_p = charge_result
let charge_current = i(von)
let charge_start = centre_n - 1n
let charge_end = centre_n + 1n
source $ROOT/meas/model_charge.ctl
let into_n = charge_result

let charges = vector(32)
let index = 0
while index < 8
  let charges[4 * index] = into_p[2 * index]
  let charges[4 * index + 1] = into_p[2 * index + 1]
  let charges[4 * index + 2] = into_n[2 * index]
  let charges[4 * index + 3] = into_n[2 * index + 1]
  let index = index + 1
end

* a rising gate pushes charge into its output, a falling one pulls it out
let index = 0
while index < 32
  let sign = 1 - 2 * (index - 2 * floor(index / 2))
  let value = charges[index]
  if sign * value <= 0
    echo "charge: error: entry $&index has the wrong sign: $&value"
    quit 1
  end
  let index = index + 1
end

set print_name = charge
let print_values = charges
let print_columns = 4
let print_first = 0
source $ROOT/meas/model_print.ctl

* Outp a step high and outn a step low, then the other way. These runs
* take a 50 ps step limit, which moved the slopes by about 1 % from 20 ps
* and the model's spurs by under 0.1 dB.
set fixed_plot = $curplot
alter iix dc = $&tail_current
alter vop dc = $&level_high
alter von dc = $&level_low
tran 1p $&stop 0 50p
let charge_current = i(vop)
let charge_start = {$fixed_plot}.centre_p - 1n
let charge_end = {$fixed_plot}.centre_p + 1n
source $ROOT/meas/model_charge.ctl
let high_p = charge_result
let charge_current = i(von)
let charge_start = {$fixed_plot}.centre_n - 1n
let charge_end = {$fixed_plot}.centre_n + 1n
source $ROOT/meas/model_charge.ctl
let low_n = charge_result
set apart_plot = $curplot

alter vop dc = $&level_low
alter von dc = $&level_high
tran 1p $&stop 0 50p
let charge_current = i(vop)
let charge_start = {$fixed_plot}.centre_p - 1n
let charge_end = {$fixed_plot}.centre_p + 1n
source $ROOT/meas/model_charge.ctl
let low_p = charge_result
let charge_current = i(von)
let charge_start = {$fixed_plot}.centre_n - 1n
let charge_end = {$fixed_plot}.centre_n + 1n
source $ROOT/meas/model_charge.ctl
let high_n = charge_result

* the tap current itself is in every window, equal in both runs to within
* the output slope, so the difference is the edge's own
let slope_high_p = {$apart_plot}.high_p
let slope_low_p = low_p
let slope_high_n = high_n
let slope_low_n = {$apart_plot}.low_n
let slope_step = level_step
source $ROOT/meas/model_slope.ctl
set print_name = charge_slope
let print_values = slope_result
let print_columns = 4
let print_first = 0
source $ROOT/meas/model_print.ctl
.endc

.end
