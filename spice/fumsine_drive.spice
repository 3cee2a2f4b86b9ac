.subckt fumsine_drive clk run fifth p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vccd vss

* clock gate
* While run is low gclk stays low, so clkp stays low and every tap latch stays open
* to its flop, which is held in reset. The gate's latch follows run only while clk is
* low, so the first gated pulse is always a whole high phase.
xgate clk run vss vss vccd vccd gclk sky130_fd_sc_hd__dlclkp_1 $ drives only the clock buffer

* clock buffers
* clkn clocks the tap pull-downs and clkp the pull-ups and the counter. clkp comes one
* inverter after clkn, so the counter switches only after every tap is closed, and at
* the falling edge each tap pulls one node down just before it pulls the other up.
* Every pfet of the drive is 0.18 long, because at the minimum length the kit's pfet
* leaks about 37 nA/um at ff_hot, 2.1 uA over the drive with run low. At 0.18 it leaks
* about 0.1 nA/um and needs about 1.25 times the width for the same current.
xclkbuf gclk vss vss vccd vccd clkb sky130_fd_sc_hd__clkbuf_2
xmpcn clkn clkb vccd vccd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ clkn rising times every tap, about 80 fF
xmncn clkn clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feet off before clkp rises
xmpcp clkp clkn vccd vccd sky130_fd_pr__pfet_01v8 w=12.5 l=0.18 ad=3.63 as=3.63 pd=25.58 ps=25.58 $ about 100 fF with the flop clocks
xmncp clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fast falling clkp keeps the overlap short

* counter reset
* A dfrbp master is reset only while its clock is high, so a release in a high phase
* would let flop 0 take its D early. run comes from a flop of the logic clocked on the
* rising edge, so it rises in a high phase, while the gate still holds clkp low. The
* counter leaves reset with its clock low, and the first gated rising edge, more than
* half a clock later, sets flop 0.
xmprb runb run vccd vccd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, not timed
xmnrb runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, not timed

* wire estimates
cw_gclk gclk vss 2f
cw_clkb clkb vss 5f
cw_clkn clkn vss 15f
cw_clkp clkp vss 20f
cw_run run vss 12f
cw_runb runb vss 8f

* johnson counter
* Each output carries two pass gates, a tap input and its route, about twice the load
* of a tap input alone. With dfrbp_1 the slow rising Q_N of its single high-threshold
* output pfet reached its 90 % level only at the tap latch opening at ss_cold and
* 320 MHz, and dfrbp_2 doubles the output stage for the same clock pin.
xff0 clkp d0 run vss vss vccd vccd q0 qn0 sky130_fd_sc_hd__dfrbp_2
xff1 clkp q0 run vss vss vccd vccd q1 qn1 sky130_fd_sc_hd__dfrbp_2
xff2 clkp q1 run vss vss vccd vccd q2 qn2 sky130_fd_sc_hd__dfrbp_2
xff3 clkp q2 run vss vss vccd vccd q3 qn3 sky130_fd_sc_hd__dfrbp_2
xff4 clkp q3 run vss vss vccd vccd q4 qn4 sky130_fd_sc_hd__dfrbp_2
xff5 clkp q4 run vss vss vccd vccd q5 qn5 sky130_fd_sc_hd__dfrbp_2
xff6 clkp q5 run vss vss vccd vccd q6 qn6 sky130_fd_sc_hd__dfrbp_2
xff7 clkp q6 run vss vss vccd vccd q7 qn7 sky130_fd_sc_hd__dfrbp_2

* sequence correction
* D0 = MAJ(Q_N7, Q0, Q_N3) equals Q_N7 in every Johnson state and brings each of the
* other 240 states into the sequence within 13 clocks, so a counter that starts with
* run already high still settles within one output cycle. The dummy puts the same pin
* on each complement, so the correction loads Q and Q_N of flops 0, 3 and 7 alike.
xfix qn7 q0 qn3 vss vss vccd vccd d0 sky130_fd_sc_hd__maj3_1 $ one gate after Q, well inside a clock at ss_cold
xfixd q7 qn0 q3 vss vss vccd vccd fix_dummy sky130_fd_sc_hd__maj3_1 $ load match only, output open

