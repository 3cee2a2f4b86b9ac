Design notes
=====

Each failure met while designing, with its cause and its fix. Figures come
from schematic runs of the benches named, unless stated otherwise.

Array
-----

Return mirrors out of headroom at ss_cold
   A diode-connected pfet_01v8 of 22 um^2 at 5 uA needs 1.34 V of gate
   drive at ss_cold (1.62 V, -40 C), which leaves the row nodes of the
   closed-loop stage at 0.28 V and the row units of the coefficient
   generator in triode. The return mirrors use pfet_01v8_lvt, which puts
   the row nodes at 0.64 V at ss_cold and 0.97 V at tt.

Closed loop too slow for the search
   With 8 um^2 nfet units and 22 um^2 pfet units, the drop settled to
   0.1 LSB 140 ns after an 11 % step of ix at tt (array alone), and 178 ns
   after a 32 LSB trim step with the bias (cg_step). Each pass round the
   loop has two real poles, the 0.9 pF nfet gate lines and the 1.2 pF row
   nodes of the return mirrors, and the loop gain of 0.48 stretches them
   by 1.9. The units were halved in area (1.5/3 nfet, 3/2.5 pfet_01v8_lvt),
   which gave 87 to 104 ns over corners for a 32 LSB step. Mismatch then
   limits the array alone to 54.7 dB SFDR in the worst of 60 draws, against
   57.9 dB with the larger units. The calibration logic takes 3 steps for
   each bit (45 clocks from a trim change to the sampling edge, 141 ns at
   20 MHz), so calibration takes 1.2 us at 20 MHz.

Tap total over ix moved 12 % with corner
   Measured at code 32 with the bias, array and loads at DC, the tap
   total over ix was 5.09 at ss_cold and 5.69 at ff_hot (5.41 at tt), and
   the total over iref moved by 16 %. Every unit's drain followed its row,
   tail or line node, which sat between 0.62 V (rows at ss_cold) and
   1.23 V (rows at ff_hot) against line voltages of 0.64 to 0.88 V, and
   the closed loop multiplied the error about twofold. Every line, row and
   tail node now has one cascode, on vcn for the nfets and vcp for the
   pfets, sized by finger count to the node's current so that every unit's
   drain sits at the same voltage as its line diode's. The tap total over
   ix now moves between 5.30 and 5.35 over the corners and crossings
   (1.0 %).

Diode-side pfet cascodes out of room at ff_hot
   With 8/1 pfet cascodes the return mirrors still gained 0.6 % at
   fs_hot_rh (fs, 1.98 V, 85 C). There the pfet units need only 0.57 V of
   gate drive, so the diode-side cascode had 0.17 V across it against
   0.86 V on the output side, and its shifted gate drive moved the units'
   drains by 23 mV. A 12/1.5 finger and a vcp generator of 1/1.5 (units'
   drains 0.38 to 0.52 V below vdda) halve the error. A 16/2 finger did
   better still, but its gate area slowed the start at enable past the
   300 ns of cg_settle_enable at ff_hot (524 ns).

Gate straps coupled to the outputs
   The first drawn switch row joined each gate's bottom contacts with an
   m1 strap, which ran 0.15 um under the ends of the output stripes: the
   extracted coupling of p3 to outp was 0.154 fF. An m2 strap over the
   contacts was worse (0.172 fF, and 0.069 fF from n0 to outp), because it
   ran parallel to the m2 output tracks. The fingers of a gate are now
   joined in poly below their contacts and one contact takes the port,
   which gives 0.106 fF for p3 to outp and at most 0.014 fF between a gate
   and the other output (array layout extraction).

Extracted array slower than its schematic
   Magic's extraction of the array holds one device for every finger and
   keeps the 70 ring dummies, 334 devices against the schematic's 154, and
   sine20 at tt took 652 s of CPU on it against 517 s on the schematic
   (gated drive, KLU, two runs at once). layout/reduce.tcl merges the
   fingers of each multi-finger device back into one device with the sum
   of their widths and junctions, drops every device with all four
   terminals on one net, and keeps every capacitor; units stay one device
   each. 400 ns of sine20 at tt then took 88 s of analysis against 139 s
   on Magic's netlist, with 2793 against 2786 time points and 17095
   against 16871 Newton iterations (both runs with the clock of the next
   note, which was later dropped).

