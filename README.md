# Fumsine

Fumsine is a self-calibrating sine stimulus IP for SKY130 microcontrollers.
A clock at 16 times the output frequency gives a 1 to 20 MHz, 400 mV
peak-to-peak differential sine into 1 pF a side, so the chip's ADC and
comparators can be tested without an external source. It is an 8-tap
sampled half-sine harmonic-canceling synthesizer: eight phases of a Johnson
counter steer eight half-sine weighted tap currents into two poly loads,
and every odd harmonic below the 15th cancels. The tap currents come from
the integer skew-circulant-matrix coefficient generator (H. M. A. M. Osman,
"High Linearity Techniques for Analog Filters, Built-in Testing and
Impedance Spectroscopy in Scaled CMOS Technologies", PhD dissertation, Texas
A&M University, 2020, Sections 3.3.3 and 3.4): a closed-loop stage on the
reduced integer matrix and one open-loop stage whose unit outputs are the
tap tails. At enable a successive-approximation loop trims the master bias
until the full-scale drop across a load equals a supply-referred reference.

```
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
                            | run, strobe,  |         ^ gates p[7:0], n[7:0]
                            | sample, done  |         |
   clk --> drive: clock buffer, 8 x dfrbp Johnson counter, retimed gate drivers
```

## Results

All figures below come from the CI run of commit a82bcfc on a clean clone
(`.ci/run`, 2026-12-19), which ended SIGNOFF OPEN: every transistor row is
met, and the open items are the parts listed in signoff/pending. Every
figure is from the schematic netlist with junction areas and estimated wire
loads; no block is drawn yet. "Worst" is the worst value over the corners
tt, ss_cold and ff_hot, or over the 8 or 30 fixed-seed mismatch samples at
tt where the row has samples.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Calibrated 20 MHz tone, typical (function_typ) | 360 to 440 mV | 389.2 mV | tt | schematic |
| Calibrated 20 MHz tone, every corner (function) | 360 to 440 mV | 387.5 mV | ss_cold | schematic |
| SFDR through H13 at 20 MHz | at least 40 dBc | 65.6 dBc | ss_cold | schematic |
| SFDR through H13 at 20 MHz, mismatch | at least 40 dBc | 58.8 dBc | tt sample 7 | schematic |
| SFDR through H13 at 5 MHz, typical | at least 48 dBc | 79.0 dBc | tt | schematic |
| Fundamental at 5 MHz after calibration | 384 to 416 mV | 398.0 mV | tt | schematic |
| Fundamental at 5 MHz, mismatch | 384 to 416 mV | 395.4 mV | tt sample 8 | schematic |
| Enable to done at the 20 MHz setting | at most 2 us | 1.206 us | ss_cold | schematic |
| Flatness from 1 to 20 MHz | at most 1 dB | 0.25 dB | ss_cold | schematic |
| Supply current at 1.8 V, 20 MHz | at most 3 mA | 0.50 mA | tt | schematic |
| Model SFDR against the transistors | at most 3 dB | not measured | | model not built |
| Trim span each side of mid-code | at least 20 % | 20.57 % | ff_hot | schematic |
| Largest trim step | at most 1 % | 0.88 % | ss_cold | schematic |
| Comparator offset, sigma of 30 samples | at most 2 mV | 1.22 mV | tt | schematic |
| Coefficient generator overshoot | at most 5 % | 0.017 % | ff_hot | schematic |
| Logic bench, reset test, setup and hold slack, routing | | not measured | | not built |
| SFDR at 5 MHz, worst corner (stretch) | at least 50 dBc | 67.4 dBc | ss_cold | schematic |
| Calibrated amplitude within 1.5 % (stretch) | 394 to 406 mV | 398.0 mV | tt | schematic |
| Calibrated amplitude within 1.5 %, mismatch (stretch) | 394 to 406 mV | 395.4 mV | tt sample 8 | schematic |

The project's own rows in signoff/fumsine.toml hold the blocks to their
budgets, and all were met in the same run: calibration with iref 9.5 uA at
ff_hot held code 43 and 392.7 mV, and with 10.5 uA at ss_cold code 18 and
388.0 mV; the coefficient generator settled to 0.1 LSB within 126 ns of
enable and 104 ns of a 32 LSB trim step; the drive kept a duty error of
6.0 ps or less over mismatch and its tap edges within 2.2 ps of the grid;
the comparator's offset without mismatch stayed within 0.12 mV and it
decided within 1.84 ns.

One sine20 run at tt takes 15 min 15 s of one core (`signoff sim
signoff/fumsine.toml sine20 --corner tt`, on this machine), and 17.9
minutes in the CI run with eight runs in parallel. The CI run took 88 minutes of wall time on 8 cores
(`make test` 5310 s), against an aim of 30 minutes: the 27 whole-circuit
runs (sine20, sine5 and flatness at three corners, 16 mismatch samples, and
the two iref runs) take 15 to 30 minutes each, because the 320 MHz clock
edges set the time step through about 750 MOSFETs during the 1.2 us of
calibration.

## Running

Two commands do all the set-up and checks on a machine with the tools
below:

| Command | Does |
|---|---|
| `make` | Installs the distribution packages the plots need where they are missing (make setup), builds the calibration logic for co-simulation, draws and extracts the array, runs the typical 20 MHz bench (sine20 at tt), prints its figures and writes doc/sine20_tt.png |
| `make test` | The same set-up, then the measurement and extraction tests (tests/cases), the logic benches (tests/logic), and `signoff run` on every configuration in signoff/ |

CI runs .ci/run, which installs make where it is missing, calls make setup,
checks for the rest of the tools, calls `make test`, prints the CPU of
`make test` and of every bench's ngspice runs, and prints signoff/pending.

`signoff` is the project's sign-off tool and must be installed. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which holds
every unmet row and every part of the specification not built yet, each
with its reason.

Other tools used: ngspice 45 with XSPICE and d_cosim, Verilator (through
ngspice's vlnggen script), Icarus Verilog, Yosys, Magic, Netgen, KLayout,
Tcl, gnuplot, GNU make and the sky130A PDK under $PDK_ROOT.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One subcircuit a block: drive, bias, array, loads, comp, cal (the co-simulation interface), and fumsine_top, which wires them |
| layout/ | The Magic Tcl script that draws the array from the kit's device generators, and the script that merges its extracted fingers for the whole-circuit benches |
| rtl/ | Calibration logic and its co-simulation wrapper |
| benches/ | ngspice decks named by the configuration, and the common whole-circuit bench |
| meas/ | ngspice control scripts that turn waveforms into figures |
| signoff/ | fumsine.toml (the whole circuit, with the extracted array), fumsine_array.toml (the drawn array alone), fumsine_crossings.toml (the calibration's need at crossed corners), the copies of the locked limits, and pending |
| tests/ | Known-answer cases for the measurements and the extraction script, logic benches, planted faults |
| doc/ | Datasheet, array layout notes, design review table, design notes, plots |