* phase scrambler
* In the fifth mode tap j takes the phase whose weight sin(5 (k + 1/2) pi/8) has the
* magnitude of tap j, and taps 3 and 4 take Q_N for the two negative weights. Each
* flop output drives one pass gate of each mode and each tap input has two, so every
* node carries the same load in both modes. fifth is low whenever run is low, so the
* reset state and the search always see the fundamental routing. When fifth rises
* the tap latches are still open, and taps 3 and 4 go to outp as the fifth mode's
* reset state requires, a whole clock before the first counting edge.
xmpfi fifthb fifth vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, settles the pass gates well inside the clock before the first count
xmnfi fifthb fifth vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as the pfet

* pass gates, fundamental source first
xpq0 q0 q1 tap_q0 fifth fifthb vccd vss fumsine_drive_pass
xpqn0 qn0 qn1 tap_qn0 fifth fifthb vccd vss fumsine_drive_pass
xpq1 q1 q3 tap_q1 fifth fifthb vccd vss fumsine_drive_pass
xpqn1 qn1 qn3 tap_qn1 fifth fifthb vccd vss fumsine_drive_pass
xpq2 q2 q0 tap_q2 fifth fifthb vccd vss fumsine_drive_pass
xpqn2 qn2 qn0 tap_qn2 fifth fifthb vccd vss fumsine_drive_pass
xpq3 q3 qn2 tap_q3 fifth fifthb vccd vss fumsine_drive_pass
xpqn3 qn3 q2 tap_qn3 fifth fifthb vccd vss fumsine_drive_pass
xpq4 q4 qn5 tap_q4 fifth fifthb vccd vss fumsine_drive_pass
xpqn4 qn4 q5 tap_qn4 fifth fifthb vccd vss fumsine_drive_pass
xpq5 q5 q7 tap_q5 fifth fifthb vccd vss fumsine_drive_pass
xpqn5 qn5 qn7 tap_qn5 fifth fifthb vccd vss fumsine_drive_pass
xpq6 q6 q4 tap_q6 fifth fifthb vccd vss fumsine_drive_pass
xpqn6 qn6 qn4 tap_qn6 fifth fifthb vccd vss fumsine_drive_pass
xpq7 q7 q6 tap_q7 fifth fifthb vccd vss fumsine_drive_pass
xpqn7 qn7 qn6 tap_qn7 fifth fifthb vccd vss fumsine_drive_pass

* scrambler wire estimates
* The longest route from a flop to a tap input spans about seven flops, and every
* input carries that estimate to keep the loads equal.
cw_fifth fifth vss 10f
cw_fifthb fifthb vss 10f
cw_tap_q0 tap_q0 vss 6f
cw_tap_qn0 tap_qn0 vss 6f
cw_tap_q1 tap_q1 vss 6f
cw_tap_qn1 tap_qn1 vss 6f
cw_tap_q2 tap_q2 vss 6f
cw_tap_qn2 tap_qn2 vss 6f
cw_tap_q3 tap_q3 vss 6f
cw_tap_qn3 tap_qn3 vss 6f
cw_tap_q4 tap_q4 vss 6f
cw_tap_qn4 tap_qn4 vss 6f
cw_tap_q5 tap_q5 vss 6f
cw_tap_qn5 tap_qn5 vss 6f
cw_tap_q6 tap_q6 vss 6f
cw_tap_qn6 tap_qn6 vss 6f
cw_tap_q7 tap_q7 vss 6f
cw_tap_qn7 tap_qn7 vss 6f

