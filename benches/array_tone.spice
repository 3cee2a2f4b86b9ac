drawn array alone: 20 MHz tone from the Johnson sequence into the loads
.include $ROOT/spice/fumsine_loads.spice
.param tclk=3.125n period=50n first=1n

vvdda vdda 0 {vdd}
vvccd vccd 0 {vccd}
vbench bench 0 {vdd}

* master current, and the cascode lines from copies of the bias's
* generators
iix bench ix 25.5u
rix bench ix 10meg
incn bench vcn 10u
rcn bench vcn 10meg
xncn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ipcp vcp 0 10u
rcp vcp 0 10meg
xpcp vcp vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Johnson phases: tap k high for half of each period from k clocks after
* the first edge, every tap on outn before it. Each gate is driven by a
* kit inverter (inv_4, near the drive's 4 um output stage) from a source
* through 50 ohm.
vp0 sp0 0 pulse({vccd} 0 {first + 0 * tclk} 100p 100p {period / 2 - 100p} {period})
vp1 sp1 0 pulse({vccd} 0 {first + 1 * tclk} 100p 100p {period / 2 - 100p} {period})
vp2 sp2 0 pulse({vccd} 0 {first + 2 * tclk} 100p 100p {period / 2 - 100p} {period})
vp3 sp3 0 pulse({vccd} 0 {first + 3 * tclk} 100p 100p {period / 2 - 100p} {period})
vp4 sp4 0 pulse({vccd} 0 {first + 4 * tclk} 100p 100p {period / 2 - 100p} {period})
vp5 sp5 0 pulse({vccd} 0 {first + 5 * tclk} 100p 100p {period / 2 - 100p} {period})
vp6 sp6 0 pulse({vccd} 0 {first + 6 * tclk} 100p 100p {period / 2 - 100p} {period})
vp7 sp7 0 pulse({vccd} 0 {first + 7 * tclk} 100p 100p {period / 2 - 100p} {period})
vn0 sn0 0 pulse(0 {vccd} {first + 0 * tclk} 100p 100p {period / 2 - 100p} {period})
vn1 sn1 0 pulse(0 {vccd} {first + 1 * tclk} 100p 100p {period / 2 - 100p} {period})
vn2 sn2 0 pulse(0 {vccd} {first + 2 * tclk} 100p 100p {period / 2 - 100p} {period})
vn3 sn3 0 pulse(0 {vccd} {first + 3 * tclk} 100p 100p {period / 2 - 100p} {period})
vn4 sn4 0 pulse(0 {vccd} {first + 4 * tclk} 100p 100p {period / 2 - 100p} {period})
vn5 sn5 0 pulse(0 {vccd} {first + 5 * tclk} 100p 100p {period / 2 - 100p} {period})
vn6 sn6 0 pulse(0 {vccd} {first + 6 * tclk} 100p 100p {period / 2 - 100p} {period})
vn7 sn7 0 pulse(0 {vccd} {first + 7 * tclk} 100p 100p {period / 2 - 100p} {period})
rp0 sp0 ap0 50
rp1 sp1 ap1 50
rp2 sp2 ap2 50
rp3 sp3 ap3 50
rp4 sp4 ap4 50
rp5 sp5 ap5 50
rp6 sp6 ap6 50
rp7 sp7 ap7 50
rn0 sn0 an0 50
rn1 sn1 an1 50
rn2 sn2 an2 50
rn3 sn3 an3 50
rn4 sn4 an4 50
rn5 sn5 an5 50
rn6 sn6 an6 50
rn7 sn7 an7 50
xip0 ap0 0 0 vccd vccd p0 sky130_fd_sc_hd__inv_4
xip1 ap1 0 0 vccd vccd p1 sky130_fd_sc_hd__inv_4
xip2 ap2 0 0 vccd vccd p2 sky130_fd_sc_hd__inv_4
xip3 ap3 0 0 vccd vccd p3 sky130_fd_sc_hd__inv_4
xip4 ap4 0 0 vccd vccd p4 sky130_fd_sc_hd__inv_4
xip5 ap5 0 0 vccd vccd p5 sky130_fd_sc_hd__inv_4
xip6 ap6 0 0 vccd vccd p6 sky130_fd_sc_hd__inv_4
xip7 ap7 0 0 vccd vccd p7 sky130_fd_sc_hd__inv_4
xin0 an0 0 0 vccd vccd n0 sky130_fd_sc_hd__inv_4
xin1 an1 0 0 vccd vccd n1 sky130_fd_sc_hd__inv_4
xin2 an2 0 0 vccd vccd n2 sky130_fd_sc_hd__inv_4
xin3 an3 0 0 vccd vccd n3 sky130_fd_sc_hd__inv_4
xin4 an4 0 0 vccd vccd n4 sky130_fd_sc_hd__inv_4
xin5 an5 0 0 vccd vccd n5 sky130_fd_sc_hd__inv_4
xin6 an6 0 0 vccd vccd n6 sky130_fd_sc_hd__inv_4
xin7 an7 0 0 vccd vccd n7 sky130_fd_sc_hd__inv_4

xarray vdda 0 ix vcn vcp outp outn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 fumsine_array

* loads and 1 pF a side
xloads vdda outp outn 0 fumsine_loads
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save v(outp) v(outn)

* tstep is 1/64 of a clock, so the period is a whole number of steps,
* and the last of three periods is measured. No step is longer than
* tstep: with steps up to 200 ps the SFDR of the settled tone moved by up
* to 6 dB from one period to the next.
tran 48.828125p 150n 0 48.828125p

let spectrum_signal = v(outp) - v(outn)
let spectrum_fund = 20e6
let spectrum_end = 150n
source $ROOT/meas/spectrum.ctl

let fund_mvpp = spectrum_fund_mvpp
let sfdr_db = spectrum_sfdr_db
let h2_dbc = spectrum_h2_dbc
let h3_dbc = spectrum_h3_dbc
let h15_dbc = spectrum_h15_dbc
let h17_dbc = spectrum_h17_dbc
print fund_mvpp sfdr_db h2_dbc h3_dbc h15_dbc h17_dbc
.endc

.end
