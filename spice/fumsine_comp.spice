.subckt fumsine_comp vdda vss outn vref sample strobe cmp

* clock buffers
* The pfets of the buffers, output inverters and SR latch are 0.18 um long
* and 1.25 times as wide: at the minimum length the kit's pfet_01v8 leaks
* about 37 nA/um at ff_hot, and each of them is off with the full supply
* across it while the IP is disabled.
xsample_n sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two small switch gates
xsample_p sample_b sample vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ twice n for a balanced edge
xstrobe_n1 strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the logic's buffer
xstrobe_p1 strobe_b strobe vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ twice n for a balanced edge
xstrobe_n2 clock strobe_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail and four reset gates
xstrobe_p2 clock strobe_b vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twice n for a balanced edge

* sampling switches and hold capacitors
xswitch_outn cap_outn sample_b outn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 kohm at ss_cold, small channel charge
xswitch_vref cap_vref sample_b vref vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the outn switch
xhold_outn cap_outn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.9 pF, twice the input gate, so the strobe kick stays near 0.2 V
xhold_vref cap_vref vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ equal load for equal kick

* strongarm
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low current for gain, fast enough for 2.5 ns at ss_cold
xinput_outn diff_outn cap_outn tail vss sky130_fd_pr__nfet_01v8 w=300 l=0.3 nf=12 ad=43.5 as=50.75 pd=303.48 ps=354.06 $ 90 um2 for offset, wide and short for gm/id
xinput_vref diff_vref cap_vref tail vss sky130_fd_pr__nfet_01v8 w=300 l=0.3 nf=12 ad=43.5 as=50.75 pd=303.48 ps=354.06 $ copy of the outn input
xlatch_n_outn latch_outn latch_vref diff_outn vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ largest offset term after the inputs
xlatch_n_vref latch_vref latch_outn diff_vref vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy
xlatch_p_outn latch_outn latch_vref vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast regeneration, offset divided by the full gain
xlatch_p_vref latch_vref latch_outn vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy
xreset_outn latch_outn clock vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, output node is small
xreset_vref latch_vref clock vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy
xreset_diff_outn diff_outn clock vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the wide input drains within a clock
xreset_diff_vref diff_vref clock vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy

* output inverters
xset_n set latch_outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak n puts the threshold near half supply
xset_p set latch_outn vdda vdda sky130_fd_pr__pfet_01v8 w=1.9 l=0.18 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ strong p, fires early on the falling side
xreset_n reset latch_vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of set
xreset_p reset latch_vref vdda vdda sky130_fd_pr__pfet_01v8 w=1.9 l=0.18 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ copy of set

* sr latch
xq_n1 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum nor
xq_n2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum nor
xq_p1 q_stack reset vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ doubled for the series stack
xq_p2 q qb q_stack vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ doubled for the series stack
xqb_n1 qb set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum nor
xqb_n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum nor
xqb_p1 qb_stack set vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ doubled for the series stack
xqb_p2 qb q qb_stack vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ doubled for the series stack
xcmp_n cmp qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one logic buffer and its route
xcmp_p cmp qb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ twice n for a balanced edge

* wire load estimates
cw_cap_outn cap_outn vss 5f
cw_cap_vref cap_vref vss 5f
cw_diff_outn diff_outn vss 3f
cw_diff_vref diff_vref vss 3f
cw_latch_outn latch_outn vss 3f
cw_latch_vref latch_vref vss 3f
cw_clock clock vss 5f
cw_cmp cmp vss 10f

.ends