* gate drivers
* Q and Q_N of a dfrbp rise and fall through different paths, so they are only
* sampled here. Every gate edge is timed by the falling clock edge through matched p
* and n halves, half a clock after the counter.
xtap0 tap_q0 tap_qn0 clkn clkp runb p0 n0 vccd vss fumsine_drive_tap
xtap1 tap_q1 tap_qn1 clkn clkp runb p1 n1 vccd vss fumsine_drive_tap
xtap2 tap_q2 tap_qn2 clkn clkp runb p2 n2 vccd vss fumsine_drive_tap
xtap3 tap_q3 tap_qn3 clkn clkp runb p3 n3 vccd vss fumsine_drive_tap
xtap4 tap_q4 tap_qn4 clkn clkp runb p4 n4 vccd vss fumsine_drive_tap
xtap5 tap_q5 tap_qn5 clkn clkp runb p5 n5 vccd vss fumsine_drive_tap
xtap6 tap_q6 tap_qn6 clkn clkp runb p6 n6 vccd vss fumsine_drive_tap
xtap7 tap_q7 tap_qn7 clkn clkp runb p7 n7 vccd vss fumsine_drive_tap
.ends

.subckt fumsine_drive_pass fundamental fifth_source out fifth fifthb vccd vss

* fundamental
xmnf out fifthb fundamental vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a wider gate loads the flop more than it speeds the tap input
xmpf out fifth fundamental vccd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries the top of the swing, where the nfet is off, and at 1.5 um gave 23 ps less margin at ss_cold

* fifth
xmnv out fifth fifth_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the fundamental gate
xmpv out fifthb fifth_source vccd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the fundamental gate
.ends

.subckt fumsine_drive_tap q qn clkn clkp runb p n vccd vss

* clocked inverters
* The clock devices sit next to ap and an, so a data edge while they are off moves no
* charge onto the latch. The pfets are 0.18 long against leakage. The clocked pull-ups
* are scaled by 1.35 from their sizes at 0.15 (4 and 3) rather than by the 1.25 that
* matches the current, because the longer pfet loses more at mid swing and its gate
* loads clkp. That holds the lowest crossing, at ff_hot, near 60 % of vccd.
xmnq nfoot q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 ps sigma at the crossing
xmnc ap clkn nfoot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 ps sigma at the crossing
xmpq phead q vccd vccd sky130_fd_pr__pfet_01v8 w=5.4 l=0.18 ad=1.57 as=1.57 pd=11.38 ps=11.38 $ low resistance under the clock device
xmpc ap clkp phead vccd sky130_fd_pr__pfet_01v8 w=4.05 l=0.18 ad=1.17 as=1.17 pd=8.68 ps=8.68 $ pull-up about as fast as the pull-down
xmnqn nfootn qn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the p side
xmncn an clkn nfootn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the p side
xmpqn pheadn qn vccd vccd sky130_fd_pr__pfet_01v8 w=5.4 l=0.18 ad=1.57 as=1.57 pd=11.38 ps=11.38 $ same as the p side
xmpcn an clkp pheadn vccd sky130_fd_pr__pfet_01v8 w=4.05 l=0.18 ad=1.17 as=1.17 pd=8.68 ps=8.68 $ same as the p side

* reset without a clock
xmnrs an runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only has to tip the keeper
xmnrd ap vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off, matches the reset drain on an

* aligner
xmpa an ap vccd vccd sky130_fd_pr__pfet_01v8 w=0.52 l=0.18 ad=0.15 as=0.15 pd=1.62 ps=1.62 $ weak keeper, as strong as a minimum one at 0.15, the clocked inverters do the switching
xmna an ap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
xmpb ap an vccd vccd sky130_fd_pr__pfet_01v8 w=0.52 l=0.18 ad=0.15 as=0.15 pd=1.62 ps=1.62 $ weak keeper
xmnb ap an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper

* wire estimates
cw_ap ap vss 1f
cw_an an vss 1f

* output stage
xmpp p ap vccd vccd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ with the nfet sets the crossing near 2/3 of vccd
xmnp p ap vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold delays the rising gate against the falling one
xmpn n an vccd vccd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as the p side
xmnn n an vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the p side
.ends