Clock without corners moved the spectrum
   A clock source made as the tanh of a sine, with the same 100 ps edges,
   sets no breakpoints, and 400 ns of calibration took 2786 time points
   against 4508 and 10 % less CPU. The switching instants were then left
   to the truncation error, and SFDR fell from 70.6 to 58.9 dBc at ss_cold
   and from 70.7 to 61.7 dBc with iref 10.5 uA at ss_cold, at the same
   held codes and within 0.1 mV of fundamental (sine20 and cal_iref_high,
   extracted array, side by side). The benches keep their pulse sources.

Multi-finger devices in direct ngspice runs
   Run without the kit's spinit (ngbehavior=hsa), nfet_01v8 devices with
   nf of 4 or 5 stop at ss_cold with a negative pclm. signoff sets hsa, and
   under it the devices simulate normally. Only direct runs need a
   .spiceinit with the kit's settings.

Bias
----

Trim legs scaled by width
   The first legs were single pfets of width 1 to 32 um. A 1 um pfet
   carries 1.7 times the current per um of a 32 um one near this current
   density, so the LSB leg was 1.7 LSB, the 8 leg 1.02, and the code
   7 to 8 step fell by 1.08 % (trim bench, tt). Every leg and the master
   diode are now counted in 1/10 fingers (nf equal to the unit count), and
   the worst step is 0.87 % with no fall.

Up span below 20 %
   With 118 units in the fixed leg the up span was 19.7 % at tt, because
   the tap total grows 5 % less than ix over the top half of the codes.
   The fixed leg has 108 units (span 31/140 up and 32/140 down), and the
   master diode 55 units to keep the mid-code current in the middle of the
   search's need. The trim bench gives 20.57 % at ff_hot, the worst corner.

Cascoded legs out of headroom at ss_cold
   With standard pfet drain switches passing into the 0.85 V ix line, ixi
   sat at 1.18 V at ss_cold, 0.44 V below vdda, which left the cascoded
   legs in triode. The drain and output switches are pfet_01v8_lvt
   (0.35 um), which puts ixi near 0.9 V.

Trim steps over 1 % with 1/10 lvt legs
   The lvt legs needed for headroom have nearly twice the threshold
   mismatch of standard pfets, and 1/10 fingers near threshold gave a unit
   sigma near 3 %. Eight mismatch samples of the trim bench at tt reached
   a worst step of 1.03 %, at a major carry. The legs are 1/20 fingers in
   strong inversion, which gave 0.963 to 0.993 % over the same eight
   samples (sigma 0.01 %).

Master diode cascode in triode
   Cascodes of 0.42/6 on vcp held the legs' drains 0.45 V below vdda, more
   than the strong-inversion units need, and left the master diode's own
   cascode 0.07 V at ff_hot. The master and the legs then differed by
   1 %. Cascodes of 0.42/1 hold the drains 0.29 to 0.45 V below vdda, and
   master and legs agree within 0.2 % over the corners.

Enable kicks vcn and vcp
   The array carries no current while en is low, so at enable every
   cascode of the array starts at once and its gate charge pulled vcp down
   by 0.23 V and vcn up by 0.18 V. The generators, 10 uA each, took
   600 ns to recover at tt (cg_step settle_en_ns 629 ns against 300 ns).
   MIM capacitors of 5 pF on vcn (to vss) and vcp (to vdda) bring
   settle_en_ns to 126 to 187 ns over the corners (cg_step, schematic).
   Larger capacitors of 10 and 16 pF slowed the recovery again (291 and
   314 ns at tt).

