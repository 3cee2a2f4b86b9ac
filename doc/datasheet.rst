Fumsine datasheet
=================

Fumsine gives a 400 mV peak-to-peak differential sine from 1 to 20 MHz on
a SKY130 microcontroller, from a clock at 16 times the output frequency. It
calibrates its own amplitude at enable against a supply-referred reference
and then holds the code. Eight taps of a sampled half-sine
harmonic-canceling filter cancel every odd harmonic below the 15th; the
images at the 15th and 17th harmonics are left to the output pole and are
reported apart from SFDR. The tap currents come from the integer
skew-circulant-matrix coefficient generator (H. M. A. M. Osman, "High
Linearity Techniques for Analog Filters, Built-in Testing and Impedance
Spectroscopy in Scaled CMOS Technologies", PhD dissertation, Texas A&M
University, 2020, Sections 3.3.3 and 3.4).

Every figure names its source: a transistor run in ngspice (the schematic
of each block, with the array from its extracted layout), the real-number
model (model/fumsine_model.sv), or the routed logic from the stock flow.
The array (coefficient generator and tap switches) is drawn. The drive,
bias, loads and comparator are simulated from their schematics with
junction areas and estimated wire loads, except the kit's standard cells
in them, which run from the kit's SPICE netlists with no junction areas
or wiring. The calibration logic is co-simulated from its RTL.

Block diagram
-------------

::

            iref             vref (vdda - 201.3 mV)
             |                 |
      +------v------+   +------v--------+      +--------------------------+
      | bias        |   | comp          |      | loads 2 x 1.5 kohm       |
      | master      |   | sample caps + |<-----| res_high_po to vdda      |
      | mirror +    |   | StrongARM +   | outn |   outp      outn --------+--> outp/outn
      | 6-bit trim  |   | SR latch      |      |     ^         ^          |   (1 pF each)
      | + half-LSB  |   +------+--------+      | 8 tap switch pairs       |
      +------+------+          | cmp           |     ^ tails              |
         ix  |  ^ trim[5:0]    v               | array: CG closed loop    |
             |  +--------+ cal SAR logic       | + open-loop stage whose  |
             +---------->| (clk/16)            | outputs are the tails    |
                         +--+---------------+  +--------------------------+
   mode ------------------->| run, fifth,   |         ^ gates p[7:0], n[7:0]
   (held from en)           | strobe,       |         |
                            | sample, done  |         |
   clk --> clock gate, enabled by en, to the logic and the drive
           drive: run gate, self-correcting 8 x dfrbp Johnson counter,
                  phase scrambler (pass gates, fifth routing), retimed gate drivers

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - vdda
     - supply
     - 1.62 to 1.98 V
     - Analog supply: loads, bias, array, comparator
   * - vccd
     - supply
     - equal to vdda within 50 mV
     - Digital supply: counter, gate drivers, calibration logic
   * - vss
     - ground
     -
     - Common ground
   * - clk
     - input
     - vccd
     - Clock at 16 times the output frequency, 16 to 320 MHz; gated off
       inside while en is low, so it may run or stop
   * - en
     - input
     - vccd
     - Enable, asynchronous; a rising edge starts calibration. Low while
       the supplies come up and before iref is removed
   * - mode
     - input
     - vccd
     - 0 for the fundamental (1 to 20 MHz), 1 for the fifth harmonic
       (5 to 100 MHz); taken at the first clock after en rises and held
       until en falls
   * - iref
     - input
     - vdda
     - Reference current, 10 uA +- 5 % into the pin; with it removed and
       en low the IP is off
   * - vref
     - input
     - vdda
     - Reference level, vdda - 201.3 mV for 400 mV peak-to-peak
   * - outp, outn
     - output
     - vdda
     - Differential output, common mode near vdda - 0.1 V, 1 pF load each
   * - done
     - output
     - vccd
     - Calibration done, code held
   * - sat
     - output
     - vccd
     - Held code at 63 with the last decision asking for more, or held
       code 0 (see Operation)
   * - trim[5:0]
     - output
     - vccd
     - Held trim code, for test

Operation
---------

