Design notes
============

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

Settling seen at each sampling instant
   cg_step loaded outn with 1 pF only, while the whole circuit adds the
   100 fF wire and the comparator's hold capacitor through its sampling
   switch. With the comparator on outn, sampled and strobed with the
   logic's timing at 320 MHz, settling after enable slowed by 10, 24 and
   6 ns (tt, ss_cold, ff_hot) and after the MSB step by 7, 17 and 5 ns;
   every row still holds. The search's settling is now checked where it
   matters: the bench steps the code through the search that holds 26
   (32, 16, 24, 28, 26, 27) and compares the drop as each opening of the
   sampling switches begins with an operating point of the same code. Read
   at the mid-supply crossing of sample, ff_hot gave 0.138 LSB, because
   the switch gates' own edge moves outn by about 1.1 LSB within 70 ps of
   sample starting to fall; that charge injection is nearly equal on the
   vref side (0.70 mV against 0.61 mV at tt). The drop is read where
   sample has fallen by a tenth. What remains, 0.022 to 0.037 LSB, is set
   by the comparator rather than the coefficient generator: each strobe
   kicks the hold capacitor about 270 mV low, and its reconnection pulls
   outn down by about 0.5 LSB, which recovers with a tail near 90 ns. The
   always-clear and always-keep searches gave 0.0225 and 0.0239 LSB at
   ss_cold against 0.0222 for the search to 26. The bench changes the code
   on a clk edge, while the logic's trim leaves the step clock's flops up
   to 2 ns later at the slow corner, so the real interval to the opening
   is up to 2 ns shorter than the bench's 45 clocks (140.6 ns).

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

   With the extracted array and its 12/1.5 pfet cascodes, CI's cg_step at
   ff_hot printed 483 ns (tt 178 ns, ss_cold 132 ns). The drop came within
   0.2 mV in 200 ns and then crept 0.2 mV over the next 800 ns as vcn
   recovered with a time constant near 270 ns, set by the 10 uA diodes of
   the generators against 5 pF. Over twelve crossings (fast at both
   supplies, sf and fs, hot and cold), 10 pF left 392 ns at fs, 1.98 V,
   85 C; 2.5 pF and 20 uA generators left up to 552 and 398 ns. Eight
   copies of each generator device, 80 uA a line at the density of one
   10 uA device, gave 126 to 216 ns over the twelve crossings and 134,
   178 and 195 ns at ss_cold, tt and ff_hot (cg_step, extracted array).
   The lines keep their voltages; the supply rises by 140 uA.

iref source across the bench rail
   The benches fed iref from an ideal source with 10 Mohm across it to
   the bench rail, so the pin took (vdd - v(iref))/10 Mohm more than the
   source's value: 0.097 uA at tt with the pin at 0.834 V, more at 1.98 V
   than at 1.62 V, and the "9.5 uA" runs applied about 9.6 uA. With the
   pin at its nominal current the need of the crossed corners rose from
   62.47 to 63.82 codes at its top end and from 0.43 to 1.54 at its
   bottom end. Every bench now takes iref from a source whose 100 Mohm
   returns to 0.85 V, near the pin's level at every corner, and prints the
   pin current (iref_ua); it reads 9.4999 to 9.5006, 10.0000 and 10.5000
   uA. The master sink was re-centred on the true need (next note).

Trim span against the need
   The need, the code at which the full-scale drop equals 201.3 mV, was
   measured by the need bench over the crossed corners with iref at 9.5
   and 10.5 uA into the pin. In units of the LSB leg it runs from 104.54
   to 166.82 (master sink at 4.02 um), a current ratio of 1.596: 1.421
   from the load over its res corner and -40 to 85 C, 1.105 from iref,
   and the rest from the mirrors. A trim with a fixed leg of F units
   covers (F + 62)/(F + 1) with codes 1 to 62, 1.587 at F = 103, so F
   would have to be 101 or less, and the step at code 0 is one unit over
   F. Four attempts are recorded. The cascodes took the mirror spread over
   the three corners from 16 % to 2.2 %, legs in strong inversion with
   their own cascode density to 2.35 % over six crossings, and the vcp
   generator with longer array cascodes to 1.63 %. With the true iref, a
   fixed leg of 101 (master sink 4.105 um) put every crossing's need
   within 1.155 to 61.892, but the step at code 0 rose to 0.989 % and 4
   of the 8 mismatch samples of trim_step_mismatch went over 1 % (worst
   1.0033 %); 102 units (4.08 um) still missed at 62.03 and 0.85. The
   fixed leg stays at 103 and the master sink copies iref at 1.0125
   (4.05 um; 4.055 um overshot to 62.18 and 0.55, since the need moved
   about 1.1 times the estimate). The need then lies between codes 0.687
   (fs, 1.98 V, 85 C, res high, iref 10.5 uA) and 62.411 (ss, 1.62 V,
   -40 C, res low, iref 9.5 uA), a third of a code outside 1 to 62 at
   each end. Both lie inside 0 to 63, so the search ends on the code below
   the need and the half-LSB leg rounds it: the amplitude error at the
   held code is +0.048 % at the top end (code 62, no sat) and -0.195 % at
   the bottom end (code 0, where sat rises because the last decision asked
   for less), and -0.395 to +0.267 % over all 22 need figures. Only a trim
   with steps of a constant ratio (0.77 % over 61 codes) would cover the
   whole need, which is a change of the trim's design. The crossings rows
   stay listed in signoff/pending with these figures (need bench at commit
   8a1b25d, signoff sim at every crossing, schematic).

Wake-up of the master gate line
   The master gate line carries the gates of 220 long fingers, so after
   the supplies and iref come up it settles with a time constant near
   0.5 us. Copies of the startup deck with the clock stopped and en held
   low until 12 us (circuit of commit 6f9ab7a, outside CI) put the
   full-scale current within 0.1 LSB of its settled value 3.40, 3.83 and
   4.21 us after the supplies and iref were valid at ss_cold, tt and
   ff_hot with iref 9.5 uA, and 3.30 us at ss_cold with 10 uA. The hot
   corner is the slow one, not the cold one: at the same current the hot
   devices have the least gm. The startup bench therefore runs at ff_hot
   with 9.5 uA, where the load is also lowest, and took over the rows of
   cal_iref_low, the same corner and current calibrated from a settled
   bias (code 50 and 392.1 mV in the CI run of commit e3c7a68; the first
   startup run gave code 50 and 392.08 mV after power-up). The datasheet
   states a wake-up time of 5 us, 0.8 us (near two time constants) beyond
   the slowest case, so no start-up charge path was added. Copies of the
   startup deck with en earlier (circuit of commit 1f872b2, outside CI)
   show what a short delay does. At 2.5 us, half the stated time, the
   search still held code 50, but the tone was 391.58 mV against 392.08,
   because the current went on rising after the decisions; the wake-up
   measurement failed, as it must, since the current was not settled at
   en. At 0.5 us the first decisions saw too little current, every bit was
   kept, and the search held code 63 with sat.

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

