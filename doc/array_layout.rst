Array layout
============

The coefficient generator and the tap switches (the fumsine_array cell) are
drawn by a Magic Tcl script, layout/fumsine_array.tcl, from the kit's
device generators. ``make layout`` writes build/layout/fumsine_array.gds.
Every device of the schematic is drawn as its own instance, and the device
sizes and finger counts sit in one table at the top of the script, so a
size change is one edit there and one in the schematic.

.. image:: array_layout.png

Floorplan
---------

The cell is 83.2 um wide and 162.4 um high (13 522 um², from LVS in the
CI run of commit c44e543). From the bottom:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Region
     - Content
   * - Tap switches
     - Eight tap columns. Each holds the dummy fingers of p_k, the active
       fingers of both switches on one diffusion around their shared tail,
       and the dummy fingers of n_k, five fingers on every gate. Gate
       contacts are below the diffusion and a gate's fingers are joined in
       poly.
   * - Switch channel
     - outp and outn tracks, and one local tail track for each tap.
   * - Tail cascodes
     - One nfet cascode on vcn over each tap column.
   * - nfet unit array
     - The 73 units and four spare dummies on a 7 by 11 grid, inside a ring
       of dummies. Every row has a tap rail below it and its own channel
       above it.
   * - Line and row cascodes
     - The cascodes of ix, g0 to g3 and r0 to r3, on vcn.
   * - Substrate ring
     - Around all of the above. It is the only substrate tap net (vss).
   * - Return cascodes
     - In the n-well, on vcp.
   * - pfet unit array
     - The 28 return-mirror units on a 4 by 7 grid, inside a ring of
       dummies, with an n-well tap rail below every row.

Every unit has its point mirror on the same gate line, so each gate line
(ix and g0 to g3, r0 to r3) has its centroid at the centre of its array.
g0 has 19 units, and its odd unit is the centre unit. Rows are grouped by
gate line (ix with g3, g0 with g2, g1, and g0 in the middle row), so the
diode and output units of a line sit in the same rows. Dummies have gate,
drain and source on their rail and are dropped by LVS.

Routing runs on fixed tracks with no router. A vertical m1 stub takes every
gate contact, unit drain and cascode stripe to its net's m2 track in the
channel beside its row, and unit sources run down to their rail. Vertical
m3 spines at the sides of the arrays join the tracks of one net in
different channels. Two stubs that land within 0.6 um of
each other on one track share a via.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Place
   * - vdda
     - m1
     - left side of the n-well tap ring
   * - vss
     - m1
     - left side of the substrate ring
   * - ix, vcn
     - m3
     - top of their spines, left side
   * - vcp
     - m2
     - left edge of the n-well, on the cascode gate track
   * - outp, outn
     - m2
     - right edge, on their tracks above the switches
   * - p0 to p7, n0 to n7
     - m1
     - bottom edge, one stub for each gate

Sign-off
--------

``signoff run signoff/fumsine_array.toml`` in the CI run of commit c44e543
ended SIGNOFF PASS: no violation in the kit's KLayout deck or in Magic's
full rules, LVS matched 154 devices and 23 ports, and the planted fault
was caught by LVS. The extracted netlist holds 1512 fF of wiring
capacitance. The array_tone bench drives the extracted array
alone: its 16 gates in the Johnson sequence at 320 MHz through kit
inverters, ix at 25.5 uA, vcn and vcp from copies of the bias's generators,
and its outputs into the two loads and 1 pF a side. The bench has no
calibration, so the fundamental follows the load resistance over corners.
SFDR counts H2 to H13 over the last of three periods.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - SFDR, H2 to H13 (at least 55)
     - 68.9
     - 68.2
     - 68.8
     - dBc
   * - Fundamental, peak-to-peak differential
     - 397.6
     - 435.8
     - 354.0
     - mV
   * - H2
     - -75.3
     - -77.4
     - -76.0
     - dBc
   * - H3
     - -68.9
     - -74.5
     - -68.8
     - dBc
   * - H15 / H17
     - -33.0 / -35.1
     - -33.7 / -35.8
     - -32.1 / -34.2
     - dBc