While en is low a kit clock gate at the clk pin holds the IP's clock
low, the logic is reset, the counter holds every tap on outn and the trim
legs are steered to a dump while the master bias stays on. The gate opens
at the first low phase of clk after en rises, and the logic's reset is
released through a two-flop synchroniser. The search
register steps once every 16 clocks, on a clock divided from clk. Six steps
are left for the coefficient generator to settle, and then each of the six
bits takes three steps, MSB first. The bit is set at the start of its first
step, the comparator's sampling switches open three clocks before the end
of its third step, the strobe follows one clock later, and the decision is
registered at the step edge. A comparator output of 1 (outn above vref)
keeps the bit. After the sixth decision the code is held, the half-LSB leg
turns on and done rises. Three clocks later run releases the counter, so
the sine starts at a known phase. Calibration takes 1.2 us at the 20 MHz
setting and 4.8 us at 5 MHz.

The full-scale drop across one load is R times the tap total, and the
differential fundamental is 0.99359 times twice that drop, so a drop of
201.3 mV gives 400 mV peak-to-peak.

A falling en resets the logic at once, with or without a clock, and the
next rising en calibrates again. sat rises with done when the held code is
at a rail and the last decision asked to go further. At code 63, sat means
that iref or vref is out of range. The search never tests code 0, so sat
also rises when the need lies between codes 0 and 1, where code 0 with the
half-LSB leg is within half an LSB of vref.

The held code suits the temperature at which it was found, and the
amplitude drifts as the die temperature moves, so en is cycled low and
high to calibrate again after a change of temperature.

Timing
~~~~~~

.. list-table::
   :header-rows: 1

   * - Event
     - Clocks of clk
     - At 320 MHz
   * - en rising to mode taken (mode steady from before en)
     - 1
     - 3.1 ns
   * - en rising to the first step edge
     - 2 + 16
     - 56 ns
   * - en rising to done
     - 2 + 16 x 24 = 386
     - 1.206 us
   * - done to run
     - 3
     - 9.4 ns
   * - sampling switches open to strobe
     - 1
     - 3.1 ns
   * - strobe to the step edge that registers the decision
     - 2
     - 6.3 ns

The step clock leaves the divider late (up to 2 ns after its clk edge at
the slow corner), so done and the step's measuring state are taken over
into the clk domain at prescaler count 9, a whole clock after the step
edge, and only those two flops see the step clock's outputs.

Power states and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~

Every current of the IP is fed forward from iref, so with iref removed it
draws only leakage, and with en low nothing of it is clocked.

.. list-table::
   :header-rows: 1

   * - State
     - Condition
     - Supply current, vdda and vccd
     - Leaving it
   * - off
     - iref removed, en low
     - 0.15 uA at ff_hot with clk stopped, 3.11 uA with clk at
       320 MHz (standby bench) on the kit's SPICE cells, and the clock
       gate's extracted cell draws more; the logic's leakage adds an
       estimated 1.17 uA at ff and 100 C (0.0005 uA at tt)
     - iref applied; en may rise after the wake-up time
   * - idle
     - iref present, en low
     - 195 uA at ff_hot with iref 9.5 uA and clk stopped, 198 uA
       with clk at 320 MHz (startup bench, before en)
     - en rises; calibration starts at the first clock
   * - running
     - en high
     - 0.713 mA at tt with the 20 MHz tone (sine20), 0.713 mA with the
       100 MHz tone of the fifth mode (bandpass), plus the logic's
       estimated 0.29 mA
     - en falls; the logic resets at once

The off and idle figures come from the CI run of commit a7dda44 (schematic
with the extracted array). The logic's leakage is the routed logic's total
leakage in OpenSTA's power report with no activity, read from the kit's
tt_025C_1v80 and ff_100C_1v95 Liberty (flow bench, same run); that corner
is 15 C hotter and 30 mV lower than ff_hot, so the figure is an upper
estimate. With clk running while disabled, only the clock gate at the pin
switches, which accounts for the difference between the clocked and
stopped figures.

The IP has no power-on reset of its own, so the following conditions
apply:

- en must be low while vdda and vccd come up. With en high from
  power-up the logic's registers come up unknown and stay so; a falling en
  clears them (the logic bench's reset test starts with en high and 13 of
  the 14 outputs unknown, and none is unknown after the first falling en).