Clock running through calibration
   The clock buffers, the counter and the retimers switched at 320 MHz
   through the 1.2 us of calibration, while run held the counter in reset
   and nothing they did reached the taps. A kit clock gate
   (sky130_fd_sc_hd__dlclkp_1) enabled by run now sits at the clock input.
   While run is low gclk, clkb and clkp stay low, every tap latch stays
   open to its flop in reset, and every tap sits on outn. The gate's latch
   follows run only while clk is low, so the first gated pulse is a whole
   high phase. The dfrtn synchroniser was removed. run comes from a flop of
   the logic clocked on the rising edge, so it rises in a high phase while
   the gate still holds clkp low, and the counter leaves reset with its
   clock low. The first gated rising edge sets flop 0 at the same clock
   edge as before. The drive bench now holds run low for ten clocks with
   the clock running, and the sequence script counts the reset state as
   wrong if any gate leaves its rail in that window.

   .. list-table:: Drive bench with the clock gate
      :header-rows: 1

      * - Corner
        - Duty error
        - Tap skew
        - Crossing
        - Current at 320 MHz
        - Current, run low
      * - tt
        - 0.47 ps
        - 1.96 ps
        - 63.4 %
        - 183.1 uA
        - 2.3 uA
      * - ss_cold
        - 1.72 ps
        - 2.47 ps
        - 71.1 %
        - 157.0 uA
        - 1.9 uA
      * - ff_hot
        - 0.15 ps
        - 1.03 ps
        - 60.3 %
        - 218.9 uA
        - 4.9 uA

   Every corner gave 0 sequence errors, and the mismatch run at tt (8
   samples) gave duty errors of 1.77 to 4.06 ps and tap skews of 2.21 to
   4.63 ps, against 2.05 to 6.04 ps and 3.00 to 4.10 ps before the change.
   The added cell shifts every later mismatch draw, so the samples are not
   the same draws as before. The first gated pulse of gclk was 1556.6 ps
   wide at ss_cold, 1562.4 ps at tt and 1564.9 ps at ff_hot, each within
   0.1 ps of the second, and the first counter edge came 3.11, 3.00 and
   2.95 ns after run rose (the same bench, probing gclk, clkp and run).
   Before the change the drive drew 179.9 uA at 320 MHz at tt.

   A first version placed the gate after the clock buffer and kept the
   synchroniser on the ungated clock. The buffer and the synchroniser still
   switched, and 300 ns of calibration (sine20 at tt, KLU) took 18633
   Newton iterations, against 14752 with the gate at the input and no
   synchroniser and 26220 with no gate.

Counter locked outside the Johnson sequence
   With D0 = Q_N7 the counter maps its 240 states outside the Johnson
   sequence among themselves, so a counter that powers up with run high
   can stay out of the sequence for good. An enumeration of the 256
   states over every maj3 of Q_N7 and two other flop outputs found one
   function that returns from every state within 16 clocks: D0 =
   MAJ(Q_N7, Q0, Q_N3), equal to Q_N7 in every Johnson state, back within
   13 clocks (01100100 and 10011011, q0 first, take the longest). The next
   best, MAJ(Q_N7, Q0, Q_N5), takes 19. One kit maj3_1 forms D0, and a
   dummy maj3_1 on the complements keeps the pin loads of flops 0, 3 and 7
   equal. tests/johnson_correction.tcl repeats the enumeration in make
   test-cases, and the drive_recovery bench starts three copies of the
   drive in one transient from 01100100, 10011011 and 10100000 (a lock-up
   loop of the old counter): 13 clocks at tt, ss_cold and ff_hot. With the
   correction alone (commit fb0e08a) the drive rows stayed met, with a
   duty error of 0.096/0.626 ps at 320/16 MHz at tt and 4.97 ps at worst
   over the mismatch run.

Minimum-length pfets of the drive in standby
   With run low each tap's output pfet xmpp, its clocked pull-up stack and
   the clkp buffer's pfet sit off with the full supply across them. At
   0.15 um they drew 2.14 uA at ff_hot. Every pfet of the drive is now
   0.18 um long, and the drive draws 24 nA there (operating points of the
   drive alone at ff_hot, outside CI). The longer pfet has a higher
   threshold and loses more current at half gate drive than at full, so
   1.25 times the width gave the clocked pull-ups 0.49 to 0.59 of their
   old current at mid swing at ff_hot, and the p and n halves overlapped
   27 ps in place of 20 ps at tt. The clocked pull-ups are 1.35 times as
   wide (1.45 took the lowest crossing at ff_hot to 58.9 %), the output
   stages and clock buffers 1.25 times, and the keepers 0.52 um. The lowest
   crossing spreads from 60.6 % (ff_hot) to 76.8 % (ss_cold), against 60.3
   to 73.7 % before, and the drive draws 204 uA at 320 MHz at tt against
   183 uA (drive bench at each corner, commit e16950d).

SFDR after the standby changes
   The CI run of commit 740ade5 gave a 20 MHz SFDR of 63.34 dBc at
   ss_cold, with H4 at -63.3 and H2 at -65.2 dBc, against 70.89 dBc in that
   of commit e3c7a68, and 54.81 dBc at worst over the mismatch samples
   (H3, sample 8) against 61.63. sine20 at ss_cold outside CI split the
   change: with the drive's 0.18 um pfets and its correction gate but the
   clk pin wired straight to the drive and the logic, 68.61 dBc (H5 leads,
   H4 at -81.0 dBc); with the clock gate at the pin and the drive's old
   0.15 um pfets, 65.72 dBc (H5 -65.7, H2 -68.4, H4 -76.5 dBc). Each change
   costs a few dB on its own, and together they raise H4 and H2, the
   even-order terms that a difference between the p and n halves of the
   taps gives. The gate's output edge at ss_cold is slow next to the bench
   source that fed the drive before, and the drive's longer pfets widen
   the p and n overlap (50.9 ps at 320 MHz at ss_cold in the CI run's drive
   bench, against 43.8 ps before in a run outside CI). The rows keep 23 and 15 dB of margin, so the design was kept as
   run in CI. A gate that stops only the logic's clock, with the drive's
   own run gate on the clk pin as before, would remove the gate from the
   drive's path and its CPU (Whole-circuit CPU against the limit), at the
   cost of the drive's gate switching while disabled (2 to 5 uA at
   320 MHz); it was not tried.

