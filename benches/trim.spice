Trim span and step: bias, array and loads at every code

.param code=32 halfon=0
.csparam vccd_level = {vccd}

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* reference current, its 100 Mohm returned near the pin's level
vrtn irefrtn 0 0.85
iiref irefrtn irefpin 10u
rref irefrtn irefpin 100meg
vpin irefpin iref 0

* code bits, through the logic's output buffers
vb5 b5 0 {vccd*(floor(code/32)-2*floor(code/64))}
vb4 b4 0 {vccd*(floor(code/16)-2*floor(code/32))}
vb3 b3 0 {vccd*(floor(code/8)-2*floor(code/16))}
vb2 b2 0 {vccd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vccd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vccd*(code-2*floor(code/2))}
vbh bh 0 {vccd*halfon}
xo5 b5 0 0 vccd vccd trim5 sky130_fd_sc_hd__buf_2
xo4 b4 0 0 vccd vccd trim4 sky130_fd_sc_hd__buf_2
xo3 b3 0 0 vccd vccd trim3 sky130_fd_sc_hd__buf_2
xo2 b2 0 0 vccd vccd trim2 sky130_fd_sc_hd__buf_2
xo1 b1 0 0 vccd vccd trim1 sky130_fd_sc_hd__buf_2
xo0 b0 0 0 vccd vccd trim0 sky130_fd_sc_hd__buf_2
xoh bh 0 0 vccd vccd half sky130_fd_sc_hd__buf_2
xoo vccd 0 0 vccd vccd bias_on sky130_fd_sc_hd__buf_2

* counter in reset: every tap to outn
xbias vdda 0 iref ix vcn vcp trim5 trim4 trim3 trim2 trim1 trim0 half bias_on fumsine_bias
xarray vdda 0 ix vcn vcp outp outn 0 0 0 0 0 0 0 0 vccd vccd vccd vccd vccd vccd vccd vccd fumsine_array
xloads vdda outp outn 0 fumsine_loads
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
setplot new
set results = $curplot
let drop = vector(64)
* Each code's bits are set by alter, with no reset between operating
* points: a reset re-expands the netlist, and with one at each code the
* bench took 1.7 times the CPU for the same figures.
let code = 0
while code < 64
  let level5 = vccd_level * (floor(code / 32) - 2 * floor(code / 64))
  let level4 = vccd_level * (floor(code / 16) - 2 * floor(code / 32))
  let level3 = vccd_level * (floor(code / 8) - 2 * floor(code / 16))
  let level2 = vccd_level * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = vccd_level * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = vccd_level * (code - 2 * floor(code / 2))
  alter vb5 dc = $&level5
  alter vb4 dc = $&level4
  alter vb3 dc = $&level3
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  op
  set point = $curplot
  let value = v(vdda) - v(outn)
  setplot $results
  let drop[code] = {$point}.value
  destroy $point
  let code = code + 1
end

alter vb5 dc = $&vccd_level
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vbh dc = $&vccd_level
op
set point = $curplot
let value = v(vdda) - v(outn)
let pin_current = i(vpin)
setplot $results
let drop_half = {$point}.value
let iref_ua = {$point}.pin_current * 1e6

let drop_mv = drop[32] * 1000
print drop_mv iref_ua
source $ROOT/meas/trim.ctl
.endc

.end
