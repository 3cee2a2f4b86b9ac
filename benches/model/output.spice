Model block bench: output loads and output node capacitance

.csparam supply_level = {vdd}

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* reference current: 100 Mohm returned near the pin's level
vrtn irefrtn 0 0.85
iiref irefrtn irefpin 10u
rref irefrtn irefpin 100meg
vpin irefpin iref 0

* reference level as in the whole circuit
vvref vrefsrc 0 {vdd - 0.2013}
rvref vrefsrc vref 1k

* code 32, half leg off, bias on
vtrim5 trim5 0 {vccd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhalf half 0 0
vbias_on bias_on 0 {vccd}
xbias vdda 0 iref ix vcn vcp trim5 trim4 trim3 trim2 trim1 trim0 half bias_on fumsine_bias
cw_ix ix 0 20f
cw_vcn vcn 0 20f
cw_vcp vcp 0 20f

* state 4, taps 0 to 3 to outp and 4 to 7 to outn
* The gates are held by sources because the drive's output is a low
* impedance at these frequencies.
xarray vdda 0 ix vcn vcp outp outn vccd vccd vccd vccd 0 0 0 0 0 0 0 0 vccd vccd vccd vccd fumsine_array
xloads vdda outp outn 0 fumsine_loads
cw_outp outp 0 100f
cw_outn outn 0 100f
cpinp outp 0 1p
cpinn outn 0 1p

* comparator idle, sample and strobe low
xcomp vdda 0 outn vref sample strobe cmp fumsine_comp
vsample sample 0 0
vstrobe strobe 0 0
cw_cmp cmp 0 10f

* AC current probes, one side at a time
iprobep 0 outp dc 0 ac 1
iproben 0 outn dc 0 ac 0

* load table: a second pair of loads, each held by the swept source through an ammeter
xloads_table vdda load_p load_n 0 fumsine_loads
vload vload 0 {vdd}
vmeter_p vload load_p 0
vmeter_n vload load_n 0

.control
set num_threads=1

* load current from vdda, 50 mV steps over the output range
let load_low = supply_level - 0.8
let load_high = supply_level + 1e-6
dc vload $&load_low $&load_high 0.05
let load_count = length(v(vload))
if ( load_count ne 17 )
  echo "output: error: the load sweep has $&load_count points, not 17"
  quit 1
end
let load_p = -i(vmeter_p)
let load_n = -i(vmeter_n)
let load_table = vector(34)
let load_index = 0
while load_index lt 17
  let load_table[load_index] = load_p[load_index]
  let load_table[17 + load_index] = load_n[load_index]
  let load_index = load_index + 1
end
set print_name = load_v
let print_values = v(vload)
let print_columns = 1
let print_first = 0
source $ROOT/meas/model_print.ctl
set print_name = load_current
let print_values = load_table
let print_columns = 17
source $ROOT/meas/model_print.ctl

* capacitance from each probe's admittance at 2 MHz, well below the pole
* near 90 MHz, and at 20 MHz as a check
ac dec 1 2meg 20meg
let cap = real(imag(1 / v(outp)) / (2 * pi * real(frequency)))
set probe_p = $curplot
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 1
ac dec 1 2meg 20meg
let cap = real(imag(1 / v(outn)) / (2 * pi * real(frequency)))
let cap_p = {$probe_p}.cap
let out_cap = vector(2)
let out_cap[0] = cap_p[0]
let out_cap[1] = cap[0]
set print_name = out_cap
let print_values = out_cap
let print_columns = 1
let print_first = 0
source $ROOT/meas/model_print.ctl
let cap_p_pf = cap_p[0] * 1e12
let cap_n_pf = cap[0] * 1e12
let cap_p_20meg_pf = cap_p[1] * 1e12
let cap_n_20meg_pf = cap[1] * 1e12
print cap_p_pf cap_n_pf cap_p_20meg_pf cap_n_20meg_pf

op
set print_name = vdda
let print_values = v(vdda)
let print_columns = 1
let print_first = 0
source $ROOT/meas/model_print.ctl

let outp_v = v(outp)
let outn_v = v(outn)
let iref_ua = i(vpin) * 1e6
print outp_v outn_v iref_ua
quit 0
.endc

.end
