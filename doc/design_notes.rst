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
