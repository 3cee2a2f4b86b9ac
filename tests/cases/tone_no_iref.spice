Whole-circuit figures: no current probe on the iref pin
* expect-fail calibration: error: no iref pin current
vdda vdda 0 1.8
ia vdda 0 1m
vccd vccd 0 1.8
ic vccd 0 0.5m
bp outp 0 v = time < 1.25u ? 1.8 : 1.7 + 0.1 * sin(2 * pi * 20e6 * time) + 0.1 * 3.16228e-3 * sin(6 * pi * 20e6 * time)
bn outn 0 v = time < 1.25u ? 1.6 - (time < 300n ? 0.001 * (time - 290n) / 10n * (time > 290n) : 0.001) : 1.7 - 0.1 * sin(2 * pi * 20e6 * time) - 0.1 * 3.16228e-3 * sin(6 * pi * 20e6 * time)
ven en 0 pwl(0 0 19.95n 0 20.05n 1.8)
vdone done 0 pwl(0 0 1.21995u 0 1.22005u 1.8)
vsat sat 0 0
vt5 trim5 0 1.8
vt4 trim4 0 1.8
vt3 trim3 0 0
vt2 trim2 0 1.8
vt1 trim1 0 0
vt0 trim0 0 0
vs strobe 0 pwl(0 0 299.95n 0 300.05n 1.8 303n 1.8 303.1n 0)
.control
op
tran 48.828125p 1.45u
let tone_fund = 20e6
let tone_end = 1.45u
let tone_strobe = v(strobe)
set fumsine_root = $ROOT
source $ROOT/benches/common/tone.ctl
.endc
.end
