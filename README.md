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

RESULTS_TABLE

## Running

Two commands do all the set-up and checks on a machine with the tools
below:

| Command | Does |
|---|---|
| `make` | Builds the calibration logic for co-simulation, runs the typical 20 MHz bench (sine20 at tt), prints its figures and writes doc/sine20_tt.png |
| `make test` | Runs the measurement tests (tests/cases), the logic benches (tests/logic), and `signoff run` on every configuration in signoff/ |

CI runs .ci/run, which installs the distribution packages it uses, checks
for the rest, calls `make test` and prints signoff/pending.

`signoff` is the project's sign-off tool and must be installed. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which holds
every unmet row and every part of the specification not built yet, each
with its reason.

Other tools used: ngspice 45 with XSPICE and d_cosim, Verilator (through
ngspice's vlnggen script), Icarus Verilog, Yosys, Tcl, gnuplot, GNU make
and the sky130A PDK under $PDK_ROOT.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One subcircuit a block: drive, bias, array, loads, comp, cal (the co-simulation interface), and fumsine_top, which wires them |
| rtl/ | Calibration logic and its co-simulation wrapper |
| benches/ | ngspice decks named by the configuration, and the common whole-circuit bench |
| meas/ | ngspice control scripts that turn waveforms into figures |
| signoff/ | fumsine.toml, the copy of the locked limits it includes, and pending |
| tests/ | Known-answer cases for the measurements, logic benches, planted faults |
| doc/ | Datasheet, design review table, design notes, plots |