- en may rise no sooner than the wake-up time, 5 us, after vdda, vccd and
  iref are valid.
- en must be low before iref is removed. iref removed while en is high
  leaves done high as ix decays, and iref returning during a search holds
  a wrong code without sat.

The master gate line carries the gates of 220 long fingers and settles
with a time constant near 0.5 us. The startup bench ramps vdda, vccd and
iref from zero over 1 us with the clock stopped at ff_hot and iref 9.5 uA,
where the line settles slowest; the full-scale current came within 0.1 LSB
of its settled value 4.21 us after the supplies and iref were valid.
With en at the stated 5 us it held code 50, the code of a calibration
from a settled bias, and a 392.1 mV tone. Runs outside CI with the clock
stopped and iref 9.5 uA (circuit of commit 6f9ab7a) put the same settling
at 3.40 us (ss_cold) and 3.83 us (tt). With
en at half the stated delay (2.5 us) the code was still 50 and the tone
391.58 mV, 0.13 % low, because the current went on rising after the
search; with en at 0.5 us every bit was kept and the search held code 63
with sat (runs outside CI, circuit of commit 1f872b2, before the
drive's longer pfets and its sequence correction).

The counter corrects its own sequence: D0 is the majority of Q_N7, Q0 and
Q_N3, which equals Q_N7 in every Johnson state and brings every other
state into the sequence within 13 clocks. A counter that powers up with
run high therefore settles within one output cycle (drive_recovery bench,
three start states at ss_cold, 13 clocks).

Fifth-harmonic mode
~~~~~~~~~~~~~~~~~~~

With mode high at enable, the tone is the staircase's fifth harmonic at
5 fclk/16, so one clock range gives 5 to 100 MHz as well as 1 to 20 MHz
(dissertation, Section 3.3.5 and Table 3.2). The taps keep their
currents. A phase scrambler of pass gates in the drive gives each tap
driver the Q and Q_N of another counter flop, so that phase k carries the
weight sin(5 (k + 1/2) pi/8), and taps 3 and 4 take Q_N for the two
negative weights.

.. list-table::
   :header-rows: 1

   * - Tap
     - Weight
     - Phase, fundamental
     - Phase, fifth harmonic
   * - 0, 7
     - 0.1951
     - 0, 7
     - 1, 6
   * - 1, 6
     - 0.5556
     - 1, 6
     - 3, 4
   * - 2, 5
     - 0.8315
     - 2, 5
     - 0, 7
   * - 3, 4
     - 0.9808
     - 3, 4
     - 2, 5 inverted

mode is taken at the first clock after en rises, and must be steady from
before en rises until that clock. It is held until en falls, so a change
of mode while en is high takes effect only at the next enable. The
calibration is the same DC search in both modes. The logic's fifth
output, which switches the scrambler, rises with run and only when the
held mode is 1, so the search sees the fundamental routing and holds the
fundamental mode's code. In the fifth routing the counter's reset state
would put taps 3 and 4 on outp during the search, and the search would
saturate. The pass gates are static while run is high and add about
20 ps between the flops and the tap latches, which open half a clock
after the counter launches. The counter uses dfrbp_2, because a dfrbp_1
behind the pass gates left the last tap input settling only 0.004 ns
before the latch opened at ss_cold and 320 MHz. With dfrbp_2 it settles
0.234 ns before (drive bench, drive_latch_margin, at least 0.2 ns) on the
kit's SPICE cells. With the kit's extracted cells the last tap input
settles after the latch opens at ss_cold and 320 MHz, so one edge of each
tap is timed by the data there.

The tone has one fifth of the fundamental mode's amplitude before the
output pole, which then takes it down by a factor that follows the pole
over corners, and the search, a DC measurement, cannot correct that.
The images at the 11th and 21st multiples of fclk/16 are not cancelled.
The in-band spur level counts every multiple of fclk/16 from the 1st to
the 13th except the 5th (the tone) and the 11th (the image), as the
dissertation's Table 3.2 leaves out the harmonics that a mode cannot
cancel; the full SFDR, with the images, is given beside it.

.. list-table::
   :header-rows: 1

   * - Figure at 320 MHz (100 MHz tone)
     - tt
     - ss_cold
     - ff_hot
   * - Held code (sine20's code)
     - 26 (26)
     - 14 (14)
     - 42 (42)
   * - sat
     - low
     - low
     - low
   * - Tone at 100 MHz
     - 54.2 mVpp
     - 51.2 mVpp
     - 57.6 mVpp
   * - In-band spur level (multiple)
     - 51.0 dBc (1st)
     - 49.8 dBc (1st)
     - 49.3 dBc (1st)
   * - Full SFDR, set by the 11th multiple
     - 11.6 dB
     - 11.9 dB
     - 11.3 dB
   * - Image at the 11th multiple (220 MHz)
     - -11.6 dBc
     - -11.9 dBc
     - -11.3 dBc
   * - Image at the 21st multiple (420 MHz)
     - -22.1 dBc
     - -22.3 dBc
     - -21.7 dBc
   * - Supply current, both supplies
     - 0.713 mA
     - 0.649 mA
     - 0.795 mA

The figures come from the bandpass bench in the CI run of commit a7dda44 (schematic with
the extracted array): calibration from en at 320 MHz, then the tone over
the staircase period that ends three periods after done. Rows hold the
held code within one of sine20's at the same corner, sat low, and the
in-band spur level at 35 dBc or more at every corner on the kit's SPICE
cells. With the kit's extracted cells the in-band spur level at ss_cold
falls below 35 dBc, from the same tap latch timing. The model carries
the phase routing, and in the same run its in-band spur level at tt was
50.41 dBc against 50.39 dBc from a transistor tone of the same blocks at
the same code (model bench, model_bandpass_spur, at most 3 dB).

Two runs outside CI, on the circuit of commit f45b41d at tt (schematic
with the extracted array), cover the rest. With a 64 MHz clock, a 20 MHz
tone, the search held code 26 and the tone was 78.3 mVpp, with an
in-band spur level of 54.7 dBc (the 1st multiple), the image at the 11th
multiple at -7.5 dBc and at the 21st at -15.0 dBc, and 0.516 mA of supply
current (``signoff sim signoff/fumsine.toml bandpass --corner tt --samples
0 --at fclk=64e6``). Over the 8 fixed-seed mismatch samples at tt and
320 MHz (``--samples 8``) no sample raised sat, the held codes lay from 25
to 31, the tone from 53.8 to 54.4 mVpp, and the in-band spur level from
29.4 to 36.6 dBc, always at the 1st multiple. Three samples fell below
35 dBc (31.9, 29.4 and 32.2 dBc in samples 2, 4 and 6). Tap mismatch and
timing spurs do not shrink with the tone, so against it they stand about
14 dB higher than in the fundamental mode, and no row holds the fifth
mode over mismatch.

.. image:: bandpass_tt.png

The plot shows two staircase periods of outp - outn and the levels of
the multiples of fclk/16 against the tone, from the transistor run named
in its title.

Devices
~~~~~~~

The specification names a cascoded nfet_01v8 and pfet_01v8 master bias
mirror. Every pfet of the bias (the master diode, the fixed and trim legs,
their cascodes, the drain and output switches and the cascode line
generators) and the array's PMOS return mirrors are pfet_01v8_lvt, and
the nfets are nfet_01v8 as named. The reason is headroom at ss_cold and
1.62 V. A standard pfet leg needs so much gate drive there that the
master gate line falls below the room the master sink's cascode needs,
and standard drain switches passing into the ix line held the legs'
common drain near 1.18 V, 0.44 V below vdda, which left the cascoded legs
in triode. A standard pfet_01v8 diode of the return mirrors needs 1.34 V
of gate drive at ss_cold and leaves the closed-loop stage's row nodes at
0.28 V, with its row units in triode. With lvt the master gate line stays
above 0.6 V, the legs' drain near 0.9 V and the row nodes at 0.64 V at
ss_cold. lvt has nearly twice the threshold mismatch of the standard
pfet, so the legs are long 1/20 fingers in strong inversion, whose trim
steps stay under 1 % over the mismatch run (trim_step_mismatch).

Characteristics
---------------

Every row below comes from the CI run of commit a7dda44 on a clean clone
(doc/plots/rows.tcl made the table from its sign-off tables). Corners: tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff,
1.98 V, 85 C, low R and C), vccd equal to vdda, 1 pF a side, iref from
100 Mohm returned near the pin's level (9.9999 to 10.0004 uA into the
pin) and vref through 1 kohm. Mismatch runs use fixed seeds at tt. The
20 MHz, 5 MHz and flatness rows come from one calibration at 320 MHz at
each corner and sample (sine20), which then changes its clock to 80 MHz
and to 16 MHz; sfdr_5mhz comes from sine5, calibrated at 80 MHz at tt.
Minimum and maximum run over the corners and the mismatch samples of each
row. In the last column, "schematic" is the sign-off's word for a run in
which not every cell is extracted: the array is extracted in every
whole-circuit and model row, and the other blocks run from their
schematics. The
logic and flow rows simulate no corner and are filed under tt. The need
rows of the crossed corners stay unmet after three recorded attempts
(doc/design_notes.rst, Trim span against the need).