Pass gates of the scrambler slowed the counter
   With the scrambler's pass gates and their 6 fF route estimate on the
   dfrbp_1 counter, the last tap input settled 0.004 ns before the tap
   latch opened at ss_cold and 320 MHz, against 0.584 ns without the
   scrambler (drive bench, outside CI). Q_N rising is the slow edge, as its
   single high-threshold pfet charges the gates' channel and diffusion and
   the tap input behind them, and the gates' own resistance adds only about
   0.07 ns. Wider gates made it worse (nfet 2 and pfet 6 um gave -0.335 ns),
   because they load the flop more than they speed the path. The counter
   now uses dfrbp_2, whose internal node names are the same, and the
   margin is 0.234 ns with 1 and 3 um gates (row drive_latch_margin, at
   least 0.2 ns at ss_cold).

Both switches of taps 3 and 4 low at the run edge
   In the fifth mode fifth rises with run while the tap latches are open,
   so taps 3 and 4 move to the fifth routing's reset state at once. For
   about 0.12 ns at ss_cold both gates of those taps are low, because the
   rising input passes the nfet before the complement of fifth has fallen.
   It happens once, more than a clock before the first count, and pulls
   the tail node down by about 70 mV by hand. It was left as it is.

Comparator
----------

Latch pair dominated the offset
   With 25 um^2 inputs (20/1.25) on a strong tail, two mismatch samples
   gave +3.7 and -10.6 mV. The input drains collapsed early, so the latch
   nfets' threshold mismatch reached the input almost undivided. A wide,
   short input pair (300/0.3, 90 um^2) on a weaker tail and 6/0.3 latch
   nfets cut that ratio to about 0.2, and the 30-sample sigma is 1.24 mV
   (1.22 mV before the offset search took a 50 ps step limit).

Glitch on cmp near the trip point
   With the first sizing both StrongARM outputs could dip below the
   threshold of the set and reset inverters at once, and the NOR latch
   pulsed cmp during the strobe. The pulse ended before the strobe fell,
   so the registered decision was right. The decision-time measurement
   rejects any return of cmp before the next strobe.

Ringing on the vref pin in the bench
   Trapezoidal integration rang on the vref node while the sampling
   switches were open, so the comparator bench integrates with gear.

Minimum-length pfets in standby
   The first standby run drew 2.64 uA at ff_hot with iref removed, en low
   and the clock stopped, against 1 uA: 2.14 uA from the drive and
   0.50 uA from vdda. At the minimum length of 0.15 um the kit's pfet_01v8
   leaks about 37 nA/um at ff_hot with its gate off (147 nA for w = 4 at
   1.98 V), and at 0.18 um 0.93 nA for the same width with 0.80 times the
   on-current (operating points outside CI). The comparator's clock
   buffers, output inverters and SR latch have pfets off with the full
   supply across them while disabled (xstrobe_p2 147 nA, xset_p and
   xreset_p 75 nA each). Those pfets are now 0.18 um long and 1.25 times
   as wide, and the comparator's vdda share fell to 0.11 uA. The
   comparator bench gave offsets of 0.044, -0.054 and 0.122 mV and
   decision times of 1.45, 1.94 and 1.13 ns at tt, ss_cold and ff_hot
   (0.015, -0.073, 0.132 mV and 1.37, 1.85, 1.08 ns before).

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

Step clock late against the clk domain
   The first run of the stock flow (flow/run.tcl) closed hold but missed
   setup by 1.29 ns at the slow Liberty corner, on every path from the
   step clock back to clk: done into the prescaler's enable, done and
   measure into sample and strobe, and run. prescale[3] is a set flop with
   1.4 to 1.5 ns from clock to output at ss and -40 C, and with the clock
   buffer, done's own flop and a mux the path needs about 4.3 ns against
   one 3.125 ns period. A late done would have let sample reopen for one
   clock after the last decision, and run changed near a clk edge at the
   counter's clock gate. done and measure are now taken over into the clk
   domain at count 9, one whole period after the step edge, and only these
   two flops see the step clock's outputs (a two-period path in the
   constraints). sample stays low through count 10, the prescaler stops at
   10, and run comes from a clk flop three clocks after done, in the high
   phase that the drive's clock gate expects.

Model
-----

A model of static currents reads 9 dB high
   With only the block benches' DC values (tap currents against ix and the
   output voltage, steering, trim currents, loads and the output node) and
   equal edges on every tap, the model's 20 MHz tone at tt read 79.6 dBc
   of SFDR, against 70.2 dBc from the transistors at the same code. The
   feedthrough charge of the switch gates is what the transistors add:
   0.46 to 2.37 fC per edge at tt from the charge bench, which, placed on
   the drive's own edge times, brings H5 from -98 to -71 dBc and H7 from
   -98 to -78 dBc. The model carries both, and reads 70.9 dBc (H5 at
   -70.9 dBc against -71.4 dBc in the transistors, H3 at -74.7 against
   -70.2 dBc). Each tap's own edge times move the SFDR by 1.2 dB (72.1 dBc
   with every tap on the mean delay of its edge). Figures from the model
   bench at tt (signoff sim model, commit 10ebf0a) and from its model run
   again on the same block values with the charges set to zero or the
   edges made equal by hand.

DC sweep one point short
   In 7 of the first 20 mismatch runs of the model's block benches, the
   array bench's sweep of ix over five points gave four, and the bench
   stopped, as it must on a short table. The stop value was the last point
   itself, and rounding of the step put that point past it. Both sweeps of
   the bench now stop a tenth of a step beyond their last point.

