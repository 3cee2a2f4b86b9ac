Design review
=============

The plan was reviewed before design work from the requirements and the plan
alone, and a second set of cases came from a later reading of the plan and
the specification. No circuit was simulated in either review. The first
whole circuit was then reviewed from its netlists, waveforms and spectra
and from runs of sine20 outside CI, at tt and at crossings of the
specification's ranges; its findings carry the IDs F1 to F5. F6 came from
the first run of the logic through the stock flow, and F7 from a reading of
the model's block benches. V1 to V8 and P1 to P6 come from the review of
the finished specification and of the changed plan, and K1, at the end,
from runs with the kit's layout-extracted cell netlists in place of its
SPICE ones, which no bench of the project makes. Each finding up to P6 was
checked against the plan, and the plan or the design was fixed. The last
column names the test or run that covers the finding, or states plainly
that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the bias off while disabled and two settle steps, the first
       strobes came before ix rose and each bit got 34 ns against node time
       constants of 10 to 50 ns. The search kept the early bits and held a
       code near 48 to 63, a tone near 460 mV at tt.
     - serious
     - The master line stays biased while disabled and only the legs are
       steered. The SAR runs at clk/16 with 6 settle steps. The settling
       bench showed 87 to 104 ns after a 32 LSB step with the unit sizes
       of the plan halved, so each bit takes 3 steps (45 clocks to the
       sampling edge) and calibration takes 1.2 us at 20 MHz.
     - cg_step (settle_en_ns, settle_msb_ns and settle_strobe_lsb, rows
       cg_settle_enable, cg_settle_trim and cg_settle_strobe at every
       corner, with outn loaded as in the whole circuit); sine20 prints
       held_code; calibration_time.
   * - DR2
     - Comparator kickback moved vref, which sits on 1 kohm with only a
       gate, by tens of mV at every strobe, always with one sign.
     - serious
     - outn and vref are sampled onto equal capacitors through matched
       switches that open before the strobe and stay open once done rises.
     - comparator bench with the real source impedances (offset_mv per
       draw, nominal run at every corner); amplitude_5mhz and its mismatch
       run.
   * - DR3
     - The truncating search held the code up to 1 LSB low, calibration
       sensed one load only, and 1 um loads had 1.5 % sigma, about 5 %
       worst against 4 %.
     - serious
     - Loads are 5.73 um wide. A half-LSB leg turns on with done.
     - trim bench prints half_pct (0.34 %); amplitude_5mhz and
       amplitude_5mhz_mismatch.
   * - DR4
     - The logic followed the synchronised en while the bias followed the
       pin, so a short en pulse restarted the bias but not the search, and
       a stopped clock left run and the bias on.
     - minor
     - The logic resets asynchronously from en and releases through its
       synchroniser; bias_on comes from the logic's reset state.
     - tests/logic bench: short en pulses, en low mid-search, stopped clock
       with en low.
   * - DR5
     - iref or vref out of range ends the search at a rail and done still
       rises.
     - minor
     - sat flags a held code at a rail with the last decision asking for
       more. iref window stated as 10 uA +- 5 %.
     - tests/logic bench with the comparator stuck high and stuck low;
       startup and cal_iref_high (see R1).
   * - DR6
     - vccd and vdda were independent, but vccd-domain signals drive vdda
       devices.
     - minor
     - vccd equals vdda within 50 mV.
     - Every corner ties them. Not otherwise tested.
   * - DR7
     - The calibration logic ran at the full clock with an enable.
     - minor
     - The SAR register is clocked at clk/16 from the prescaler.
     - tests/logic bench. The flow's timing of the divided clock is not
       built yet.
   * - DR8
     - Gate feedthrough was 4 to 6 dB worse than budgeted.
     - minor
     - Switch width follows the tap current in 1 um fingers, and dummy
       fingers with source and drain at vss give every gate five fingers.
     - sfdr_20mhz on the schematic; array_tone_sfdr on the extracted array
       alone, and the coupling table of the array layout notes (at most
       0.106 fF for a gate). The extracted array in the whole circuit is
       not run yet.
   * - DR9
     - In dfrbp, Q_N is one inverter later than Q, a duty error of 8 to
       15 ps.
     - minor
     - Every gate edge is retimed by the falling clock through matched p
       and n halves in the drive block.
     - drive bench (duty_err_ps, pn_skew_ps); sine20 prints h2_dbc; the
       model takes each tap's p and n edge times from the edges bench.
   * - DR10
     - About 900 MOSFETs at a 320 MHz clock could push CI past 60 minutes.
     - minor
     - Calibration is shortened by keeping the bias alive. ngspice cuts
       trtol to 1 once XSPICE devices are present; xtrtol=7 restores the
       default.
     - Reopened as F1 after the first CI run took 88 minutes.
   * - R1
     - The trim span ignored the +-5 % iref window: with 9.5 uA at ff_hot
       the plan's search needed +20.8 % against +21.1 % available, so a
       good part could end at code 63.
     - serious
     - The mid-code current was centred on the simulated need over
       corners with iref at both ends of its window: -10.8 % to +9.3 %
       against a span of -21.5 % to +20.6 %.
     - startup (9.5 uA at ff_hot, calibrated after power-up) and
       cal_iref_high (10.5 uA at ss_cold) with rows on the held code and
       the tone; trim_span.
   * - R2
     - The model held tap currents, edge times, loads and a pole, but not
       gate feedthrough or output-impedance distortion, so it would report
       near 70 dBc against 55 to 60 dBc from the transistors, beyond the
       3 dB of model_agreement.
     - serious
     - The model must take each tap's gate-to-output charge and its
       output-voltage-dependent current from block benches at the same
       corner.
     - model_agreement: the model bench runs the block benches at tt,
       the model's calibration and tone, and a transistor tone at the code
       that the model held (0.60 dB at tt in the CI run of commit e3c7a68:
       model 70.78 dBc, transistors 70.18 dBc, both at code 26), and
       model_h2, model_h3 and model_h5 hold the harmonics one by one (V5). Without
       the feedthrough charge the model read 9 dB high
       (doc/design_notes.rst, Model).
       model_sfdr and the planted fault tail_unit_line hold the model's
       own SFDR.
   * - R3
     - The comparator bench printed a sigma, and sign-off then took the
       sigma of 30 sigmas, which would pass a comparator three times over
       its limit.
     - serious
     - Each run prints the signed offset of its one draw as offset_mv.
       Sign-off takes the sigma; the nominal run at each corner gives the
       systematic offset.
     - comparator_offset (30 samples, sigma); offset measurement tests in
       tests/cases.
   * - F1
     - sine20 at tt took 453 s of CPU with ten runs in parallel and the
       other corners up to 730 s, so the 27 whole-circuit runs came to about
       250 core-minutes and CI to 88 minutes on 8 cores. On a machine with
       two cores CI would pass its 120 minute limit.
     - serious
     - A kit clock gate (dlclkp) holds the counter's and gate drivers'
       clock while run is low; KLU, and tone windows three periods after
       done. Simulator settings were compared side by side on the held
       codes and figures (doc/design_notes.rst). sine20 at tt fell from
       902 s to 431 s of CPU side by side. A 50 ps step limit in the
       comparator's offset search cut its runs from 3045 s to 1042 s.
       The CI run of commit 61ae038 still took 374 core-minutes (56
       minutes on 8 cores), because the locked rows needed 27
       whole-circuit runs; with one calibration for the 20, 5 and 1 MHz
       rows (V1) the CI runs of commits e3c7a68 and e09533a took 199 and
       207 core-minutes (34 and 35 minutes), so the limit is still not met
       reliably.
     - .ci/run prints the CPU of make test and of each bench's ngspice
       runs; the README records both; signoff/pending lists ci_cpu.
   * - F2
     - The trim did not cover the load over temperature and iref: at
       crossings of the specification's ranges the search ended at code 0
       (ff, 1.98 V, 85 C, passives high) and at 63 (ss, 1.62 V, -40 C,
       passives low, 376.3 mV at 20 MHz). The mirrors alone moved the tap
       total over iref by 16 % between ss_cold and ff_hot.
     - serious
     - Cascodes on every node of the array and the bias, legs in strong
       inversion, a fixed leg of 103 units and the span centred on the need
       over the crossings with the true iref (V2). The need still lies a
       third of a code outside 1 to 62 at the extreme crossings after the
       recorded attempts (0.687 and 62.411 in the CI run of commit e3c7a68,
       schematic), where the held code's amplitude error is -0.20 % and
       +0.05 %.
     - signoff/fumsine_crossings.toml (need_iref_low, need_iref_high,
       trim_step at 11 crossed corners); trim_step_mismatch (8 samples).
   * - F3
     - The supply current leaves out the calibration logic, which draws
       nothing under d_cosim.
     - minor
     - The README and the datasheet say so beside the figure, and add
       the flow's power estimate for the routed logic at tt and 320 MHz
       with the activity of one calibration from its gate-level netlist
       (503 uW, 0.28 mA at 1.8 V, in the CI runs of commits 61ae038 and
       e3c7a68).
     - flow bench (flow.power_uw, printed and not judged); supply_current
       for the transistors.
   * - F4
     - The plan gave two steps per bit (19 steps, 0.95 us), while the
       logic needs three from the settling bench (24 steps, 1.2 us).
     - minor
     - The plan and the datasheet give three steps per bit.
     - calibration_time.
   * - F5
     - On a fresh clone with an empty HOME, make ran sine20 and then failed
       at the plot, because only .ci/run installed gnuplot.
     - minor
     - make setup installs the distribution packages, and both README
       commands depend on it.
     - .ci/run calls make setup; the README commands on a fresh clone.
   * - F6
     - The first run of the logic through the stock flow missed setup by
       1.29 ns at the slow Liberty corner: the step clock leaves its
       divider flop up to 2 ns after clk, and done, measure and run fed
       clk-domain flops one period later. A late done would reopen the
       sampling switches for one clock after the last decision.
     - serious
     - done and measure are taken over into the clk domain at prescaler
       count 9, a whole clock after the step edge; sample stays low
       through count 10, and run comes from a clk flop three clocks after
       done (doc/design_notes.rst, Step clock late against the clk
       domain).
     - logic_setup_slack and logic_hold_slack (flow bench); the Icarus and
       Verilator benches in tests/logic check the new sample window and
       run; logic_bench.
   * - F7
     - A reading of the model's block benches at the end of their first
       landing found three things that the rest of the project does not
       do. The array and charge benches drive the array's gates from
       ideal ramps that copy the drive's measured delays and slews, and
       the output, trim and array benches set the trim and gate pins from
       ideal sources, where the whole circuit has the drive and the
       logic's kit buffers. The array bench's slope and steering tables
       and the output bench's capacitance (Im(1/Z)/w at 2 MHz) are
       worked out inside the decks, with no known-answer case. The edges
       bench repeats the switch-gate load of the drive bench.
     - minor
     - Not fixed yet; listed in signoff/pending as model_benches. The
       model bench's transistor tone drives the array from the real drive
       and logic buffers, and the model agrees with it within 0.60 dB in
       SFDR and 0.27 to 0.60 dB in H2, H3 and H5.
     - model_agreement only; no test covers the three points themselves.

