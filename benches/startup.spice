Whole circuit from power-up with iref 9.5 uA at ff_hot: wake-up with the clock stopped, then calibration and the 20 MHz tone

.model fumsine_cal_core d_cosim simulation="$ROOT/build/cosim/fumsine_cal_cosim.so" delay=300p
.include $ROOT/spice/fumsine_top.spice
.include $ROOT/benches/common/pins.spice
.param iref_value=9.5u

* wake is the datasheet's wake-up time from the supplies and iref valid at
* 1 us to the rising edge of en
.param wake=5u
.param en_at={1u + wake}
.csparam supply_valid = 1u
.csparam en_at = {en_at}

* supplies and reference
* Each source ramps from zero over 1 us in the transient. Its dc value is
* the idle operating point, whose dump current is the settled full scale.
vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vccd vccd 0 dc {vccd} pwl(0 0 1u {vccd})
vload loadrail 0 dc {vccd} pwl(0 0 1u {vccd})
vrtn irefrtn 0 0.85
iiref irefrtn irefpin dc {iref_value} pwl(0 0 1u {iref_value})
rref irefrtn irefpin 100meg
vpin irefpin iref 0
.save i(vpin)
vvref vrefsrc 0 dc {vdd-0.2013} pwl(0 0 1u {vdd-0.2013})
rvref vrefsrc vref 1k

* clock and enable
* The clock starts 120 ns before en, 32 clocks more than in sine20, so en
* meets the clock in the same phase, and the idle current is seen with
* the clock running.
vclk clksrc 0 pulse(0 {vccd} {en_at - 120n} 100p 100p 1.4625n 3.125n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 {en_at} 0 {en_at + 100p} {vccd})
ren ensrc en 50

* fundamental mode, held low through the ramp
vmode modesrc 0 0
rmode modesrc mode 50

.control
set num_threads=1

save v(outp) v(outn) v(en) v(done) v(sat) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdda) v(vccd) i(vdda) i(vccd) @m.xtop.xbias.xnd.msky130_fd_pr__nfet_01v8[id]

* The 5 ns step limit only acts while the clock is stopped; at 320 MHz
* the clock edges set the steps as in sine20.
let tran_stop = en_at + 1.36125u
tran 48.828125p $&tran_stop 0 5n
set power_up = $curplot

* calibration, held code and the tone over the period three tone periods
* after done, as in sine20
let tone_fund = 20e6
let tone_end = en_at + 1.36125u
set fumsine_root = $ROOT
source $ROOT/benches/common/tone.ctl

* idle before en, with the clock stopped and then running
let supply_current = -i(vdda) - i(vccd)
let supply_start = en_at - 1.12u
let supply_end = en_at - 0.12u
source $ROOT/meas/supply.ctl
let idle_ua = supply_ma * 1000
let supply_start = en_at - 115n
let supply_end = en_at - 5n
source $ROOT/meas/supply.ctl
let idle_clocked_ua = supply_ma * 1000
let supply_current = -i(vccd)
source $ROOT/meas/supply.ctl
let idle_clocked_vccd_ua = supply_ma * 1000
print idle_ua idle_clocked_ua idle_clocked_vccd_ua

* settled full scale
* With en low every trim leg runs into the dump diode, so its current is
* the full-scale current of codes 63 and half, 166.5 units of one LSB.
* The operating point with the sources' dc values is the settled idle
* state.
op
let dump_final = @m.xtop.xbias.xnd.msky130_fd_pr__nfet_01v8[id]
set dump_final = $&dump_final
setplot $power_up
let dump_final = $dump_final

* wake-up of the full-scale current before en
let wake_signal = @m.xtop.xbias.xnd.msky130_fd_pr__nfet_01v8[id]
let wake_final = dump_final
let wake_band = 0.1 * dump_final / 166.5
let wake_from = supply_valid
let wake_until = en_at
source $ROOT/meas/wake.ctl
let dump_final_ua = dump_final * 1e6
print dump_final_ua wake_us
.endc

.end