Mismatch draws too pessimistic with every tap drawn alone
   The first run of make model-mc drew each tap's gain and each gate
   edge's delay on its own, with the spread of that value over 20 kit
   mismatch runs of the block benches (1.4 to 2.0 % a tap, 5.5 to 6.6 ps an
   edge). Its 20 MHz SFDR at tt had a median of 53.4 dBc over 1000 draws
   (43.5 dBc at worst), against 61.7 to 68.2 dBc in the 8 transistor
   mismatch samples of sine20. Most of each sample's deviation is shared by
   all its taps (the input line's mirror, 1.64 %) or all its edges (the
   drive's clock path, 5.8 ps), and a shared part only scales the tone or
   shifts it in time. Each sample's deviations are now split into their
   mean over the taps or edges and what is left of each (0.42 to 1.15 % a
   tap, 0.7 to 1.6 ps an edge), and the two parts are drawn apart
   (model/mc.tcl, commit af7a540).

Model H3 and H2 apart from the transistors
   With the SFDRs 0.67 dB apart, the model's spurs were not the
   transistors': H2 -92.8 against -75.1 dBc, H3 -74.7 against -70.2 dBc,
   H5 -70.9 against -71.4 dBc (model bench at tt, commit f621a8a). With
   both outputs held at the table's level the model's and the transistors'
   tap currents agreed (H3 apart at -91 dBc), so the missing terms act
   only when the outputs move. Removing the comparator or driving the
   gates from ideal ramps copying the edges bench moved nothing, while
   removing the extracted capacitors between the outputs and the tail
   nodes took the transistors' H2 from -74.6 to -104.7 dBc. Three
   attempts are recorded. The charge that a rising gate edge moves into
   its output depends on that output's level once the tail current flows,
   -0.68 fC/V at tap 0 to -2.87 fC/V at tap 3 (under 0.3 fC/V for falling
   edges), where the charge bench had measured one level with ix off; the
   charge bench now runs twice more with the tail current on and the
   outputs held 0.1 V apart either way, and the model applies the slope at
   each edge. That closed H3 (-70.80 against -70.30 dBc) and left H2.
   Wider windows around each edge did nothing for H2 (not kept). Each
   output couples to the tail nodes in the layout, 0.28 to 1.38 fF to outp
   and 0.40 to 2.18 fF to outn at tt, and that charge leaves through the
   tap's on switch to the side it is steered to; outn's couplings are
   about 1.6 times outp's, so the transfer does not cancel. The array
   bench measures them by AC over nine Johnson states each way, and the
   model gives each side a capacitance and a returned charge that follow
   the steering. That closed H2 (-74.84 against -74.81 dBc). At tt the
   model now reads H2, H3 and H5 within 0.27, 0.60 and 0.51 dB of the
   transistors (model bench, commit e3c7a68). H7 is still 3.5 dB apart
   (-77.9 against -74.4 dBc), below the SFDR, and no row holds it.

Transistor tone of the model bench converged with gear
   The model bench's transistor tone runs at a held code with no
   calibration, so it can run at a tolerance shown to be converged. With
   trapezoidal integration H2 moved by 0.38 dB from reltol 1e-5 to 1e-6
   and scattered by about 0.4 dB over 1e-4 to 3e-6 with either step limit.
   With gear, H2, H3 and H5 moved by 0.07, 0.17 and 0.09 dB from reltol
   1e-4 to 1e-5, and by 0.07, 0.03 and 0.03 dB from 1e-5 to 1e-6 (tone
   alone at code 27, two runs at a time: 188, 427 and 818 s of CPU). The
   tone runs gear at 1e-4. It is still settling over its periods: five
   trapezoidal periods at 1e-5 read H3 at -70.70, -70.11, -69.90 and
   -69.71 dBc in periods 2 to 5, so a longer tone would read H3 up to
   about 0.5 dB higher; it is not lengthened, for its CPU. The edges bench
   keeps its 10 ps step limit, because the model's H3 and H5 hang on edge
   times below a picosecond (20 ps moved them by 2.2 and 5 dB). The whole
   model bench took 445 s of CPU at tt with the machine nearly idle.

Model stopped as the fifth mode started
   The model's load table was held flat above vdda, so its conductance
   there was zero. When the fifth mode starts, taps 3 and 4 move to outp
   at once and their gate feedthrough lifts outp more than 1 mV above
   vdda, and the step solution divided by zero. The load now continues
   along its end segments. The fundamental tone at tt was unchanged to the
   last digit.

Model harmonics followed the edges' place on the sample grid
   After the scrambler the model's H5 at 20 MHz read -76.38 dBc against
   -70.78 dBc from the transistors (model bench at tt, commit f45b41d),
   although the transistors' H5 had not moved. The model sampled each
   tap's steering and gate feedthrough five times in a 25 ps step, so an
   edge's charge was counted in whole samples of a 50 to 95 ps ramp and
   came out up to about 10 % wrong, by an amount set by where the edge
   fell on the 5 ps grid. That error does not follow the tap weights, so
   it does not cancel, and H5 is almost all feedthrough (-98.6 dBc with the
   charges set to zero). Shifting every edge alike, which must change
   nothing, swung the model's H5 from -70.97 to -77.88 dBc with a period
   of 5 ps. The model now integrates each tap's steering exactly between
   the ramp's corners and takes each ramp's charge by its overlap with the
   step. A common shift then moves nothing, and the model agrees with 250
   samples a step within 0.03 dB. The earlier agreement of H5 within
   1.70 dB owed something to the grid as well, and the 10 ps step limit of
   the edges bench, kept because 20 ps moved H3 and H5 by 2.2 and 5 dB,
   was most likely set by the same effect.

Charge bench step limit
   At a 20 ps step limit the charge bench read the fixed-level charges up
   to 3.7 % low (taps 3 and 4), which moved the model's H5 by 0.3 dB and
   its H3 by 0.4 dB. At 5 ps they lie within 0.6 % of a 2 ps run, and the
   bench takes about 30 s more. With both changes the model bench at tt
   read H2, H3 and H5 within 0.23, 0.27 and 2.28 dB of the transistors
   (signoff sim outside CI, commit 86d2447).

Base charge with the tail current on
   The 2.28 dB left in H5 needs only a 2 to 3 % error in the part of the
   charges that does not follow the tap weights. A charge run with ix at
   the array table's middle point (27.2 uA), less the tap currents steered
   into each 2 ns window by the model's own steering table, read 17 to
   28 % below the charges with ix off, and put the model's H5 within
   1.73 dB. It was not kept: on outn the result is the small difference of
   two charges near 0.28 pC, which needs the static currents to about
   0.1 %, it rests on the model's own steering, and its ix is not the held
   code's.

Simulation
----------

Start states of the recovery bench
   The recovery bench first ran each start state in its own transient
   with alterparam and reset. After a reset every let of the control
   script ran about 30 times slower with the kit's models loaded (about
   5 s a state), and .ic is ignored by the op command, so the three start
   states are three copies of the drive, each with its own clock resistor,
   run buffer and gate load, in one transient. The bench reads logic levels
   only and runs at a 500 ps step with reltol 1e-3 and bypass; a copy at
   20 ps with the project's settings gave the same counts.

Balance point of the comparator's latch
   The comparator's NOR latch holds its last decision while both inputs
   are low, and its balance point, both outputs near 1 V with crowbar
   current in both halves, is an operating point as well. A second
   transient in the standby deck, with iref altered from 0 to 10 uA,
   started there and drew 363 uA in place of 206 uA until the clock
   perturbed it. A .nodeset acts on the first operating point only, so the
   standby deck keeps one transient with the nodeset, and the idle
   current comes from the startup run before en.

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

