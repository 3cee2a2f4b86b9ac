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
With the mode pin high at enable, a phase scrambler in the drive routes
the same tap currents to other phases, two of them inverted, and the
output is the staircase's fifth harmonic at 5 fclk/16, 5 to 100 MHz, with
a fifth of the amplitude before the output pole (Section 3.3.5 of the
dissertation).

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
   mode ------------------->| run, fifth,   |         ^ gates p[7:0], n[7:0]
   (held from en)           | strobe,       |         |
                            | sample, done  |         |
   clk --> clock gate, enabled by en, to the logic and the drive
           drive: run gate, self-correcting 8 x dfrbp Johnson counter,
                  phase scrambler (pass gates, fifth routing), retimed gate drivers
```

## Results

All figures below come from the CI run of commit a7dda44 on a clean clone
(`.ci/run` with an empty HOME and shared/ beside it, 2026-12-21), which
exited 0; the commits after it change only documents, plots and
signoff/pending. The CI run of commit 0982170, one of those, exited 0
with the same verdicts and the same figures in every sign-off table. So
did those of commits 21d068c and 2da7795 (2026-12-22), whose sign-off
tables each gave the datasheet's rows table unchanged when
doc/plots/rows.tcl wrote it again.
fumsine.toml ended SIGNOFF PASS, with every row met and
its four planted faults caught. fumsine_array.toml ended SIGNOFF PASS.
fumsine_crossings.toml ended SIGNOFF OPEN on its two need rows, listed in
signoff/pending as out of reach with their best figures.

Netlist: every whole-circuit bench simulates the array (coefficient
generator and tap switches) from its drawn layout, extracted for
capacitance by `signoff extract` and with its fingers merged by
layout/reduce.tcl; the other blocks (drive, bias, loads, comparator,
calibration interface) are simulated from their schematics with junction
areas and estimated wire loads, except the kit's standard cells in them,
which run from the kit's SPICE netlists with no junction areas or wiring.
The signoff tool labels such rows "met on the schematic", because not
every cell is extracted. "Worst" is the worst
value over the corners tt, ss_cold and ff_hot, or over the 8 or 30
fixed-seed mismatch samples at tt where the row has samples. sine20
calibrates once at 320 MHz and then plays the 20 MHz tone, and after a
change of clock the 5 MHz and 1 MHz tones, so the 20 MHz, 5 MHz and
flatness rows come from one calibration at each corner and sample. The
model rows come from the model bench at tt: the model's values are taken
from block benches on the same netlists, and its figures are compared with
a transistor tone of the same blocks. The logic rows come from RTL
(Verilator and Icarus) and from the logic routed by the stock flow.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Calibrated 20 MHz tone, typical (function_typ) | 360 to 440 mV | 390.8 mV | tt | schematic, extracted array |
| Calibrated 20 MHz tone, every corner (function) | 360 to 440 mV | 388.6 mV | ss_cold | schematic, extracted array |
| SFDR through H13 at 20 MHz | at least 40 dBc | 68.09 dBc (H2) on the kit's SPICE cells; H2 is larger on their extracted cells (see below) | ss_cold | schematic, extracted array |
| SFDR through H13 at 20 MHz, mismatch | at least 40 dBc | 58.86 dBc (H3) | tt sample 7 | schematic, extracted array |
| SFDR through H13 at 5 MHz, typical (sine5, calibrated at 80 MHz) | at least 48 dBc | 75.39 dBc | tt | schematic, extracted array |
| Fundamental at 5 MHz after calibration | 384 to 416 mV | 397.9 mV | ff_hot | schematic, extracted array |
| Fundamental at 5 MHz, mismatch | 384 to 416 mV | 395.6 mV | tt sample 2 | schematic, extracted array |
| Enable to done at the 20 MHz setting | at most 2 us | 1.206 us | ss_cold | schematic, extracted array |
| Flatness from 1 to 20 MHz | at most 1 dB | 0.247 dB | ss_cold | schematic, extracted array |
| Supply current at 1.8 V, 20 MHz (without the logic's flops, see below) | at most 3 mA | 0.713 mA | tt | schematic, extracted array |
| Model SFDR against the transistors (model_agreement) | at most 3 dB | 0.27 dB (model 70.11 dBc, transistors 70.38 dBc, both at code 26) | tt | model from block benches on the schematic with the extracted array; transistor tone on the same |
| Trim span each side of mid-code | at least 20 % | 22.72 % | ss_cold | schematic, extracted array |
| Largest trim step | at most 1 % | 0.970 % | tt | schematic, extracted array |
| Comparator offset, sigma of 30 samples | at most 2 mV | 1.23 mV | tt | schematic |
| Coefficient generator overshoot | at most 5 % | 0.0066 % | ff_hot | schematic, extracted array |
| Logic bench around the model (logic_bench) | no failure | 0 failures | tt values | RTL in Verilator, model with model/params_tt.txt |
| Unknown outputs after reset (logic_reset) | none | 0 | | RTL in Icarus |
| Setup slack, slow and fast Liberty, 5 % derate (logic_setup_slack) | at least 0 ns | 0.123 ns | slow | routed logic, stock flow |
| Hold slack, slow and fast Liberty, 5 % derate (logic_hold_slack) | at least 0 ns | 0.126 ns | fast | routed logic, stock flow |
| Routing and DRC violations (logic_route) | none | 0 | | routed logic, stock flow |
| SFDR at 5 MHz, worst corner (stretch) | at least 50 dBc | 73.74 dBc | ff_hot | schematic, extracted array |
| Calibrated amplitude within 1.5 % (stretch) | 394 to 406 mV | 397.9 mV | ff_hot | schematic, extracted array |
| Calibrated amplitude within 1.5 %, mismatch (stretch) | 394 to 406 mV | 395.6 mV | tt sample 2 | schematic, extracted array |

The numerical error of the SFDR figures was measured on the circuit of
commit 206c08c, before the drive's longer pfets, its sequence correction
and the input clock gate, as the difference between CI's run at reltol
1e-4 and a copy of the same deck at 1e-5: at 20 MHz 0.03 dB at tt, 0.43 dB
at ss_cold and 0.12 dB at ff_hot, and at 5 MHz 0.02, 0.61 and 0.03 dB
(doc/design_notes.rst, Numerical error of the SFDR figures). It was not
measured again on this circuit. The 1 ns step limit of sine20 moved its
20 MHz SFDR at tt by 0.06 dB against 200 ps.

With the counter on dfrbp_2 flops behind the scrambler's pass gates, the
20 MHz SFDR rose from 63.34 to 68.09 dBc at ss_cold, where H2 now leads
at -69.8 dBc, and the mismatch worst from 54.81 to 58.86 dBc, against the
CI run of commit 740ade5; at tt it moved from 70.37 to 69.80 dBc. The
ss_cold figure holds on the kit's SPICE cells. With their extracted cells
H2 at ss_cold is larger, from the tap latch timing (below).

The supply current covers every transistor of the IP except the
calibration logic's flops: the logic is co-simulated from its RTL under
d_cosim and draws nothing in the run; its kit input and output buffers do.
The flow bench of the same CI run estimates the routed logic at 518 uW at
tt and 320 MHz (0.29 mA at 1.8 V, 47 % of it the clock tree), from the
switching activity of one calibration in a gate-level run of the routed
netlist, so the IP draws at most about 1.0 mA at tt at 20 MHz.

The project's own rows in signoff/fumsine.toml hold the blocks to their
budgets, and all were met in the same run. The model's H2, H3 and H5 at
20 MHz lay within 0.23, 0.27 and 2.28 dB of the transistor tone's (model_h2,
model_h3, model_h5, at most 3 dB; the transistor tone runs gear at reltol
1e-4), and its own SFDR was 70.11 dBc (model_sfdr, at least 60). sine5,
calibrating at its own 80 MHz clock, held code 26 and 399.4 mV
(sine5_amplitude). Calibration with 10.5 uA into the iref pin at ss_cold
held code 8 and 387.2 mV. The trim step stayed at or under 0.984 % over 8
mismatch samples. With outn loaded as in the whole circuit, the coefficient
generator settled to 0.1 LSB within 201 ns of enable (158 to 201 ns) and
105 ns of a 32 LSB trim step, and the drop at each opening of the sampling
switches during a search lay within 0.038 LSB of its code's settled drop
(cg_settle_strobe, at most 0.1 LSB). The drive kept a duty error of 4.57 ps
or less over mismatch and its tap edges within 1.73 ps of the grid in both
modes, and drew at most 252 uA from vccd; with the scrambler's pass gates
the last tap input settled 0.234 ns before the tap latch opened at ss_cold
and 320 MHz (drive_latch_margin, at least 0.2 ns) on the kit's SPICE cells.
With the kit's extracted cells the last tap input settles after the latch
opens at ss_cold and 320 MHz, so one edge of each tap is timed by the data
there. The scrambler bench found the fifth mode's routing of the sequence
with no error (scrambler_sequence). The comparator's offset without
mismatch stayed within 0.13 mV and it decided within 1.94 ns. Every bench
that takes iref prints the pin current: 9.9999 to 10.0004 uA, 9.5005 uA and
10.4998 uA.

Power states (doc/datasheet.rst, Power states and start-up), same run:
the startup bench ramps vdda, vccd and iref from zero over 1 us with the
clock stopped at ff_hot and 9.5 uA, where the master gate line settles
slowest, and its full-scale current came within 0.1 LSB of its settled
value 4.21 us after they were valid (wake_up, at most 10 us). With en at
the datasheet's wake-up time of 5 us the search held code 50, the code of
a calibration from a settled bias (startup_code, 49 to 51), and a
392.1 mV tone (iref_low_code and iref_low_function now read this run).
With iref removed, en low and the clock stopped the IP drew 0.148 uA at
ff_hot (standby_current, at most 1 uA), 3.11 uA with the clock running at
320 MHz, where only the clock gate at the pin switches, on the kit's SPICE
cells, and the clock gate's extracted cell draws more. The routed
logic's leakage adds an estimated 1.17 uA at ff_100C_1v95 (flow bench).
Idle, with iref and en low, it drew 194.8 uA, and 197.7 uA with the clock
running. A drive started outside the Johnson sequence with run high
returned to it within 13 clocks (drive_recovery at ss_cold, at most 16),
and the logic's reset test started with en high from power-up, 13 of 14
outputs unknown, and none unknown after the first falling en
(logic_reset).

Fifth-harmonic mode (doc/datasheet.rst, Fifth-harmonic mode), same run: the
bandpass bench calibrates the whole circuit with mode high from en at
320 MHz and reads the 100 MHz tone over one staircase period. The search held
codes 26, 14 and 42 at tt, ss_cold and ff_hot, the codes of sine20
(bandpass_code rows, within one), with sat low (bandpass_sat). The tone was
54.2, 51.2 and 57.6 mVpp, its in-band spur level (multiples 1 to 13 of
fclk/16 but the 5th and the 11th) 51.0, 49.8 and 49.3 dBc, set by the 1st
multiple at every corner (bandpass_spur, at least 35 dBc), and the full
SFDR 11.6, 11.9 and 11.3 dB, set by the uncancelled image at the 11th
multiple; the image at the 21st lay at -21.7 to -22.3 dBc. These figures
hold on the kit's SPICE cells. With the kit's extracted cells the in-band
spur level at ss_cold falls below 35 dBc, from the same tap latch timing as
the 20 MHz H2 above. The supply current was 0.713 mA at tt. The model's
in-band spur level was within 0.02 dB of a transistor tone's at tt (50.41
against 50.39 dBc, model_bandpass_spur, at most 3 dB). Outside CI (commit
f45b41d, tt), a 64 MHz clock gave a 20 MHz tone of 78.3 mVpp with an
in-band spur level of 54.7 dBc, and over 8 mismatch samples at 320 MHz the
in-band spur level lay from 29.4 to 36.6 dBc, below 35 dBc in 3 samples; no
row holds the mode over mismatch.

The drawn array (fumsine_array.toml, extracted layout, same CI run): DRC
clean in the kit's KLayout deck and in Magic, LVS matched, the planted
layout fault caught, and the array_tone row gave an SFDR of 68.2 to
68.9 dBc over the three corners (at least 55). The cell is 83.2 by
162.4 um, 13 522 um². LVS matched 154 devices and 23 ports, with 1512 fF
of wiring capacitance, in the CI run of commit c44e543
(doc/array_layout.rst).

The real-number model over mismatch draws (`make model-mc` at commit
af7a540, outside CI, seed 1, 1000 draws at each of tt, ss_cold and ff_hot
with the spreads of 20 kit mismatch runs of its block benches): every draw
calibrated without sat, the 20 MHz fundamental after trim lay 0.63 % sigma
about -2.3 % (the output pole's share) with the worst draw at -4.62 %, and
the SFDR had a median of 62.3 dBc and a worst of 51.3 dBc, so every draw
met the function row and sfdr_20mhz. Before trim, at code 32, the error was
+2.4 %, +11.9 % and -8.6 % at the three corners, with 1.8 to 2.2 % sigma
(doc/datasheet.rst, Amplitude before and after trim). That run predates
the model's charge slope and tail coupling, the true iref source and the
re-centred bias, and has not been repeated.

The calibration logic through the stock flow (flow bench, same CI run):
1792 um² of cells in a 70.0 by 70.0 um block, setup slack 0.123 ns at the
slow corner and 1.816 ns at the fast one, hold slack 0.243 ns and 0.126 ns,
no DRC marker and no antenna violation; its estimate of the logic's power
is 518 uW at tt and 320 MHz.

Crossed corners (fumsine_crossings.toml in the same CI run, schematic,
11 crossings of process, supply, temperature and the res and cap
corners, iref 9.5 and 10.5 uA into the pin): the trim step stayed at or
under 0.971 % (at most 1 %). The code that meets the reference lies from
11.75 to 62.41 with iref at 9.5 uA and from 0.69 to 46.58 with 10.5 uA,
against 1 to 62. At the two crossings above 62 the search holds code 62
with an amplitude error of +0.05 % and +0.21 %, and at the one below 1
it holds code 0 with sat and -0.20 %. Both rows stay listed in
signoff/pending after recorded attempts (doc/design_notes.rst, Trim span
against the need).

### CPU

`make test` took 3692 s of wall time and 21 713 s of CPU (361
core-minutes) in the CI run of commit a7dda44, on an 8-core machine with
the sign-off runs in parallel and nothing else running, against a limit of
200 core-minutes and an aim of 30 minutes. The limit is not met, and
signoff/pending lists ci_cpu. The ngspice runs took 349.7 core-minutes:
sine20 9407 s in 11 runs, the drive 3795 s in 11, bandpass 2281 s in 3,
the model's block benches and transistor tones 1178 s in 14, startup
789 s in 1, sine5 780 s in 1, cal_iref_high 778 s in 1, the trim 715 s in
25, the comparator 510 s in 33, array_tone 256 s in 3, need 186 s in 11,
cg_step 133 s in 3, drive_recovery 93 s in 1, scrambler 41 s in 2 and
standby 41 s in 1. The rest is the stock flow of the logic, the Verilator
builds, the extraction and the planted faults.

The CI run of commit 0982170, the same decks, took 3482 s and 20 478 s
(341 core-minutes; sine20 8794 s, the drive 3660 s, bandpass 2120 s).
The CI run of commit 2da7795, again the same decks, took 1558 s and
9607 s (160 core-minutes; sine20 4412 s, the drive 1425 s, bandpass
979 s), under the limit, and that of commit 21d068c took 1542 s and
8862 s (147 core-minutes). Those three benches took 2.0 to 2.6 times less
CPU than in the run of commit 0982170 with the same decks, so the
difference lies in the machine and its load, not in the design, and
ci_cpu stays listed until the same decks stay under the limit on the
machine of the earlier runs too.

Against the CI run of commit 740ade5 (283 core-minutes; 256 in that of
commit 740cac4, the same decks) the fifth-harmonic mode added the
bandpass bench's three calibrations (2281 s), the drive bench's fifth-mode
run at 320 MHz and the scrambler's devices and dfrbp_2 flops (3795 s
against 2258 s), and the model bench's fifth-mode tones (1178 s against
832 s). The whole-circuit runs had already grown by about half from the
power-state changes: a calibration at tt alone (sine20 stopped at
1.25 us, outside CI, one run each) took 396 s of analysis on the circuit
of commit 9133b3f, 456 s with the drive's longer pfets, its correction
gate and the comparator's longer pfets, and 567 s with the clock gate at
the clk pin as well (doc/design_notes.rst, Whole-circuit CPU against the
limit).

## Running

Two commands do all the set-up and checks on a machine with the tools
below:

| Command | Does |
|---|---|
| `make` | Installs the distribution packages the plots need where they are missing (make setup), builds the calibration logic for co-simulation, draws and extracts the array, runs the typical 20 MHz bench (sine20 at tt, with its 5 and 1 MHz tones after the calibration), prints its figures and writes doc/sine20_tt.png |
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
ngspice's vlnggen script, and for the model), Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (platform sky130hd),
Magic, Netgen, KLayout, Tcl, gnuplot, GNU make and the sky130A PDK under
$PDK_ROOT.

Longer runs are make targets outside CI:

| Command | Does |
|---|---|
| `make flow` | The calibration logic through the stock flow alone, and doc/logic_layout.png |
| `make model-params` | The model's block benches at tt, written to model/params_tt.txt for the logic bench |
| `make model-mc` | The model over 1000 mismatch draws at each of tt, ss_cold and ff_hot, with spreads from 20 kit mismatch runs of the block benches; writes build/model-mc (summary.txt, sigmas.txt, one CSV a corner) |
| `signoff sim signoff/fumsine.toml bandpass --corner tt --samples 0 --at fclk=64e6` | The fifth-harmonic mode with a 64 MHz clock, a 20 MHz tone |
| `signoff sim signoff/fumsine.toml bandpass --corner tt --samples 8` | The fifth-harmonic mode at 320 MHz over the 8 fixed-seed mismatch samples at tt, with the nominal run |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One subcircuit a block: drive, bias, array, loads, comp, cal (the co-simulation interface), and fumsine_top, which wires them |
| layout/ | The Magic Tcl script that draws the array from the kit's device generators, and the script that merges its extracted fingers for the whole-circuit benches |
| rtl/ | Calibration logic and its co-simulation wrapper |
| model/ | Real-number model of the analog with the calibration logic inside, its bench, the typical block values for the logic bench, and the mismatch-draw script |
| flow/ | Configuration, constraints and script that take the calibration logic through the stock OpenROAD flow, and its gate-level power bench |
| benches/ | ngspice decks named by the configuration, the common whole-circuit bench, the model's block benches and driver (benches/model), and the logic bench (benches/logic) |
| meas/ | ngspice control scripts that turn waveforms into figures |
| signoff/ | fumsine.toml (the whole circuit, with the extracted array), fumsine_array.toml (the drawn array alone), fumsine_crossings.toml (the calibration's need at crossed corners), the copies of the locked limits, and pending |
| tests/ | Known-answer cases for the measurements and the extraction script, logic benches, planted faults |
| doc/ | Datasheet, array layout notes, design review table, design notes, plots |
