Model block bench: comparator offset without mismatch
.param tclk=3.125n first=10n period=100n
.param vin1=0 vin2=0
* gear, because trapezoidal integration rings on the vref pin while the switches are open
.option method=gear

vvdda vdda 0 {vdd}
vvccd vccd 0 {vccd}
vsource source 0 {vdd}

* outn side: thevenin of the load from vdda, 1.5 kohm and 1.3 pF
* vin is outn - vref, one level for each decision
vdrop_outn source thevenin_outn pwl(0 {0.2013-vin1} {first+50n} {0.2013-vin1} {first+51n} {0.2013-vin2})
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
xbuffer_sample sample_in 0 0 vccd vccd sample sky130_fd_sc_hd__clkbuf_2
xbuffer_strobe strobe_in 0 0 vccd vccd strobe sky130_fd_sc_hd__clkbuf_2

xcomp vdda 0 outn vref sample strobe cmp fumsine_comp
cw_cmp cmp 0 10f
xlogic_input cmp 0 0 vccd vccd cmp_logic sky130_fd_sc_hd__inv_1

.ic v(xcomp.q)=0
.save v(strobe) v(cmp) v(outn) v(vdda)

.control
set num_threads=1

* offset search, two decisions at each level, 2.4 uV resolution
setplot const
let offset_low = -0.005
let offset_high = 0.005
let offset_low_checked = 0
let offset_high_checked = 0
let offset_level = offset_low
repeat 14
  alterparam vin1 = $&offset_level
  alterparam vin2 = $&offset_level
  reset
  tran 10p 117n 0 50p
  let start_error = abs(v(outn)[0] - v(vdda)[0] + 0.2013 - offset_level)
  if ( start_error gt 1m )
    echo "offset: error: operating point missed, outn off by $&start_error V"
    quit 1
  end
  let strobe = v(strobe)
  let cmp = v(cmp)
  source $ROOT/meas/offset_decision.ctl
  source $ROOT/meas/offset_bracket.ctl
end

set print_name = comp_offset
let print_values = offset_level
let print_columns = 1
let print_first = 0
source $ROOT/meas/model_print.ctl
print offset_mv offset_step_mv
quit 0
.endc
.end
