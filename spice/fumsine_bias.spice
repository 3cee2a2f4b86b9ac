.subckt fumsine_bias vdda vss iref ix vcn vcp trim5 trim4 trim3 trim2 trim1 trim0 half bias_on

* iref diode, wide-swing cascode on vcn
xnr1 nr iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.2 V overdrive at 10 uA
xnr2 iref vcn nr vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ density of the array's nfet cascodes

* master sink
xnm1 nm iref vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.175 as=1.175 pd=8.68 ps=8.68 $ 1.0125 of xnr1, which centres codes 1 to 62 on the need
xnm2 vgp vcn nm vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xnr2

* Cascode gate lines. Both are fed forward from the iref pin through
* uncascoded devices, so that no state without current exists: with vcn
* low the iref pin rises and turns xnp on.
* Each generator runs 80 uA, eight copies at the density of one 10 uA
* device, so the lines sit where one copy puts them and recover from the
* array's enable kick eight times faster: at 10 uA the slow tail of vcn
* held the drop 0.1 LSB off for 480 ns at ff_hot.
xnp vcp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8 $ 80 uA, eight copies of xnr1
xpcp vcp vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ array pfet units' drains 0.38 to 0.52 V below vdda
xpcn vcn vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ copy of xpcp
xncn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ array nfet units' drains at 0.35 to 0.48 V
xcvcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, holds vcn while the array's cascodes start at enable
xcvcp vcp vdda sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ same for vcp

* Master diode and legs share one gate line vgp. Every main device is built
* from 1/20 pfet_01v8_lvt fingers (about 0.19 uA each, 0.8 % current
* sigma), long enough to sit in strong inversion: 1/10 fingers near
* threshold gave 3 % and trim steps over 1 % at the major carries. lvt
* keeps vgp above 0.6 V at ss_cold, where the master sink's cascode needs
* room. Each cascode is 0.42/1 a finger on vcp, which holds the legs'
* drains 0.41 to 0.63 V below vdda and leaves the master diode's own
* cascode 0.14 V at ff_hot, enough for it to stay saturated.
* Legs are counted in fingers, never in width, and each is one device of
* 1 um fingers with m and mult equal to its count: the kit scales its
* corner threshold shift with the total w of a device, which made the 1 um
* LSB leg 3 % larger than a unit of the 103 um fixed leg at fs.
xpm1 pm vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=52 m=52
xpm2 vgp vcp pm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=52 m=52

* fixed leg, 103 fingers: the step at code 0 is 0.97 %, and codes 0 to 63
* span a ratio of 1.61. 101 fingers would hold the whole need within codes
* 1 to 62, but mismatch then puts the step at code 0 over 1 %.
xpf1 pf vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=103 m=103
xpf2 ixi vcp pf vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=103 m=103

* binary legs, 1 to 32 units
xp51 p5 vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
xp52 d5 vcp p5 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
xp41 p4 vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
xp42 d4 vcp p4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xp31 p3 vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xp32 d3 vcp p3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xp21 p2 vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
xp22 d2 vcp p2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xp11 p1 vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xp12 d1 vcp p1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xp01 p0 vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp02 d0 vcp p0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* half-LSB leg, one unit at twice the length
xph0 ph0 vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1 ph vgp ph0 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph2 dh vcp ph vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drain switches: a leg goes to ixi with its bit high, else to the dump
* diode. The dump sits near the ix line's voltage, so a leg's drain hardly
* moves when it is steered and the gate line vgp stays quiet. The switches
* are lvt: a standard pfet passing into the 0.85 V ix line held ixi near
* 1.18 V at ss_cold, which left the cascoded legs no room.
xs5i ixi trim5_b d5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5.8 uA leg, 2 um keeps its drop near the others'
xs5d dump trim5 d5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as to ixi
xs4i ixi trim4_b d4 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 2.9 uA at most
xs4d dump trim4 d4 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as to ixi
xs3i ixi trim3_b d3 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 2.9 uA at most
xs3d dump trim3 d3 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as to ixi
xs2i ixi trim2_b d2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 2.9 uA at most
xs2d dump trim2 d2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as to ixi
xs1i ixi trim1_b d1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 2.9 uA at most
xs1d dump trim1 d1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as to ixi
xs0i ixi trim0_b d0 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 2.9 uA at most
xs0d dump trim0 d0 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as to ixi
xshi ixi half_b dh vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 2.9 uA at most
xshd dump half dh vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as to ixi

* output pair: every leg goes to the dump while the logic is in reset,
* and the master line stays biased
xsoi ix on_b ixi vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ all of ix, up to 34 uA
xsod dump bias_on ixi vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as to ix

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
cw_vcn vcn vss 20f
cw_vcp vcp vss 20f

.ends fumsine_bias