Whole-circuit CPU
   A whole-circuit run cost 1070 to 1430 s of CPU on this machine (user
   plus system from /usr/bin/time -v around signoff sim), well above the
   3 minutes of one core budgeted for sine20. The clock gate, the KLU
   solver and the shorter windows together cut sine20 at tt to 544.5 s,
   2.28 times less than the circuit before the change (5961871) in the same
   group of three runs. The machine is shared, and CPU time grows with its
   load, so only runs started together compare. Each before-and-after pair
   below was started together, with at most three runs of this project at
   a time.

   .. list-table:: Whole-circuit runs before and after
      :header-rows: 1

      * - Bench, corner
        - Run
        - CPU
        - Held code
        - Fundamental
        - SFDR
        - cal_us
        - Supply
      * - sine20, tt
        - before
        - 1240.7 s
        - 26
        - 389.24 mV
        - 70.49 dB
        - 1.2057
        - 0.502 mA
      * - sine20, tt
        - clock gate
        - 836.9 s
        - 26
        - 389.24 mV
        - 70.12 dB
        - 1.2058
        - 0.507 mA
      * - sine20, tt
        - gate, KLU, window
        - 544.5 s
        - 26
        - 389.24 mV
        - 70.12 dB
        - 1.2058
        - 0.506 mA
      * - sine20, ff_hot
        - before
        - 1260.6 s
        - 35
        - 391.16 mV
        - 66.99 dB
        - 1.2056
        - 0.573 mA
      * - sine20, ff_hot
        - gate, KLU, window
        - 574.5 s
        - 35
        - 391.16 mV
        - 67.05 dB
        - 1.2056
        - 0.578 mA
      * - sine20, ss_cold
        - gate, KLU, window
        - 511.9 s
        - 24
        - 387.46 mV
        - 65.69 dB
        - 1.2060
        - 0.454 mA
      * - cal_iref_low, ff_hot
        - before
        - 1156.7 s
        - 43
        - 392.67 mV
        - 67.03 dB
        - 1.2056
        - 0.572 mA
      * - cal_iref_low, ff_hot
        - gate, KLU, window
        - 553.4 s
        - 43
        - 392.67 mV
        - 67.09 dB
        - 1.2056
        - 0.577 mA
      * - cal_iref_high, ss_cold
        - before
        - 1071.8 s
        - 18
        - 388.01 mV
        - 65.56 dB
        - 1.2060
        - 0.451 mA
      * - cal_iref_high, ss_cold
        - gate, KLU, window
        - 482.2 s
        - 18
        - 388.03 mV
        - 65.43 dB
        - 1.2060
        - 0.456 mA
      * - sine5, tt
        - before
        - 1228.4 s
        - 26
        - 398.04 mV
        - 79.00 dB
        - 4.8182
        - 0.356 mA
      * - sine5, tt
        - gate, KLU, window
        - 691.5 s
        - 26
        - 398.04 mV
        - 78.64 dB
        - 4.8183
        - 0.357 mA

   .. list-table:: Flatness runs before and after
      :header-rows: 1

      * - Corner
        - Run
        - CPU
        - 20 MHz
        - 5 MHz
        - 1 MHz
        - Flatness
      * - tt
        - before
        - 1340.7 s
        - 389.24 mV
        - 398.04 mV
        - 398.65 mV
        - 0.2075 dB
      * - tt
        - gate, KLU, window
        - 624.8 s
        - 389.24 mV
        - 398.04 mV
        - 398.65 mV
        - 0.2076 dB
      * - ss_cold
        - before
        - 1363.7 s
        - 387.47 mV
        - 398.12 mV
        - 398.86 mV
        - 0.2516 dB
      * - ss_cold
        - gate, KLU, window
        - 614.4 s
        - 387.46 mV
        - 398.12 mV
        - 398.86 mV
        - 0.2518 dB

   The two flatness runs after the change and the one at ss_cold before it
   ran together. The one at tt before it ran in another group.

   sine20 at ss_cold before the change gave code 24, 387.47 mV and
   65.56 dB (1253.0 s, in another group). Across the five calibrations
   of sine20 and the iref benches the held codes are the same, the
   fundamental moved by 0.02 mV at most and the SFDR by 0.37 dB at most.
   An earlier group with the first version of the gated drive gave
   1260.6 s before, 722.5 s with the gate and KLU and 667.9 s with the
   window as well.

   The finished circuit of commit 9f30631 (cascodes, the extracted array,
   the gated drive, KLU and the shorter windows) and the first circuit of
   commit 5961871 were run side by side, two runs on one machine: sine20
   at tt took 431 s of CPU against 902 s, 2.09 times less, with code 26 in
   both, 391.24 mV against 389.24 mV and 70.33 dBc against 70.49 dBc (the
   fundamental moved with the circuit, not with the settings). Run alone
   on an otherwise idle machine, sine20 at tt of commit c44e543 took 440 s.

   The CI run of commit c44e543 still took 426 core-minutes for make test
   (60 minutes of wall time on 8 cores), against 200: sine5 166, sine20 96,
   flatness 40, the comparator 46, the drive 30, the trim 20 and the iref
   benches 17. The CI run of commit 836c1d6, the same circuit, took 390. sine5 alone is 11 runs of 5.45 us at a 200 ps step limit,
   and its calibration takes 4.8 us of the 80 MHz clock. Each whole-circuit
   time point evaluates every transistor of the IP, most of them static
   during calibration, and the settings that would take
   fewer points moved a held code (reltol 1e-3 at sine20 tt, maxstep 1 ns
   at sine5 tt). The limit is not met.

   Where the time goes, from ``rusage all`` appended to copies of the CI
   run's sine20 deck at tt (commit 836c1d6, run alone): the whole run took
   18 675 time points, 79 495 Newton iterations and 450 s of analysis, of
   which 350 s loaded the matrix (device evaluation), 43 s factored it and
   13 s solved it. Up to 1.2 us, the calibration alone, it took 14 612
   points and 361 s (280 s of loading). The deck has 801 MOSFETs, 769 of
   them in the IP: the drive 432, the array 154, the logic's kit buffers
   90, the bias 60 and the comparator 33. So the drive's cells, static while its clock is
   gated, are over half of the device evaluations during calibration.

   Device bypass, tried again on copies of the CI run's sine20 decks at the
   three corners (not committed), cut the analysis at tt from 450 s to
   248 s with the same held codes (26, 14, 42), but moved the SFDR by
   +0.97 dB at tt, -1.82 dB at ss_cold and -1.12 dB at ff_hot, and the
   fundamental by up to 0.18 %; it also gave false operating points in the
   trim bench (False operating points with device bypass). It is not kept.
   A third try, sine20 at tt and ss_cold on the circuit of commit 9133b3f
   (outside CI), took 24 % less CPU and moved H2 at tt from -74.3 to
   -70.9 dBc and the 5 MHz SFDR at ss_cold from 77.5 to 71.6 dBc.

