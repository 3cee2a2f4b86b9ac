comparator offset, decision time and supply current
.param tclk=3.125n first=10n period=100n
.param vin1=0 vin2=0 vin3=0 vin4=0
* gear, because trapezoidal integration rings on the vref pin while the switches are open
.option method=gear
* the kit's mismatch switch, set in the header of every mismatch sample
.csparam mismatch_run = {MC_MM_SWITCH}

vvdda vdda 0 {vdd}
vvccd vccd 0 {vccd}
vsource source 0 {vdd}

* outn side: thevenin of the load from vdda, 1.5 kohm and 1.3 pF
* vin is outn - vref, one level for each decision (level changes between decisions)
vdrop_outn source thevenin_outn pwl(0 {0.2013-vin1} {first+50n} {0.2013-vin1} {first+51n} {0.2013-vin2}
+ {first+150n} {0.2013-vin2} {first+151n} {0.2013-vin3} {first+250n} {0.2013-vin3} {first+251n} {0.2013-vin4})
xload_outn thevenin_outn outn 0 sky130_fd_pr__res_high_po_5p73 l=25.2
cload_outn outn 0 1.3p

* vref side, 1 kohm
vdrop_vref source thevenin_vref dc 0.2013
rsource_vref thevenin_vref vref 1k

* logic timing at 320 MHz: sample falls one clock before strobe rises, both return one clock later
vsample sample_source 0 pulse({vccd} 0 {first-50p} 100p 100p {2*tclk-100p} {period})
vstrobe strobe_source 0 pulse(0 {vccd} {first+tclk-50p} 100p 100p {tclk-100p} {period})
rsample sample_source sample_in 50
rstrobe strobe_source strobe_in 50
xbuffer_sample sample_in 0 0 vccd vccd sample sky130_fd_sc_hd__buf_2
xbuffer_strobe strobe_in 0 0 vccd vccd strobe sky130_fd_sc_hd__buf_2

xcomp vdda 0 outn vref sample strobe cmp fumsine_comp
xlogic_input cmp 0 0 vccd vccd cmp_logic sky130_fd_sc_hd__buf_1

.ic v(xcomp.q)=0
.save v(strobe) v(cmp) v(outn) v(vdda) vvdda#branch

.control
set num_threads=1

* offset search, two decisions at each level
setplot const
let offset_low = -0.02
let offset_high = 0.02
let offset_low_checked = 0
let offset_high_checked = 0
let offset_level = offset_low
* The search reads only the registered bit, so it runs with a 50 ps step
* limit: the offset moved by 39 uV at most against 10 ps at the three
* corners, a thirtieth of its sigma (doc/design_notes.rst)
repeat 14
  alterparam vin1 = $&offset_level
  alterparam vin2 = $&offset_level
  reset
  tran 10p 117n 0 50p
  let start_error = abs(v(outn)[0] - v(vdda)[0] + 0.2013 - offset_level)
  if ( start_error gt 1m )
    echo "comparator: error: operating point missed, outn off by $&start_error V"
    quit 1
  end
  let strobe = v(strobe)
  let cmp = v(cmp)
  source $ROOT/meas/offset_decision.ctl
  source $ROOT/meas/offset_bracket.ctl
end
echo "offset_mv = $&offset_mv"

* A mismatch sample feeds only the offset's sigma, so it ends here: the
* decision-time run at a 10 ps step limit was 40 % of a sample's CPU.
if mismatch_run > 0
  quit 0
end

* decision time and supply current, 1 mV either side of the trip point
setplot const
let below = offset_level - 1m
let above = offset_level + 1m
alterparam vin1 = $&below
alterparam vin2 = $&above
alterparam vin3 = $&below
alterparam vin4 = $&above
reset
tran 10p 317n
let start_error = abs(v(outn)[0] - v(vdda)[0] + 0.2013 - below)
if ( start_error gt 1m )
  echo "comparator: error: operating point missed, outn off by $&start_error V"
  quit 1
end
let strobe = v(strobe)
let cmp = v(cmp)
source $ROOT/meas/offset_delay.ctl

* three whole decision periods, between the first and the last rising
* strobe of vstrobe
let supply_current = -i(vvdda)
let supply_start = 13.075n
let supply_end = 313.075n
source $ROOT/meas/supply.ctl
let idd_ua = supply_ma * 1000
echo "decision_ns = $&decision_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