.. include:: datasheet_rows.rst

The ss_cold figure of sfdr_20mhz holds on the kit's SPICE cells. With
their extracted cells H2 at ss_cold is larger, from the tap latch timing
(Fifth-harmonic mode).

The SFDR figures carry a numerical error, the difference between CI's
run at reltol 1e-4 and the same deck at 1e-5 (doc/design_notes.rst,
Numerical error of the SFDR figures):

.. list-table::
   :header-rows: 1

   * - Corner
     - SFDR at 20 MHz, reltol 1e-4 and 1e-5
     - SFDR at 5 MHz, reltol 1e-4 and 1e-5
   * - tt
     - 70.24, 70.27 dBc
     - 75.43, 75.42 dBc
   * - ss_cold
     - 70.89, 71.33 dBc
     - 77.45, 76.85 dBc
   * - ff_hot
     - 69.57, 69.45 dBc
     - 73.78, 73.74 dBc

The 1e-4 column equals the CI run of commit e3c7a68, on the circuit
before the drive's 0.18 um pfets, its sequence correction and the clock
gate at the clk pin, and the 1e-5 runs are copies of its decks run outside
CI. The error was not measured again on this circuit, whose 20 MHz SFDR is
69.80, 68.09 and 69.59 dBc at tt, ss_cold and ff_hot. A 1 ns step limit in place of 200 ps moved the 20 MHz
SFDR at tt by 0.06 dB. The mismatch samples were not run at 1e-5.