Review of the finished specification
------------------------------------

The circuit that met every row of the specification was reviewed from
its netlists, benches, measurements, model and documents, and from runs
outside CI: the main job on a fresh clone, the calibration search at tt
decision by decision, and sine20 at crossings of process, supply,
temperature and the passives, with vdda and vccd 50 mV apart, and at
other clocks. A later review of the changed plan added P1 to P6. Findings
that later work mends say plainly that nothing covers them yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - make test took 374 core-minutes in the CI run of commit 61ae038,
       over three hours on a 2-core machine against CI's limit of 120
       minutes. sine20, sine5 and flatness each calibrated at their own
       clock, 27 whole-circuit runs in all.
     - serious
     - sine20 calibrates once at 320 MHz and gives the 20 MHz, 5 MHz and
       flatness figures at every corner and sample; flatness is gone and
       sine5 runs at tt alone, with a project row on its fundamental. The
       clocks stop after their own pulses, the whole-circuit decks use a
       1 ns step limit, mismatch samples stop once their rows' figures are
       printed, and the trim bench sets its codes without resets
       (doc/design_notes.rst, Simulation). The merged deck held the same
       codes as the three decks it replaced at every corner, with every
       fundamental within 0.003 % and every SFDR within 0.33 dB.
     - .ci/run's CPU printout: make test took 199 core-minutes in the CI
       run of commit e3c7a68 (2050 s of wall time on 8 cores) and 207 in
       that of commit e09533a, the same decks, against 374 in that of
       commit 61ae038; ci_cpu stays in signoff/pending.
   * - V2
     - The benches fed iref through 10 Mohm to the bench rail, 0.097 uA
       more than the source at tt, so the "9.5 uA" runs applied about
       9.6 uA and the need's ends read 62.47 and 0.43 codes where the true
       current gives 63.82 and 1.54.
     - serious
     - Every bench takes iref from 100 Mohm returned to 0.85 V, near the
       pin's level, and prints the pin current (iref_ua, 9.4999 to
       10.5000 uA). The master sink was widened to 1.0125 of the iref
       diode, which balances the two misses: the need now lies between
       0.687 and 62.411 over the crossings. A fixed leg of 101 units
       would cover it but put the trim step over 1 % in 4 of 8 mismatch
       samples (doc/design_notes.rst, Trim span against the need).
     - need at the 11 crossings (need_iref_low, need_iref_high, with the
       held code's amplitude error printed), startup and
       cal_iref_high, trim and trim_step_mismatch; iref_ua in every bench
       that takes iref.
   * - V3
     - The logic resets only on a falling en. With en high from power-up,
       done and run come up unknown, and the counter can start in one of
       its 240 states outside the Johnson sequence and never leave it.
     - serious
     - en low while the supplies come up, as a datasheet condition. D0 of
       the counter is MAJ(Q_N7, Q0, Q_N3), equal to Q_N7 in every Johnson
       state, which brings every other state into the sequence within 13
       clocks.
     - The logic bench's reset test, with a run from power-up with en
       high (13 of 14 outputs unknown before the falling en, none after;
       row logic_reset) and a run through a model of the clock gate;
       drive_recovery (three drives started outside the sequence with run
       high, row drive_recovery at ss_cold); tests/johnson_correction.tcl
       over all 256 states.
   * - V4
     - The master gate line carries about 25 pF on the master diode's 50
       to 60 uS, so ix needs several microseconds after iref and the
       supplies come up, and no bench or datasheet figure gives the delay
       to en. An early en keeps early bits and holds a high code.
     - serious
     - A wake-up time of 5 us from the startup bench. The bench runs at
       ff_hot with iref 9.5 uA, where the line settles slowest (4.2 us;
       3.4 us at ss_cold), not at ss_cold as planned. Power-down by
       removing iref with en low, with its standby current; the
       pfets that sat off with the full supply across them in the drive
       and the comparator are 0.18 um long, since at 0.15 um they leaked
       2.5 uA at ff_hot.
     - startup (rows wake_up, startup_code, iref_low_code and
       iref_low_function, after power-up with the clock stopped); standby
       (row standby_current at ff_hot).
   * - V5
     - No whole-circuit spectrum was shown converged, and model_agreement
       compared SFDRs set by different harmonics: the model's by H5
       (-70.9 dBc), the transistors' by H3 (-70.2 dBc), with the model's
       H3 4.5 dB apart.
     - serious
     - sine20 at reltol 1e-4 and 1e-5 at each corner gives the numerical
       error of CI's SFDR figures, 0.03 to 0.43 dB at 20 MHz and 0.02 to
       0.61 dB at 5 MHz (doc/design_notes.rst, Numerical error of the SFDR
       figures), stated in the README and the datasheet. The model bench
       compares H2, H3 and H5 one by one with a transistor tone at a
       tolerance shown converged.
     - model_h2, model_h3 and model_h5 (model bench, tt): 0.27, 0.60 and
       0.51 dB in the CI run of commit e3c7a68, after the model gained the
       edge charge's slope against the output level and the outputs'
       coupling to the tail nodes (doc/design_notes.rst, Model H3 and H2
       apart from the transistors); the transistor tone runs gear at
       reltol 1e-4, within 0.17 dB of 1e-5. The reltol pairs of sine20 are
       a run outside CI.
   * - V6
     - cg_step loaded outn with 1 pF only, and search_settle_lsb looked at
       10 ns before each strobe with no limit, so a slow tail went unseen.
     - minor
     - cg_step carries the 100 fF wire and the comparator, sampled and
       strobed with the logic's timing, and checks the drop at each
       opening of the sampling switches during a search against the
       settled drop of the same code.
     - cg_settle_strobe (at most 0.1 LSB, every corner), with
       cg_settle_enable, cg_settle_trim and cg_stability on the heavier
       load.
   * - V7
     - The master mirror and legs use pfet_01v8_lvt where the
       specification names pfet_01v8, and no document said so.
     - minor
     - The datasheet states the deviation and its reason (Devices).
     - The datasheet.
   * - V8
     - The MIM capacitors on vcn and vcp (w = 50) and the comparator's
       hold capacitors (w = 31) are wider than the 30 um that the kit's
       device generator draws, so the bias and the comparator cannot be
       drawn as simulated.
     - minor
     - Planned: split them into drawable units before those blocks are
       drawn.
     - Nothing yet; listed in signoff/pending as drawable_capacitors.
   * - P1
     - In the planned fifth-harmonic mode, the counter's reset state would
       put taps 3 and 4 on outp during the search, so the search would
       need 1.62 times the current and saturate.
     - serious
     - The logic's fifth output rises with run and only when the held
       mode is 1, so the scrambler routes the fundamental mode through
       the search and the held mode once run rises.
     - bandpass rows bandpass_code_tt, bandpass_code_ss_cold and
       bandpass_code_ff_hot (the held code within one of sine20's) and
       bandpass_sat at the three corners; the logic benches check fifth
       against run and the held mode at every clock in both modes.
   * - P2
     - A kit mux2 in the scrambler would put the tap latch's data 0.2 to
       0.3 ns after the latch opens at ss_cold and 320 MHz, and the edges
       would follow the data (H2 near -41 to -52 dBc at 20 MHz).
     - serious
     - Pass gates (nfet 1 um, pfet 3 um), static while run is high. With
       them on dfrbp_1 flops the margin fell to 0.004 ns at ss_cold, so
       the counter uses dfrbp_2.
     - drive_latch_margin (at least 0.2 ns at ss_cold and 320 MHz); every
       drive row in both modes at 320 MHz; scrambler_sequence with its
       planted fault; sfdr_20mhz.
   * - P3
     - With clk running and en low the drive's clock gate draws 1.9 to
       4.9 uA and the logic's clock tree about 0.13 mA at 320 MHz, and
       the logic's leakage is invisible to ngspice.
     - serious
     - A kit clock gate (dlclkp_1) at the clk input, enabled by en, feeds
       the logic and the drive. The logic's leakage comes from the flow's
       Liberty beside the analog standby figure.
     - standby (the off current with clk stopped and running); startup
       (the idle current before en with clk stopped and running); the flow
       bench's idle leakage at tt_025C_1v80 and ff_100C_1v95; datasheet,
       Power states and start-up.
   * - P4
     - The CPU budget left out the start-up and bandpass benches, about
       30 core-minutes more.
     - serious
     - The block benches and the whole-circuit decks gave up CPU in this
       change (V1); the startup bench runs at one corner with the clock
       stopped until en, and takes the place of cal_iref_low at the same
       corner and iref.
     - .ci/run's CPU printout; ci_cpu in signoff/pending while make test
       takes more than 200 core-minutes.
   * - P5
     - The fifth mode's SFDR as first defined left out its largest spur
       (H11 near -12 dBc), and its mismatch spurs are about 14 dB worse
       against its tone.
     - minor
     - The bandpass bench prints the in-band spur level (multiples 1 to 13
       of fclk/16 but the 5th and 11th) with the full SFDR and both images
       beside it; the datasheet gives the tone per corner.
     - bandpass_spur (at least 35 dBc at the three corners);
       model_bandpass_spur; datasheet, Fifth-harmonic mode. The mismatch
       run of 8 samples is outside CI.
   * - P6
     - iref removed while en is high keeps done high as ix decays, and
       iref returning during a search holds a wrong code without sat.
     - minor
     - The datasheet requires en low before iref is removed.
     - Datasheet, Power states and start-up. No bench removes iref while
       en is high.
   * - K1
     - The kit's cells run from SPICE netlists without junctions or
       wiring. With extracted cells the last tap input settles after the
       latch opens at ss_cold.
     - serious
     - Documents state it. Design unchanged.
     - Nothing. No bench runs extracted cells.
