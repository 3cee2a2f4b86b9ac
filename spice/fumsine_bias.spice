.subckt fumsine_bias vdda vss iref ix trim5 trim4 trim3 trim2 trim1 trim0 half bias_on

* iref diode, self-cascoded: both gates on iref, so the bottom device sits
* at 0.07 to 0.09 V and the output copy works down to 0.25 V
xnr1 nr iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnr2 iref iref nr vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* master sink, a copy of the iref diode; vgp is only 0.27 V at ss_cold
xnm1 nm iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnm2 vgp iref nm vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* Master diode and legs share one gate line vgp. Every main device is built
* from 1/10 fingers (about 0.16 uA each at 0.25 V overdrive), and every
* cascode from 2/0.5 fingers with its gate on vgp too, which keeps the main
* device near 0.2 V of drain voltage without a second bias line at a pfet
* threshold of 1.1 V. Legs are counted in fingers, never in width: a single
* 1 um pfet carries 1.7 times the current per um of a 32 um one.
* 55 fingers at 9.8 uA: the legs' mid-code current then sits in the
* middle of what the search needs over corners with iref +-5 %
xpm1 pm vgp vdda vdda sky130_fd_pr__pfet_01v8 w=55 l=10 nf=55 ad=7.975 as=8.265 pd=70.95 ps=73.53
xpm2 vgp vgp pm vdda sky130_fd_pr__pfet_01v8 w=110 l=0.5 nf=55 ad=15.95 as=16.53 pd=127.73 ps=132.37

* fixed leg, 108 fingers: with 32 for mid-code the span is 31/140 up and
* 32/140 down, above 20 % after the array compresses it by 5 %
xpf1 pf vgp vdda vdda sky130_fd_pr__pfet_01v8 w=108 l=10 nf=108 ad=15.95 as=15.95 pd=141.9 ps=141.9
xpf2 ixi vgp pf vdda sky130_fd_pr__pfet_01v8 w=216 l=0.5 nf=108 ad=31.9 as=31.9 pd=248.66 ps=248.66

* binary legs, 1 to 32 units
xp51 p5 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=10 nf=32 ad=4.93 as=4.93 pd=43.86 ps=43.86
xp52 d5 vgp p5 vdda sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=32 ad=9.86 as=9.86 pd=77.86 ps=77.86
xp41 p4 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=10 nf=16 ad=2.61 as=2.61 pd=23.22 ps=23.22
xp42 d4 vgp p4 vdda sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=16 ad=5.22 as=5.22 pd=41.22 ps=41.22
xp31 p3 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=10 nf=8 ad=1.45 as=1.45 pd=12.9 ps=12.9
xp32 d3 vgp p3 vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.9 as=2.9 pd=22.9 ps=22.9
xp21 p2 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=10 nf=4 ad=0.87 as=0.87 pd=7.74 ps=7.74
xp22 d2 vgp p2 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74
xp11 p1 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=10 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xp12 d1 vgp p1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xp01 p0 vgp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp02 d0 vgp p0 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-LSB leg, one unit at twice the length
xph1 ph vgp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2 dh vgp ph vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drain switches: a leg goes to ixi with its bit high, else to the dump
* diode. The dump sits near the ix line's voltage, so a leg's drain hardly
* moves when it is steered and the gate line vgp stays quiet.
xs5i ixi trim5_b d5 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5.3 uA leg, 2 um keeps its drop near the others'
xs5d dump trim5 d5 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as to ixi
xs4i ixi trim4_b d4 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 2.7 uA at most
xs4d dump trim4 d4 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as to ixi
xs3i ixi trim3_b d3 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 2.7 uA at most
xs3d dump trim3 d3 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as to ixi
xs2i ixi trim2_b d2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 2.7 uA at most
xs2d dump trim2 d2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as to ixi
xs1i ixi trim1_b d1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 2.7 uA at most
xs1d dump trim1 d1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as to ixi
xs0i ixi trim0_b d0 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 2.7 uA at most
xs0d dump trim0 d0 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as to ixi
xshi ixi half_b dh vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 2.7 uA at most
xshd dump half dh vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as to ixi

* output pair: every leg goes to the dump while the logic is in reset,
* and the master line stays biased
xsoi ix on_b ixi vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ all of ix, up to 30 uA
xsod dump bias_on ixi vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as to ix

* dump diode, the W/L of the five ix diode units of the array
xnd dump dump vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* switch drivers on vdda
xi5 trim5 vss vss vdda vdda trim5_b sky130_fd_sc_hd__inv_1
xi4 trim4 vss vss vdda vdda trim4_b sky130_fd_sc_hd__inv_1
xi3 trim3 vss vss vdda vdda trim3_b sky130_fd_sc_hd__inv_1
xi2 trim2 vss vss vdda vdda trim2_b sky130_fd_sc_hd__inv_1
xi1 trim1 vss vss vdda vdda trim1_b sky130_fd_sc_hd__inv_1
xi0 trim0 vss vss vdda vdda trim0_b sky130_fd_sc_hd__inv_1
xih half vss vss vdda vdda half_b sky130_fd_sc_hd__inv_1
xio bias_on vss vss vdda vdda on_b sky130_fd_sc_hd__inv_1

* wire load estimates
cw_vgp vgp vss 50f
cw_ixi ixi vss 30f
cw_dump dump vss 30f
cw_ix ix vss 30f

.ends fumsine_bias