Spectra
~~~~~~~

.. image:: sine20_tt.png

.. image:: sine5_tt.png

Each plot shows two periods of outp - outn and the harmonics of the
measured period, from the transistor run named in its title (schematic
with the extracted array, tt): the 20 MHz tone of sine20, which ends at
the change of clock, and the tone of sine5. ``make`` writes the 20 MHz
plot again from its own run.

The images at the 15th and 17th harmonics are not cancelled by the taps.
At 20 MHz the output pole (1.5 kohm on 1.15 pF, 92 MHz) takes them to
-32.8 to -34.5 dBc (H15) and -34.9 to -36.6 dBc (H17) over the three
corners (sine20), and at 5 MHz, where the pole does little, they are
-25.7 dBc (H15) and -27.2 dBc (H17) at tt (sine5), in the same CI run.

Amplitude before and after trim
-------------------------------

The search trims the full-scale drop across outn's load to the reference,
so the amplitude before trim is set by the load's resistance and the
coefficient generator's gain at code 32. The trim bench puts the drop at
code 32 with 10 uA into the iref pin at 209.9 mV at tt, 231.0 mV at
ss_cold and 186.1 mV at ff_hot, that is +4.3 %, +14.8 % and -7.6 %
against the 201.3 mV that gives 400 mV (CI run of commit a7dda44), before
the tolerance of iref (+-5 %) is added. After trim the 5 MHz fundamental of
the transistor runs lies at 397.9 to 399.4 mV over the corners (-0.5 % to
-0.1 %) and at 395.6 to 400.7 mV over the mismatch run (-1.1 % to
+0.2 %). At 20 MHz the output pole (92 MHz) takes the fundamental 2.2 %
lower at every code (390.8 mV at tt). With 9.5 and 10.5 uA into the pin
at the corners where each asks most of the trim, the search held codes 50
(after power-up, startup bench) and 8 and 392.1 and 387.2 mV at 20 MHz; over the crossed corners the
held code's drop lies within -0.40 to +0.27 % of 201.3 mV
(doc/design_notes.rst, Trim span against the need).

