# Tests

## Measurement cases

Every measurement script in meas/ has known-answer cases in tests/cases,
run by `tclsh tests/run_cases.tcl [case ...]` (part of `make test`). A case
is a plain ngspice deck that needs no PDK. Its comment lines state what it
must give:

| Line | Meaning |
|---|---|
| `* expect NAME VALUE TOLERANCE` | `NAME = number` is printed, within VALUE +- TOLERANCE |
| `* expect-fail TEXT` | ngspice exits non-zero and prints TEXT |

`$ROOT` in a case is replaced by the project's root. A case that expects
no failure must also print no ngspice error, because ngspice carries on
after most errors in a control block. A case that fails stays in; while it
is listed in tests/misses with its reason, it is reported as a miss and
does not fail the run. A listed case that passes fails the run until it is
taken off the list.

## Extraction reduction

layout/reduce.tcl, which merges the fingers of Magic's extraction of the
array for the whole-circuit benches, has cases in tests/cases/reduce_*.net,
run by `tclsh tests/run_reduce.tcl` (part of `make test`). Each case is a
netlist whose comment lines state what the output must hold:

| Line | Meaning |
|---|---|
| `* expect devices N` | the output has N devices |
| `* expect line REGEX` | some output line matches |
| `* expect absent REGEX` | no output line matches |
| `* expect-fail TEXT` | the script exits non-zero and prints TEXT |

## Counter correction

`tclsh tests/johnson_correction.tcl` (part of `make test`) checks the drive's
correction function D0 = MAJ(Q_N7, Q0, Q_N3), written out in the script, over
all 256 counter states. It fails if the function differs from Q_N7 in a
Johnson state or if a state outside the sequence needs more than 16 clocks
to reach it. The script holds its own copy of the function, so a change to
the drive's netlist must be made there as well.

## Logic benches

tests/logic holds the self-checking Icarus bench of the calibration logic
and the bench of its co-simulation wrapper, run by `make test-logic` at
several step counts and once under Verilator. The code sweep alternates
the two modes, and at every clock the held mode must equal mode at the
first clock edge after en rose and fifth must equal run in that mode. A
mode moved during the search, while running and just before and after the
first clock edge must change nothing until en falls and rises again.

The logic bench of the sign-off (benches/logic/run.tcl, rows logic_bench
and logic_reset) runs two more:

| Bench | Simulator | Checks |
|---|---|---|
| fumsine_cal_model_tb | Verilator | The logic inside the model with model/params_tt.txt: the held code and sat against the largest code whose settled outn still reads above vref, at load currents of 0.85, 1 and 1.2 times and iref of 9.5, 10 and 10.5 uA, both rails, en dropped mid-search, and a clock stopped for 1 us mid-search, in both modes, with fifth following run in the held mode and a mode moved while en is high taken only at the next en; prints failures |
| fumsine_cal_reset_tb | Icarus | Every output known at every clock edge and output change from the first low en on, through a calibration, en dropped mid-search and a stopped clock; prints reset_unknowns. Its power-up run holds en and mode high from time zero and counts the outputs still unknown before the first falling en (power_up_unknowns, 13 of the 14) |

## Planted faults

tests/faults holds patches that the sign-off's fault check applies to a
copy of the project. Each one's first lines say that it is a deliberate test
bug.

| Patch | Slip | Must fail |
|---|---|---|
| trim_leg_count.patch | the 16-unit trim leg built with 12 fingers | trim_step |
| tail_unit_line.patch | tap 0's tail unit on gate line g1 in the schematic and the layout alike | model_sfdr, after a new extraction |
| sat_wrong_side.patch | sat taken on the wrong side of the last decision | logic_bench |
| array_gate_line.patch | one g2 unit of the layout on line g3 (fumsine_array.toml) | lvs |
| scrambler_neighbour.patch | tap 1 on phase 4 in place of 3 in the fifth mode | scrambler_sequence |