The spurs sit near -70 dBc, close to the simulator's own error, so the
configuration runs at reltol 1e-5 and the bench takes no step longer than
its output step. At reltol 1e-4 the SFDR at tt read 65.6 dBc, and with
steps up to 200 ps it moved by up to 6 dB from one period to the next.
The same bench on the schematic, which no longer carries wire-load
estimates, gave 69.5 dBc at tt with H2 below -120 dBc, so the layout adds
H2 near -74 dBc and leaves the odd harmonics where they were (that
comparison was made on the first drawn array, with 8/1 pfet cascodes).
The three array_tone runs of the CI run of commit c44e543 took 209 s of
CPU in all.

Parasitics
----------

The tables below sum the capacitors of build/extracted/fumsine_array.spice,
written by ``make extract`` from the layout of commit c44e543.

Gate-to-output coupling of each tap, from the extracted netlist (fF). The
budget is 0.3 fF for each gate. Much of it scales with the active fingers,
so it follows the tap weights. The last column is the coupling seen by
the differential output when the tap switches.

.. list-table::
   :header-rows: 1

   * - Tap
     - p to outp
     - n to outn
     - p to outn
     - n to outp
     - Differential
   * - 0
     - 0.026
     - 0.024
     - 0.000
     - 0.014
     - 0.036
   * - 1
     - 0.075
     - 0.063
     - 0.001
     - 0.014
     - 0.123
   * - 2
     - 0.090
     - 0.078
     - 0.001
     - 0.014
     - 0.153
   * - 3
     - 0.106
     - 0.095
     - 0.000
     - 0.013
     - 0.188
   * - 4
     - 0.106
     - 0.095
     - 0.000
     - 0.013
     - 0.188
   * - 5
     - 0.090
     - 0.078
     - 0.001
     - 0.013
     - 0.153
   * - 6
     - 0.075
     - 0.063
     - 0.001
     - 0.014
     - 0.123
   * - 7
     - 0.037
     - 0.024
     - 0.001
     - 0.014
     - 0.046

Wiring capacitance of the gate lines and tails (fF): all extracted
capacitors on the net, and the part of it to vss. Device capacitance is
not included. The schematic's estimates were 20 to 40 fF for the gate
lines and 10 fF for each tail.

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - To vss
   * - ix
     - 58.9
     - 15.8
   * - g0
     - 77.5
     - 27.5
   * - g1
     - 76.5
     - 24.9
   * - g2
     - 79.3
     - 17.4
   * - g3
     - 60.4
     - 14.8
   * - r0 / r1 / r2 / r3
     - 51.8 / 48.8 / 47.0 / 23.8
     - 1.9 / 0.8 / 0.7 / 1.4
   * - t0 / t1 / t2 / t3
     - 1.9 / 4.8 / 6.6 / 7.8
     - 0.6 / 0.8 / 1.3 / 1.1
   * - t4 / t5 / t6 / t7
     - 7.8 / 6.6 / 4.8 / 1.9
     - 1.1 / 1.3 / 0.9 / 0.6
   * - t0c / t1c / t2c / t3c
     - 29.6 / 48.3 / 59.2 / 77.5
     - 3.6 / 4.9 / 6.7 / 12.1
   * - t4c / t5c / t6c / t7c
     - 71.0 / 57.2 / 41.0 / 15.2
     - 9.9 / 8.5 / 10.4 / 5.4
   * - outp / outn
     - 21.5 / 24.3
     - 5.3 / 4.2

The tails that the switches toggle (t0 to t7) carry under 8 fF. The
cascode sources of the tails (t0c to t7c) collect the long tracks of the
unit array. The gate lines carry twice the old estimates, most of it to
the neighbouring lines in their channels. The whole-circuit configuration
simulates this extracted array in every bench; its cg_step figures are in
the README.

Planted fault
-------------

tests/faults/array_gate_line.patch moves one unit of the g2 row to the
neighbouring line g3 in the unit map. The sign-off's fault check builds it
with ``make layout`` and LVS fails on the unit counts of t3.

The picture
-----------

``make array-plot`` draws doc/array_layout.png from the built GDS with the
kit's layer colours, and its caption names the commit that it was made
from.