The model gave these figures over many draws (make model-mc, commit
af7a540, seed 1, no failure; the model and bias have changed since and the
run has not been repeated). Each corner's block values were drawn 1000
times with the spreads of 20 kit mismatch runs of the block benches at tt
(build/model-mc/sigmas.txt): each tap's gain, split into a part shared by
all taps and one of its own, each gate edge's delay likewise, each load,
the comparator's offset, and each trim leg. Every draw calibrated and
played the 20 MHz tone at its held code and at code 32:

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at code 32, mean and sigma
     - Range at code 32
     - Error after trim, mean and sigma
     - Range after trim
     - SFDR at 20 MHz, median and worst
     - Within the function row and sfdr_20mhz
   * - tt
     - +2.41 %, 1.92 %
     - -3.33 to +8.24 %
     - -2.29 %, 0.63 %
     - -4.35 to -0.59 %
     - 62.3 dBc, 51.3 dBc
     - 1000 of 1000
   * - ss_cold
     - +11.89 %, 2.19 %
     - +4.43 to +18.59 %
     - -2.72 %, 0.63 %
     - -4.62 to -0.80 %
     - 62.3 dBc, 53.4 dBc
     - 1000 of 1000
   * - ff_hot
     - -8.63 %, 1.80 %
     - -14.53 to -3.15 %
     - -1.90 %, 0.63 %
     - -3.57 to +0.47 %
     - 62.0 dBc, 51.3 dBc
     - 1000 of 1000

Errors are against 400 mV peak-to-peak at 20 MHz, so the 2.2 % of the
output pole sits in every figure after trim. No draw ended with sat. The
model's SFDR over the draws (median 62.3 dBc at tt) reads lower than the 8
transistor mismatch samples of sine20 (61.7 to 68.2 dBc), because what the
taps and edges of one sample share beyond their mean is drawn as their
own.

.. image:: amplitude_draws.png

.. image:: trim_curve.png

Real-number model
-----------------

model/fumsine_model.sv has the ports of the top level and contains the
calibration logic (rtl/fumsine_cal.sv) itself. Each output side is one node,
C dv/dt = i_load(v) - sum of the tap currents steered to it + the
feedthrough current, solved on a 25 ps grid. Within each step the tap's
steering is integrated exactly between the corners of its gate ramps, and
each ramp's feedthrough charge is taken by its overlap with the step. The
mode input selects the drive's phase routing, as the scrambler does once
run rises. Its values come from block benches at the same corner
(benches/model), run by the model bench:

.. list-table::
   :header-rows: 1

   * - Quantity in the model
     - Block bench
   * - Each tap's gate edges: 50 % delay from the timing clock edge and 10 % to 90 % time, p and n, rising and falling
     - edges: the drive at 320 MHz with its switch-gate load
   * - ix for each trim code, with and without the half-LSB leg, scaled with iref
     - trim: the bias block into the array's input line
   * - Each tap's current against ix, its output-voltage coefficient, its steering against the gate difference, and each output's coupling to the tail nodes in every Johnson state
     - array: the extracted array, outputs held
   * - Gate-to-output charge of each switch edge, and its slope against the output's level with the tail current on
     - charge: the extracted array with the drive's edges, tail current off, then on with the outputs held 0.1 V apart
   * - Load current against the output voltage, and the node capacitance
     - output: the loads, the extracted array, the pins and the comparator input
   * - Comparator offset, applied to outn - vref held at the opening of the sampling switches
     - offset: the comparator through its real source impedances

At tt the model bench held code 26, as the transistors do in sine20, and
gave a 20 MHz fundamental of 390.80 mV against 390.77 mV from the
transistor tone at that code, with an SFDR of 70.11 dBc against
70.38 dBc (model_agreement, 0.27 dB; the CI run of commit a7dda44). Each
spur is held on its own:

