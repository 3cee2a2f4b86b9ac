Model block bench: trim currents of the bias block into the array

.csparam logic_high = {vccd}
.csparam iref_setting = 10u

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* reference current: 100 Mohm returned near the pin's level
vrtn irefrtn 0 0.85
iiref irefrtn irefpin 10u
rref irefrtn irefpin 100meg
vpin irefpin iref 0

* trim pins at logic levels, set by the sweep
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhalf half 0 0
vbias_on bias_on 0 {vccd}

xbias vdda 0 iref ix_bias vcn vcp trim5 trim4 trim3 trim2 trim1 trim0 half bias_on fumsine_bias

* ix ammeter between the bias block and the array's input
vix ix_bias ix 0

* counter in reset, every tap to outn
* The outputs are held by sources at the level where the comparator trips,
* because the table is of the current alone.
xarray vdda 0 ix vcn vcp outp outn 0 0 0 0 0 0 0 0 vccd vccd vccd vccd vccd vccd vccd vccd fumsine_array
voutp outp 0 {vdd - 0.2013}
voutn outn 0 {vdd - 0.2013}

.control
set num_threads=1

* pin current at the bias's first code
op
let iref_ua = i(vpin) * 1e6
print iref_ua
destroy $curplot

setplot new
set results = $curplot

* entry 2 * code + half
let trim_table = vector(128)
let trim_half = 0
while trim_half le 1
  let trim_level = logic_high * trim_half
  alter vhalf = $&trim_level
  let trim_code = 0
  while trim_code le 63
    let trim_bit = 0
    foreach pin vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5
      let trim_level = logic_high * (floor(trim_code / 2^trim_bit) - 2 * floor(trim_code / 2^(trim_bit + 1)))
      alter $pin = $&trim_level
      let trim_bit = trim_bit + 1
    end
    op
    set point = $curplot
    let value = i(vix)
    setplot $results
    let trim_table[2 * trim_code + trim_half] = {$point}.value
    destroy $point
    let trim_code = trim_code + 1
  end
  let trim_half = trim_half + 1
end

set print_name = trim_current
let print_values = trim_table
let print_columns = 2
let print_first = 0
source $ROOT/meas/model_print.ctl

set print_name = trim_iref
let print_values = iref_setting
let print_columns = 1
source $ROOT/meas/model_print.ctl

* steps between adjacent codes and the half leg, in percent of the current
let trim_off = vector(64)
let trim_on = vector(64)
let trim_code = 0
while trim_code le 63
  let trim_off[trim_code] = trim_table[2 * trim_code]
  let trim_on[trim_code] = trim_table[2 * trim_code + 1]
  let trim_code = trim_code + 1
end
let trim_steps = (trim_off[1,63] - trim_off[0,62]) / trim_off[0,62] * 100
let step_min_pct = vecmin(trim_steps)
let step_max_pct = vecmax(trim_steps)
let half_min_pct = vecmin((trim_on - trim_off) / trim_off * 100)
let half_max_pct = vecmax((trim_on - trim_off) / trim_off * 100)
let ix_mid_ua = trim_off[32] * 1e6
print ix_mid_ua step_min_pct step_max_pct half_min_pct half_max_pct
quit 0
.endc

.end