Trim span against the need
   The need, the code at which the full-scale drop equals 201.3 mV, was
   measured by the need bench over the crossed corners with iref at 9.5
   and 10.5 uA. It spans a current ratio of about 1.60: 1.421 from the
   load over its res corner and -40 to 85 C, 1.105 from iref, and 1.6 %
   from the mirrors and the 10 Mohm source of iref. The trim can cover at
   most 1.59 with its codes 1 to 62 and every step under 1 %, because the
   step at code 0 is one unit over the fixed leg (0.97 % with 103 units)
   and eight mismatch samples already reach 0.993 %. Three attempts were
   made, each recorded above: the cascodes (mirror spread over the three
   corners from 16 % to 2.2 %), legs in strong inversion with their own
   cascode density (2.35 % over six crossings), and the vcp generator with
   longer array cascodes (1.63 %). The master sink copies iref at 1.005,
   which centres the span on the need: the need then lies between codes
   0.46 (fs, 1.98 V, 85 C, res high, iref 10.5 uA) and 62.55 (ss,
   1.62 V, -40 C, res low, iref 9.5 uA), half a code outside 1 to 62 at
   each end. Both lie inside 0 to 63, so the search still ends on the
   code below the need and the half-LSB leg rounds it, which leaves an
   amplitude error within half an LSB (0.35 %) at the worst crossing. At
   the low end the held code is 0 and the last decision, taken at code 1,
   asked for less, so sat rises although the amplitude is right. The
   crossings rows stay listed in signoff/pending with these figures.

Drive
-----

Flop delays differ for a rising and a falling Q
   The first drive sampled Q and Q_N through inverters, a cross-coupled
   aligner and skewed output stages, and its steering duty error was 51 ps
   at tt. A dfrbp switches Q through different internal paths for a rising
   and a falling edge, and the aligner only averages the two gate drives of
   one edge. Each tap is now retimed on the falling clock edge through two
   matched clocked halves, half a clock after the counter, which gives
   0.13 ps at tt (drive bench).

Counter released one state early at ss_cold
   Every sampled state was off by one at ss_cold. A dfrbp master is forced
   to its reset value only while the clock is high, and slowly at ss_cold,
   so a release 0.6 ns after a rising edge let flop 0 take its D at once.
   A dfrtn synchroniser now releases the counter on the falling edge.

Ratioed set devices in the retimer
   Set devices that fought the latch pull-ups gave about 6 ps sigma per
   edge and duty errors of 9 to 22 ps in four mismatch samples. Both latch
   nodes are now driven by clocked inverters and held by minimum keepers.

Charge sharing in shared clocked nodes
   At ff_hot the latch nodes moved by up to 0.38 V at each counter edge,
   from shared head and foot nodes and from a race between the clock and Q.
   The clock devices now sit next to the latch nodes, and the counter is
   clocked from the last clock phase to switch.

Comparator
----------

Latch pair dominated the offset
   With 25 um^2 inputs (20/1.25) on a strong tail, two mismatch samples
   gave +3.7 and -10.6 mV. The input drains collapsed early, so the latch
   nfets' threshold mismatch reached the input almost undivided. A wide,
   short input pair (300/0.3, 90 um^2) on a weaker tail and 6/0.3 latch
   nfets cut that ratio to about 0.2, and the 30-sample sigma is 1.22 mV.

Glitch on cmp near the trip point
   With the first sizing both StrongARM outputs could dip below the
   threshold of the set and reset inverters at once, and the NOR latch
   pulsed cmp during the strobe. The pulse ended before the strobe fell,
   so the registered decision was right. The decision-time measurement
   rejects any return of cmp before the next strobe.

Ringing on the vref pin in the bench
   Trapezoidal integration rang on the vref node while the sampling
   switches were open, so the comparator bench integrates with gear.

Calibration logic
-----------------

No reset edge at power-up under Verilator
   Verilator is two-state and starts the synchroniser at 0, so a low en
   made no falling edge and the outputs started at 0 in place of the reset
   code 100000. The co-simulation library is built with --x-initial-edge.

XSPICE time behind the co-simulation
   With a 10 ps d_cosim delay, ngspice printed "XSPICE time is behind
   vtime" 31 times in one calibration. The decks give the model a 300 ps
   delay, an estimate of a flop's clock to output.

Simulation
----------

False operating points with device bypass
   With ngspice's bypass option on, the operating point of the trim bench
   at some codes converged to a false solution (inverter outputs near
   mid-rail, 1.75 V across the load). Bypass was removed.

Whole circuit slower than budgeted
   The first sine20 run at tt did not finish in 30 minutes. With an
   XSPICE device in the circuit, ngspice lowers trtol from 7 to 1, which
   doubled the time points. The option xtrtol=7 restores the default for
   the whole circuit. A 30 ns window then takes 3000 iterations, each
   costing about 7 ms for 673 MOSFETs.