.. list-table::
   :header-rows: 1

   * - Harmonic at 20 MHz
     - Model
     - Transistors
     - Difference (row, at most 3 dB)
   * - H2
     - -74.54 dBc
     - -74.77 dBc
     - 0.23 dB (model_h2)
   * - H3
     - -70.11 dBc
     - -70.38 dBc
     - 0.27 dB (model_h3)
   * - H5
     - -73.07 dBc
     - -70.78 dBc
     - 2.28 dB (model_h5)

The transistor tone runs gear at reltol 1e-4, within 0.07, 0.17 and
0.09 dB of 1e-5 at H2, H3 and H5 (measured on the circuit of commit
e3c7a68, before the drive's 0.18 um pfets, its sequence correction and
its scrambler). H7 was 3.5 dB apart (-77.9 against -74.4 dBc in a run
outside CI, before the model's exact integration within a step) and no
row holds it. In the fifth mode the model's 3rd, 7th and 9th multiples
read about -62 dBc against -53 to -57 dBc from the transistors (runs
outside CI, before that integration), and only the in-band spur level,
set by the 1st multiple in both, is held. A model of the static
currents alone read 9 dB high in SFDR; the switch gates' feedthrough
charge, its slope against the output's level once the tail current flows
(H3) and the outputs' coupling to the tail nodes, returned through the
on switches (H2), make up the difference (doc/design_notes.rst, Model).
One calibration and tone take about 0.3 s of CPU in the model against
about 600 s in the transistors.

With each corner's own block values, the model gave these tones
(make model-mc, commit af7a540, before the model took the charge slope
and the tail coupling, the true iref source and the re-centred bias; not
repeated since), to set beside the transistor figures above:

.. list-table::
   :header-rows: 1

   * - Corner
     - Held code
     - 20 MHz: fundamental, SFDR
     - 5 MHz: fundamental, SFDR
     - 1 MHz: fundamental, SFDR
   * - tt
     - 26
     - 391.5 mV, 70.9 dBc
     - 399.9 mV, 77.8 dBc
     - 400.5 mV, 78.2 dBc
   * - ss_cold
     - 14
     - 388.5 mV, 72.0 dBc
     - 398.7 mV, 78.7 dBc
     - 399.4 mV, 80.5 dBc
   * - ff_hot
     - 42
     - 392.4 mV, 71.5 dBc
     - 398.9 mV, 76.4 dBc
     - 399.4 mV, 76.3 dBc

The model leaves out the coefficient generator's settling after a trim
change (the logic samples about 140 ns after every change, and the
cg_step bench settles to 0.1 LSB within 100 ns), the comparator's
decision time (registered two clocks after the strobe, against 1.85 ns)
and all noise.

Area
----

The drawn array is 83.2 by 162.4 um (13 522 um², fumsine_array.toml).
The routed calibration logic is 1792 um² of cells in a 70.0 by 70.0 um
block (flow bench, the CI run of commit a7dda44). The drive, bias, loads
and comparator are not drawn. The sum of their device footprints,
(W + 1 um) by (L + 1 um) a device, and of their kit cells is 12 400 um²,
and scaled by the array's own ratio of drawn area to footprint (5.3) it
is 65 400 um², most of it the bias's long trim legs
(doc/plots/area_estimate.tcl). The IP is then estimated at 30 800 to
83 800 um².

.. image:: array_layout.png

.. image:: logic_layout.png

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Part
     - Source
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Every transistor of the IP but the logic's flops, 20 MHz tone, vdda and vccd
     - sine20, the CI run of commit a7dda44
     - 0.713
     - 0.649
     - 0.795
     - mA
   * - Routed calibration logic at 320 MHz, tt Liberty, activity of one calibration
     - flow bench, the CI run of commit a7dda44
     - 0.29
     -
     -
     - mA (estimate)

The transistor runs co-simulate the calibration logic from its RTL, so
its flops draw nothing there; its kit input and output buffers do. The
flow's power report for the routed logic gives 518 uW at 1.8 V, 47 % of
it in the clock tree, with the switching activity of one calibration from
a gate-level run of the routed netlist. After done the prescaler stops but
the clock still reaches every clk flop, so the logic's share during the
tone is at most that figure, and the IP draws at most about 1.0 mA at tt
at 20 MHz. The currents while disabled are in Power states and start-up.
