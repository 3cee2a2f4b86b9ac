Fumsine datasheet
=================

Fumsine gives a 400 mV peak-to-peak differential sine from 1 to 20 MHz on
a SKY130 microcontroller, from a clock at 16 times the output frequency. It
calibrates its own amplitude at enable against a supply-referred reference
and then holds the code. Eight taps of a sampled half-sine
harmonic-canceling filter cancel every odd harmonic below the 15th; the
images at the 15th and 17th harmonics are left to the output pole and are
reported apart from SFDR.

Every figure in this document was simulated in ngspice by the sign-off run
named in each table. The array (coefficient generator and tap switches) is
drawn, and every whole-circuit figure uses its extracted layout
(capacitance only); the other blocks are not drawn yet and are simulated
from their schematics, with junction areas and estimated wire loads. The
array's own figures are in the array layout notes (Array layout).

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
     - Clock at 16 times the output frequency, 16 to 320 MHz
   * - en
     - input
     - vccd
     - Enable, asynchronous; a rising edge starts calibration
   * - iref
     - input
     - vdda
     - Reference current, 10 uA +- 5 % into the pin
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
     - Held code at 0 or 63 with the last decision asking for more
   * - trim[5:0]
     - output
     - vccd
     - Held trim code, for test

Operation
---------

While en is low the logic is reset, the counter holds every tap on outn and
the trim legs are steered to a dump while the master bias stays on. A
rising en releases the logic through a two-flop synchroniser. The search
register steps once every 16 clocks. Six steps are left for the
coefficient generator to settle, and then each of the six bits takes three
steps, MSB first: the bit is set at the start of its first step, the
comparator's sampling switches open three clocks before the end of its
third step, and the decision is registered at the step edge. A comparator
output of 1 (outn above vref) keeps the bit. After the sixth decision the
code is held, the half-LSB leg turns on, done rises and the counter starts,
so the sine starts at a known phase. Calibration takes 1.2 us at the
20 MHz setting and 4.8 us at 5 MHz.

The full-scale drop across one load is R times the tap total, and the
differential fundamental is 0.99359 times twice that drop, so a drop of
201.3 mV gives 400 mV peak-to-peak.

A falling en resets the logic at once, with or without a clock, and the
next rising en calibrates again. sat rises with done when the held code is
at a rail and the search asked to go further, which means that iref or vref
is out of range.

Characteristics
---------------

All values are from the CI run of commit 98eee47 (``signoff run
signoff/fumsine.toml`` on a clean clone, 2026-12-20), schematic netlist
with the extracted array, with 1 pF a side, iref 10 uA through 10 Mohm,
and vref through 1 kohm.
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C),
ff_hot (ff, 1.98 V, 85 C, low R and C), vccd equal to vdda.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Mismatch, 8 samples at tt
     - Unit
   * - Fundamental, peak-to-peak differential
     - 20 MHz (clock 320 MHz)
     - 391.3
     - 388.2
     - 392.5
     - 386.3 to 394.8
     - mV
   * - Fundamental, peak-to-peak differential
     - 5 MHz (clock 80 MHz)
     - 400.0
     - 398.7
     - 399.3
     - 394.9 to 403.5
     - mV
   * - SFDR, H2 to H13
     - 20 MHz
     - 70.3
     - 71.0
     - 69.6
     - 61.7 to 68.2
     - dBc
   * - SFDR, H2 to H13
     - 5 MHz
     - 75.4
     - 77.1
     - 73.9
     - 58.9 to 68.4
     - dBc
   * - H15 / H17 images
     - 20 MHz
     - -33.7 / -35.9
     - -34.5 / -36.6
     - -32.8 / -34.9
     -
     - dBc
   * - H15 / H17 images
     - 5 MHz
     - -25.7 / -27.3
     - -26.1 / -27.7
     - -25.3 / -26.8
     -
     - dBc
   * - Flatness, 1 to 20 MHz (calibrated at 20 MHz)
     - fundamentals at 20, 5, 1 MHz
     - 0.20
     - 0.25
     - 0.16
     -
     - dB
   * - Enable to done
     - 20 MHz / 5 MHz setting
     - 1.206 / 4.818
     - 1.206 / 4.818
     - 1.206 / 4.818
     -
     - us
   * - Held trim code
     - iref 10 uA
     - 26
     - 14
     - 42
     - 23 to 32
     -
   * - Supply current, vdda and vccd
     - 20 MHz
     - 0.67
     - 0.61
     - 0.75
     -
     - mA

Amplitude before and after trim. Before trim, at mid-code and with nominal
iref, the full-scale drop across one load is 210.2 mV at tt, 230.8 mV at
ss_cold and 186.7 mV at ff_hot (trim bench), that is +4.4 %, +14.7 % and
-7.2 % against the 201.3 mV that gives 400 mV, before the iref tolerance of
+-5 % is added. After trim the 5 MHz fundamental is 398.7 to 400.0 mV at
the three corners (-0.3 % to 0.0 %) and 394.9 to 403.5 mV over the
mismatch run (-1.3 % to +0.9 %). The search holds codes 9 to 49 over the
corners with iref at 9.5 and 10.5 uA (cal_iref benches). Over 11 crossings
of process, supply, temperature and the res and cap corners the code that
meets the reference lies from 0.43 to 62.47 (need bench,
fumsine_crossings.toml, same run), against 1 to 62 that would keep the
held code off both end codes. At the low extreme (need 0.43) the held
code is 0 and sat rises; at the high extreme (need 62.47) the held code
may be 62 or 63. In both the search ends within half an LSB of the
reference.

The trim span is -23.6 % to +22.7 % of the mid-code drop at the worst
corner, in steps of at most 0.970 % (0.984 % over 8 mismatch samples), and
the half-LSB leg adds 0.36 %.

The supply current covers every transistor of the IP, but the calibration
logic is co-simulated from its RTL, so its own flops draw no current in the
run; its kit input and output buffers do. The logic has 28 flops.

The drawn array is 83.2 by 162.4 um (13 522 um², fumsine_array.toml in
the same CI run). The other blocks are not drawn yet, so the area of the IP
is not given.

.. image:: sine20_tt.png

The plot shows the last two periods of outp - outn and the harmonics of the
last period from the typical 20 MHz run of the CI run named in its title
(schematic with the extracted array, tt). ``make`` writes the same plot from its own run.
