.subckt fumsine_array vdda vss ix vcn vcp outp outn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7

* Every nfet below with w=1.5 l=3 is one unit, about 1.2 % current sigma
* at 5 uA. A larger unit matches better but the loop then settles too
* slowly for three SAR steps at 20 MHz: 2/4 units took 140 ns to 0.1 LSB.
* Each unit is its own instance so that mismatch draws are independent.
* Five diode units on a line give the normalising gain of 1/5.
* Every line, row and tail node has one cascode, on vcn for the nfets and
* vcp for the pfets. Without them the drains of the units followed the row
* and tail voltages, and the tap total over ix moved by 12 % between
* ss_cold and ff_hot, more than the trim can take up.

* input line ix, element 0 of the closed loop
xdx1 ixc ix vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdx2 ixc ix vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdx3 ixc ix vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdx4 ixc ix vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdx5 ixc ix vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* fed-back lines g1 to g3, elements 1 to 3
xd11 g1c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd12 g1c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd13 g1c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd14 g1c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd15 g1c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd21 g2c g2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd22 g2c g2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd23 g2c g2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd24 g2c g2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd25 g2c g2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd31 g3c g3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd32 g3c g3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd33 g3c g3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd34 g3c g3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd35 g3c g3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* closed-loop rows r0 to r3: | 2 2 2 1 | 2 2 1 0 | 2 1 0 0 | 1 0 0 0 |
xr0x1 r0c ix vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr0x2 r0c ix vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr011 r0c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr012 r0c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr021 r0c g2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr022 r0c g2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr031 r0c g3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr1x1 r1c ix vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr1x2 r1c ix vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr111 r1c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr112 r1c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr121 r1c g2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr2x1 r2c ix vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr2x2 r2c ix vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr211 r2c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr3x1 r3c ix vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* return mirrors, one diode unit and one output unit for each 5 uA of row
* current; lvt because a standard pfet_01v8 diode leaves its row node near
* 0.3 V at ss_cold, too low for the row units. 3/2.5 units, about 1.5 %
* sigma at 5 uA, sized with the nfet units for settling
xp0d1 r0p r0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp0d2 r0p r0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp0d3 r0p r0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp0d4 r0p r0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp0d5 r0p r0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp0o1 g0p r0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp0o2 g0p r0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp0o3 g0p r0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp0o4 g0p r0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp0o5 g0p r0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1d1 r1p r1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1d2 r1p r1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1d3 r1p r1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1d4 r1p r1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1d5 r1p r1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1o1 g1p r1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1o2 g1p r1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1o3 g1p r1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1o4 g1p r1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1o5 g1p r1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2d1 r2p r2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2d2 r2p r2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2d3 r2p r2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2o1 g2p r2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2o2 g2p r2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2o3 g2p r2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3d1 r3p r3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3o1 g3p r3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* open-loop input line g0 carries the row-0 current
xd01 g0c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd02 g0c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd03 g0c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd04 g0c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd05 g0c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* tap tails, open-loop rows on g0 to g3: taps 3 and 4 take row 0, 2 and 5
* row 1, 1 and 6 row 2, 0 and 7 row 3
xt001 t0c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

xt101 t1c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt102 t1c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt111 t1c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

xt201 t2c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt202 t2c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt211 t2c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt212 t2c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt221 t2c g2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

xt301 t3c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt302 t3c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt311 t3c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt312 t3c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt321 t3c g2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt322 t3c g2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt331 t3c g3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

xt401 t4c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt402 t4c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt411 t4c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt412 t4c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt421 t4c g2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt422 t4c g2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt431 t4c g3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

xt501 t5c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt502 t5c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt511 t5c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt512 t5c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt521 t5c g2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

xt601 t6c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt602 t6c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt611 t6c g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

xt701 t7c g0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* tap switches, one 1/0.15 finger for each 5 uA of tap current so every
* tap runs at the same current density and sits at the same source
* voltage; dummy fingers with source and drain at vss make every gate load
* five fingers. Widths go in fingers: a single 4 um finger carries 1.7
* times the current of four 1 um fingers near threshold.
xsp0 outp p0 t0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn0 outn n0 t0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp0 vss p0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xdn0 vss n0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

xsp1 outp p1 t1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xsn1 outn n1 t1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xdp1 vss p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xdn1 vss n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

xsp2 outp p2 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsn2 outn n2 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xdp2 vss p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn2 vss n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xsp3 outp p3 t3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
xsn3 outn n3 t3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74

xsp4 outp p4 t4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
xsn4 outn n4 t4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74

xsp5 outp p5 t5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsn5 outn n5 t5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xdp5 vss p5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn5 vss n5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xsp6 outp p6 t6 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xsn6 outn n6 t6 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xdp6 vss p6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xdn6 vss n6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

xsp7 outp p7 t7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn7 outn n7 t7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp7 vss p7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xdn7 vss n7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* nfet cascodes, one 4/1 finger for each 5 uA, so that every one runs at
* the density of the line diodes' cascodes and holds its units' drains at
* the same voltage
xcn_ix ix vcn ixc vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xcn_g0 g0 vcn g0c vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xcn_g1 g1 vcn g1c vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcn_g2 g2 vcn g2c vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcn_g3 g3 vcn g3c vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn_r0 r0 vcn r0c vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xcn_r1 r1 vcn r1c vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcn_r2 r2 vcn r2c vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcn_r3 r3 vcn r3c vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn_t0 t0 vcn t0c vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn_t1 t1 vcn t1c vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcn_t2 t2 vcn t2c vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcn_t3 t3 vcn t3c vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xcn_t4 t4 vcn t4c vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xcn_t5 t5 vcn t5c vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcn_t6 t6 vcn t6c vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcn_t7 t7 vcn t7c vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pfet cascodes, one 12/1.5 finger for each 5 uA. The long channel keeps
* the diode-side cascodes, which have only 0.2 V across them at ff_hot,
* from shifting their units' drains against the output side
xcp_g0 g0 vcp g0p vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74
xcp_r0 r0 vcp r0p vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74
xcp_g1 g1 vcp g1p vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xcp_r1 r1 vcp r1p vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xcp_g2 g2 vcp g2p vdda sky130_fd_pr__pfet_01v8_lvt w=36 l=1.5 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16
xcp_r2 r2 vcp r2p vdda sky130_fd_pr__pfet_01v8_lvt w=36 l=1.5 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16
xcp_g3 g3 vcp g3p vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcp_r3 r3 vcp r3p vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends fumsine_array