Time points set by the clock edges
   Each clock edge of a whole-circuit bench is a pair of source
   breakpoints. After each breakpoint ngspice cuts the step to a tenth of
   the last one and drops to first order, and the step then grows only as
   the truncation error allows. Over 300 ns of calibration (sine20 at tt,
   KLU) the circuit took 5330 time points and 26220 Newton iterations with
   the drive's clock running and 3587 and 14752 with it gated. The 37
   points a clock that remain are set by the clock edges at the gate and
   at the logic's input. Looser time-step settings bought little on the
   same 300 ns (first version of the gated drive, 18633 iterations and
   3972 points as set):

   .. list-table:: Settings tried on 300 ns of calibration
      :header-rows: 1

      * - Change
        - Newton iterations
        - Time points
      * - reltol 3e-4
        - 18464 (-0.9 %)
        - 3764
      * - xtrtol 14
        - 19457 (+4.4 %)
        - 3872
      * - maxstep 1 ns
        - 18409 (-1.2 %)
        - 3846
      * - vntol 1e-5
        - 18325 (-1.7 %)
        - 3972
      * - abstol 1e-10
        - 18632 (none)
        - 3972

   None of them was kept, because the held code at tt already moved by one
   at reltol 1e-3.

Sparse 1.3 slower than KLU
   ngspice 45 solved the whole circuit (4311 equations) with Sparse 1.3.
   With the option klu it takes the same time points and Newton iterations
   (3972 and 18633 in 300 ns of calibration), and the factor and solve
   time fell from 38 s to 12 s (132 s of CPU against 93 s, three runs at
   once). sine20 at tt (first version of the gated drive) printed the same
   figures to the last digit with either solver, and so did the trim,
   cg_step and comparator benches at tt. KLU is set for every bench in the [spice] options.

Tone window longer than needed
   sine20 ran 224 ns past done and measured the tone over the last 50 ns,
   where three periods after done are enough. done rises 1.226 us after the
   start at every corner (cal_us 1.2056 to 1.2061), so sine20 and both iref
   benches now end at 1.38125 us, three periods and 5 ns after done, on a
   whole number of clocks. sine5 ends at 5.45 us in place of 5.5 us, three
   periods and 12 ns after done. The half-LSB leg turns on with done, and
   the fundamental of sine20 at tt was 389.24 mV over both windows.

   flatness gave each lower tone a whole period to settle after its clock
   changed, 200 ns at 5 MHz and 1 us at 1 MHz, although the output settles
   within a few time constants of the 82 MHz load pole. It now hands over
   to 80 MHz at 1.38125 us and to 16 MHz at 1.63125 us, measures each
   lower tone over the period that starts 50 ns or one clock after its
   handover, and ends at 2.69375 us in place of 3.8 us. The three
   fundamentals moved by 0.01 mV at most at tt and ss_cold.

Step limit at the slower clocks
   At 80 MHz a clock phase lasts 6 ns, and the 200 ps step limit set most
   of the time points of sine5: 1 ns in its place cut the iterations of
   600 ns of calibration by 35 %. With the circuit of that time (before the
   cascodes) the held code of sine5 at tt then moved from 26 to 27
   (398.04 mV to 400.85 mV), the two codes either side of the rounding
   point, so sine5 kept 200 ps.

   With the circuit of commit c44e543 the same change moved no figure at
   the three corners. The search's margins at tt, read from the
   comparator's two hold capacitors just before each strobe (sine20,
   200 ps), were -8.95, +15.96, +3.51, -2.72, +0.39 and -1.17 mV from the
   first bit to the last;
   a 1 ns limit moved each by 0.03 mV at most, so the closest decision
   keeps a margin ten times that. Copies of the decks of the CI run of
   commit f9bd389, run by hand at tt, and signoff sim at ss_cold and
   ff_hot (not committed; CPU from /usr/bin/time, five to ten runs in
   parallel):

   .. list-table:: sine5 with a 1 ns step limit, against the CI run of f9bd389 (200 ps)
      :header-rows: 1

      * - Corner
        - Time points
        - Held code
        - Fundamental
        - SFDR
      * - tt
        - 37 598 to 20 358
        - 26, 26
        - 399.97 to 399.98 mV
        - 75.39 to 75.32 dBc
      * - ss_cold
        - 38 921 to 20 014
        - 14, 14
        - 398.71 to 398.73 mV
        - 77.11 to 77.06 dBc
      * - ff_hot
        - 37 949 to 20 003
        - 42, 42
        - 399.26 to 399.28 mV
        - 73.91 to 73.91 dBc

   At tt the two runs took 868 s and 560 s of CPU, started together. A
   third run at tt with a 50 ps limit (2333 s) gave code 26, 399.96 mV and
   75.36 dBc, so both limits sit within 0.005 % and 0.07 dB of the finer
   run there.

   The CI run of commit 7dcfa6b, with 1 ns in sine5, then held one code
   lower in two of its eight mismatch samples: sample 4 held 25 against
   26 (395.50 mV against 398.56 mV) and sample 7 held 22 against 23
   (400.38 mV against 403.50 mV). Copies of those samples' decks (not
   committed) each have one decision within a few uV of the sample's
   comparator threshold, which the mismatch sets:

   .. list-table:: sine5 samples 4 and 7 against the step limit
      :header-rows: 1

      * - Step limit
        - Sample 4, fifth strobe
        - Sample 4 code
        - Sample 7, sixth strobe
        - Sample 7 code
      * - 50 ps
        - +1.177 mV, 1
        - 26
        - -1.053 mV, 1
        - 23
      * - 200 ps
        - +1.149 mV, 1
        - 26
        - -1.083 mV, 1
        - 23
      * - 500 ps
        - +1.156 mV, 0
        - 25
        - -1.064 mV, 0
        - 22
      * - 1 ns
        - +1.156 mV, 0
        - 25
        - -1.065 mV, 0
        - 22

   Each cell gives the difference of the comparator's two hold capacitors
   just before the strobe and the decision. The decision does not follow
   that difference alone, so the regeneration itself is as close as the
   sampled level. 200 ps agrees with the 50 ps run in both samples and
   500 ps and 1 ns do not, so sine5 keeps 200 ps. The 500 ps runs held
   the same codes as the CI run of f9bd389 at the three corners and in the
   six other samples.

   flatness with 1 ns in place of 200 ps took 27 361, 26 942 and 27 033
   time points at tt, ss_cold and ff_hot against 32 221, 31 181 and
   31 421, and gave flatness 0.2032, 0.2474 and 0.1586 dB against 0.2035,
   0.2474 and 0.1590 dB; the 20 MHz fundamental stayed within 0.02 mV of
   sine20's and the 5 MHz one within 0.01 mV of its own in that CI run (its
   1 MHz fundamental was not kept from that run, so it is not compared).
   Its calibration runs at 320 MHz, where the limit changes little. sine20 at
   tt with 1 ns took 476 s against 494 s started together (code 26,
   391.30 against 391.29 mV, 70.24 against 70.31 dBc): at 320 MHz the
   steps after each clock edge grow from a few ps and meet the next edge
   before they reach the limit, so sine20 and the iref benches keep
   200 ps.

