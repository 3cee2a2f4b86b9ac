Whole-circuit figures: a 400 mVpp tone with a -50 dBc third, 1.5 mA, code 52,
* en to done 1.2 us, and iref at 5 uA that steps to 10 uA before the last period
* expect fund_mvpp 400 0.01
* expect sfdr_db 50 0.01
* expect h3_dbc -50 0.01
* expect idd_ma 1.5 1e-4
* expect cal_us 1.2 1e-4
* expect held_code 52 0
* expect sat_level 0 1e-3
* expect iref_ua 10 0.001
vdda vdda 0 1.8
ia vdda 0 1m
vccd vccd 0 1.8
ic vccd 0 0.5m
bp outp 0 v = time < 1.25u ? 1.8 : 1.7 + 0.1 * sin(2 * pi * 20e6 * time) + 0.1 * 3.16228e-3 * sin(6 * pi * 20e6 * time)
bn outn 0 v = time < 1.25u ? 1.6 : 1.7 - 0.1 * sin(2 * pi * 20e6 * time) - 0.1 * 3.16228e-3 * sin(6 * pi * 20e6 * time)
ven en 0 pwl(0 0 19.95n 0 20.05n 1.8)
vdone done 0 pwl(0 0 1.21995u 0 1.22005u 1.8)
vsat sat 0 0
vt5 trim5 0 1.8
vt4 trim4 0 1.8
vt3 trim3 0 0
vt2 trim2 0 1.8
vt1 trim1 0 0
vt0 trim0 0 0
iiref 0 irefpin pwl(0 5u 1.39u 5u 1.3901u 10u)
vpin irefpin iref 0
riref iref 0 80k
.control
op
tran 48.828125p 1.45u
let tone_fund = 20e6
let tone_end = 1.45u
set fumsine_root = $ROOT
source $ROOT/benches/common/tone.ctl
.endc
.end