Step limit in the comparator's offset search
   The comparator bench ran its fourteen offset decisions with a 10 ps
   step limit (tstep), 11 700 points for each 117 ns run. The search
   reads only the bit registered at the strobe's falling edge. With a
   50 ps limit in the search alone the offset without mismatch moved from
   0.034 to 0.015 mV at tt, from -0.034 to -0.073 mV at ss_cold and from
   0.122 to 0.132 mV at ff_hot, 39 uV at most, against a sigma of
   1.22 mV; the decision time, measured in a run that keeps 10 ps, moved
   by 6 ps at most (it starts from the level the search found). One run at
   tt took 35 s of CPU against 79 s before (signoff sim, at different
   times on the same machine). A 100 ps limit gave -0.034 mV at tt, and
   100 ps in the decision-time run as well moved the decision time by
   50 ps, so that run keeps 10 ps. The offset found by the search is
   within about 40 uV of zero at tt with any of these limits, which is the
   simulation's resolution for this figure. In the CI run of commit
   7dcfa6b the comparator's 33 runs took 1117 s against 3045 s in that of
   f9bd389, and the 30-sample sigma was 1.24 mV against 1.22 mV.

One calibration for the 20, 5 and 1 MHz rows
   sine20, sine5 and flatness each calibrated at their own clock, at three
   corners and, for sine20 and sine5, in eight mismatch samples: 25 of the
   27 whole-circuit runs and 292 core-minutes in the CI run of commit
   61ae038. sine20 now calibrates once at 320 MHz, the hardest case for the
   search, plays the 20 MHz tone three periods after done, and then hands
   the clock over to 80 MHz and to 16 MHz as flatness did, so one run
   gives the 20 MHz, 5 MHz and flatness figures. sine5 runs at tt alone,
   calibrating at 80 MHz. Each clock is its own pulse source with a count
   of pulses, so no breakpoint of a faster clock is left in a slower part:
   flatness gated its three clocks into one behavioural source, and the
   320 MHz source went on setting four breakpoints every 3.125 ns through
   the 80 and 16 MHz parts.

   The new deck (commit f1f77e6, 1 ns step limit) against the decks it
   replaces (commit f621a8a), both on the circuit of commit f621a8a, signoff
   sim outside CI; the old decks and the new one at ss_cold and ff_hot ran
   side by side, the new one at tt by hand with signoff's start-up file:

   .. list-table:: sine20 merged against sine20, sine5 and flatness
      :header-rows: 1

      * - Corner
        - Held code
        - 20 MHz, fundamental and SFDR
        - 5 MHz, fundamental and SFDR
        - 1 MHz fundamental, flatness
        - CPU
      * - tt, before
        - 26
        - 391.29 mV, 70.30 dBc
        - 399.97 mV, 75.39 dBc
        - 400.56 mV, 0.2031 dB
        - 479 + 799 + 648 s
      * - tt, merged
        - 26
        - 391.30 mV, 70.24 dBc
        - 399.98 mV, 75.44 dBc
        - 400.56 mV, 0.2032 dB
        - 438 s
      * - ss_cold, before
        - 14
        - 388.22 mV, 70.97 dBc
        - 398.71 mV, 77.11 dBc
        - 399.43 mV, 0.2474 dB
        - 485 + 844 + 667 s
      * - ss_cold, merged
        - 14
        - 388.22 mV, 70.89 dBc
        - 398.72 mV, 77.44 dBc
        - 399.43 mV, 0.2474 dB
        - 583 s
      * - ff_hot, before
        - 42
        - 392.48 mV, 69.58 dBc
        - 399.26 mV, 73.91 dBc
        - 399.73 mV, 0.1585 dB
        - 533 + 833 + 692 s
      * - ff_hot, merged
        - 42
        - 392.49 mV, 69.59 dBc
        - 399.27 mV, 73.81 dBc
        - 399.73 mV, 0.1586 dB
        - 597 s

   The 5 MHz figures before are sine5's, calibrated at 80 MHz, and the
   1 MHz ones flatness's. The held codes are equal, every fundamental
   within 0.003 % and every SFDR within 0.33 dB. CPU is user time from
   /usr/bin/time (sine20, sine5 and flatness before); eight to twelve runs
   shared the machine.

Step limit of sine20
   At 320 MHz the steps after each clock edge grow from a few ps and meet
   the next edge before they reach the step limit, while at 80 and 16 MHz
   the limit sets most of the time points. The merged deck at tt with
   200 ps gave code 26, 391.29 mV and 70.30 dBc at 20 MHz (H2
   -74.09 dBc), 399.96 mV and 75.38 dBc at 5 MHz and 400.56 mV at 1 MHz
   (651 s of CPU, seven runs on the machine); with 1 ns it gave code 26,
   391.30 mV and 70.24 dBc (H2 -74.34 dBc), 399.98 mV and 75.44 dBc, and
   400.56 mV (438 s, three runs on the machine). The difference, 0.06 dB
   in SFDR, is recorded beside the numerical error of the SFDR figures
   (Numerical error of the SFDR figures). sine20 keeps 1 ns, and so do
   sine5 and the two iref benches, which run alone at one corner each.

Mismatch samples stop early
   No mismatch row reads the 1 MHz tone, so a mismatch sample of sine20
   stops after the 5 MHz tone, and no mismatch row reads the comparator's
   decision time or supply current, so a comparator sample stops after
   its offset search; the decision-time run, at a 10 ps step limit, was
   40 % of a sample's CPU. Each deck reads the kit's mismatch switch,
   MC_MM_SWITCH, which sign-off sets in the header of every sample. The
   corners run both in full.

Trim bench without resets
   The trim bench set each code by alterparam and a reset, which
   re-expands the netlist, before each of its 65 operating points. Setting
   the six bit sources by alter gives the same figures to every printed
   digit, also in mismatch samples (2 samples at tt), in 30 s of CPU
   against 50 s by hand at tt. A DC sweep of one code level decoded into
   the bits was slower (255 s) and failed to converge at the major carries,
   where every bit flips at once.

Numerical error of the SFDR figures
   The merged sine20 deck was run at reltol 1e-4, as in CI, and at 1e-5
   at each corner on the circuit of commit 206c08c (signoff sim, and a
   copy of each run's deck with only reltol changed, started by hand with
   signoff's start-up file). Held codes and fundamentals agree within
   0.02 %:

   .. list-table:: sine20 at reltol 1e-4 and 1e-5
      :header-rows: 1

      * - Corner
        - SFDR at 20 MHz
        - H2 at 20 MHz
        - SFDR at 5 MHz
        - CPU
      * - tt
        - 70.24, 70.27 dBc
        - -74.34, -74.59 dBc
        - 75.43, 75.42 dBc
        - 628, 1086 s
      * - ss_cold
        - 70.89, 71.33 dBc
        - -74.03, -72.91 dBc
        - 77.45, 76.85 dBc
        - 627, 1220 s
      * - ff_hot
        - 69.57, 69.45 dBc
        - -75.06, -75.27 dBc
        - 73.78, 73.74 dBc
        - 656, 1218 s

   So CI's SFDR figures carry a numerical error of 0.03 to 0.43 dB at
   20 MHz and 0.02 to 0.61 dB at 5 MHz, largest at ss_cold, where the
   spurs near -71 to -77 dBc trade places between H2, H3 and H5. The
   1 ns step limit in place of 200 ps moved the 20 MHz SFDR at tt by
   0.06 dB (Step limit of sine20). Against limits of 40 and 48 dBc these
   errors do not matter; they bound how closely two runs, or the model and
   the transistors, can be compared.

Device bypass during calibration only
   A run cannot change its options part-way. A copy of the sine20 deck at
   tt turned bypass on, stopped when done rose, set bypass off and
   resumed: it gave 391.99 mV and 71.28 dBc, the same shift from 391.29 mV
   and 70.31 dBc as bypass for the whole run. In ngspice's source the
   option command writes the circuit's default options, while a tran
   runs on a copy made when it starts, and resume carries on with that
   copy (read in a public copy of ngspice's frontend/spiceif.c, not
   necessarily of version 45; the run behaved so). Not kept.

Whole-circuit CPU against the limit
   The limit of 200 core-minutes for make test could not be met while the
   locked rows needed sine20, sine5 and flatness each to calibrate at its
   own clock: 27 whole-circuit runs, about 198 core-minutes at the cost of
   sine20 at tt before any block bench. Three attempts were recorded here
   (the clock gate, KLU and shorter windows; the simulator settings; the
   step limits of sine5, flatness and the comparator's search), and the CI
   run of commit 61ae038 took 374 core-minutes. With the locked limits
   moved to one calibration in sine20 (One calibration for the 20, 5 and
   1 MHz rows, and the three notes after it) the CI run of commit e3c7a68
   took 199 core-minutes and 2050 s of wall time on 8 cores: the 14
   whole-circuit runs 7181 s, the block benches 4070 s of ngspice, and
   the flow, Verilator builds, extraction and faults the rest. The CI run
   of commit e09533a, the same decks, took 207 core-minutes (2104 s), with
   every bench but the trim 2 to 13 % slower (the trim 4 % faster) and
   every figure the same, so the limit is
   not met reliably and ci_cpu stays listed. Looked at and not taken, each
   because it moved a figure of its bench by more than that bench's own
   numerical error: a 50 ps step limit in the drive bench's 320 MHz run
   halves that run, but moved the duty error by 0.1 ps and the tap skew by
   0.4 ps at tt, against 0.03 and 0.2 ps between its 20 ps and 10 ps runs;
   a 5 ns limit in its 16 MHz run saved 14 s a run and moved the duty
   error from 0.47 to 1.05 ps and the lowest crossing by 0.7 %.

   The CI run of commit 740ade5, with the power states built, took 283
   core-minutes and 2811 s, and that of commit 740cac4, the same decks,
   256 core-minutes and 2543 s. Calibrations at tt stopped at 1.25 us (sine20
   deck, outside CI, one run each, all three at once on the same machine)
   took 396 s of analysis on the circuit of commit 9133b3f, 456 s with the
   drive's 0.18 um pfets, its correction gate and the comparator's longer
   pfets, and 567 s with the clock gate at the clk pin too. With that gate
   every clock edge reaches the drive's own gate and the logic's input
   buffer one cell later, and the gate's latch switches as well, so each
   edge costs more time points and iterations. The startup bench replaced
   cal_iref_low (465 s in the run of e3c7a68; 807 s for startup) and the
   recovery and standby benches take 88 and 40 s.

   The CI run of commit a7dda44, with the fifth-harmonic mode, took 361
   core-minutes and 3692 s, and that of commit 0982170, the same decks,
   341 core-minutes and 3482 s. The bandpass bench's three calibrations took
   2281 s, the drive bench 3795 s in 11 runs against 2258 s (its fifth-mode
   run at 320 MHz about 83 s a run, and the scrambler's devices and the
   dfrbp_2 flops about 20 s more in the fundamental run), and the model
   bench 1178 s against 832 s. Looked at and not taken: reading the drive
   bench's fifth-mode timing from the first output period, which saves
   about 33 s a run, moved its duty error at tt from 0.014 to 0.064 ps,
   against 0.03 ps between step limits; two periods of the model bench's
   fifth-mode transistor tone in place of three save 16 of its 58 clocks
   but read the in-band spur level at 50.85 against 50.70 dBc, while it
   moved by 0.01 dB from reltol 1e-4 to 1e-5; and leaving the fifth-mode
   run out of the drive bench's mismatch samples would leave
   drive_duty_mismatch without the fifth mode.

A comparison in control text redirected the output
   The bandpass bench first set its sat flag with `let sat_high = sat_level
   > 0.5`, which ngspice reads as a redirection to a file named 0.5, so
   the flag held the level itself. It uses the operator gt.

Margin crossing inside the last time step
   A tap input's 90 % crossing 3 ps before the latch opened fell inside
   the simulator's last step before the opening, so a measure that ended
   at the opening found no crossing. The margin search runs to the next
   launch edge and checks that a crossing exists before it measures, as a
   failed measure voids a sign-off run.
