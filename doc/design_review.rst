.. ===========================================================================
.. design_review.rst    Design review findings and their coverage
.. ===========================================================================

=========================
SCULL design review table
=========================

1. Findings that held
=====================

The plan was reviewed by reading before any circuit existed, a second
reading added two cases, and a reading of the plan for the corners, layout,
model and logic work added rows 10 to 14. Each finding that held is listed
below with its fix and the run that covers it. "Now" means the run is in the
sign-off of signoff/scull.toml or signoff/scull_core.toml, "record" that it
was run once and recorded in the document named, and "later" that the run
is not built yet and its part stands on signoff/pending. "Record of an
earlier design" marks a figure from a run on a design that has since
changed, with the run named, and the row or run that covers the design as
it stands beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Wake-up at ss_hot and ss_cold, code 15. A slow bias chain (10 kOhm
       feed into Cin and the gates) needs six poles of 140 to 160 ns to bring
       the current within 2%, so wake-up reaches 1.09 to 1.17 us.
     - high
     - The slowest pole Rf·Cf + (Rf + Rfeed)·(Cin + Cgate) is estimated at
       48 ns at tt (2 kOhm, 10 pF, 3 kOhm feed, 5 pF Cin, 0.6 pF of gates). The final current is
       taken from 2.0 to 2.3 us after EN, before the tone.
     - Now: macro bench, wake_us at every corner (rows wake_up and
       wake_margin), and the bias bench at every corner (rows iref_headroom
       and iref_compliance), which also prints when VB, VCAS and the mirror
       gate stay within 0.3% of final (the bias records, section 4).
   * - 2
     - Standby at ff_hot. A grounded mirror gate sinks IREF, so the macro
       draws 100 uA in power-down.
     - high (stretch row)
     - A series switch opens the IREF path in power-down, and the mirror gate
       and both cascode biases are clamped behind it. The bench reference is
       a pfet_01v8 mirror, so an open pin draws only leakage.
     - Now: standby bench at ff_hot, printing the VDDA, VDDD and IREF
       currents (row standby_current_stretch). Record of an earlier design:
       one wake-up at tt after standby on the schematic core before the
       guard nfets and the damped tank, 0.637 us and then 0.643 us, with the
       IREF current back within 1% in 95 ns (benches/bias_wake.sp,
       the bias records, section 5).
   * - 3
     - Any code at tt. A cascoded diode reference leaves its cascode in
       triode, so the 1:48 ratio errs by 16 to 35% and power reaches 10.4 to
       12 mW.
     - medium
     - A low-voltage cascode mirror. The reference cascode takes a generated
       VCAS_REF, and the unit cascodes take a VCAS branch that tracks it.
     - Now: supply bench at tt, one run for each code (rows power and
       power_margin). Record of an earlier design: a VDDA sweep from 1.62 to
       1.98 V at tt, ss_cold and ff_hot on the schematic core, where the
       unit current over 48·IREF moved by 0.0023 to 0.0026
       (benches/bias_vdda.sp, the bias records, section 6).
   * - 4
     - Model agreement at code 15. A model that takes the input stage with
       TANK at AC ground misses the cascode drains, so its tank resonates
       0.3 to 0.7 GHz high.
     - high
     - The model bench takes the input stage as a two-port with a port at
       TANK, and the tank behind the same supply network.
     - Now: model bench at every corner (rows model_agreement and
       model_code0), with the errors in the datasheet, section 5.4. Record of
       an earlier design: with the dump drains on VDDA, code 15 agreed within
       0.02 dB at the five corners and the eight crossings, and code 0 erred
       by 2.1 to 2.5 dB (model bench, the crossings record).
   * - 5
     - Code 0 at tt. Weak VDDA decoupling lets the 15 dumping units inject
       current into TANK through Ld, and the feed resonates with a Q of 35.
     - medium
     - 50 pF of direct VDDA decoupling and a 62 pF section damped by 5.2
       Ohm. Record of an earlier design: an AC run of the first cut's decap
       block behind the feed gave \|Z(VDDA)\| of 1.31 Ohm (tt) and 1.42 Ohm
       (ff) at 2.44 GHz, and a feed resonance near 555 MHz whose peak was
       1.79 (tt) and 1.97 (ff) times sqrt(1 nH / 50 pF). The feed record
       (make feed) prints \|Z(VDDA)\| of the design as it stands.
     - Now: steps bench prints codes 0 to 3 against 20·log10(n/16) at every
       corner. sparam bench takes Rollett K from 0.1 to 10 GHz at every code
       (row rollett_k).
   * - 6
     - Power-up with EN high. A register state with READY high and BIAS_EN
       low holds until EN falls.
     - medium
     - EN low during the supply ramp is a stated requirement. READY is
       decoded as settled AND BIAS_EN AND EN, so READY implies BIAS_EN in
       every register state.
     - Now: logic bench, which deposits all 4,096 states of the 12 register
       bits with EN high and checks that READY implies BIAS_EN at once and a
       legal state within 20 cycles, and the Icarus reset test on the RTL
       and the gate netlist (rows logic_bench, logic_reset). A copy with
       READY decoded without the BIAS_EN register gave 1,888 failures.
   * - 7
     - The macro bench. A global 10 ps step over the whole run takes some
       110,000 steps.
     - low
     - No global step limit. The tone is a piecewise-linear sine whose
       breakpoints set the step only while it runs, after the final-current
       window.
     - Now: macro bench at every corner. Record of an earlier design:
       ngspice reported 121 s of analysis time at ss_cold on one thread in
       the CI run of the first cut, before the 64-point tone.
   * - 8
     - Wake to code 15 at ss_hot. Four signal lines at 0 V connect to VCAS at
       once and ask for 440 uA, which a 50 uA VCAS branch cannot give, so the
       reference cascode cuts off and wake-up passes 1 us.
     - high
     - The reference cascode takes VCAS_REF from its own branch. VCAS comes
       from a separate branch of about 0.5 mA, a 20-fold copy of the VCAS_REF
       stack, which sources the line charge. An nfet source follower could
       not reach VCAS at 1.62 V.
     - Now: macro bench wakes to code 15 at every corner (row wake_up, ss_hot
       included).
   * - 9
     - The model's noise figure and S11 have no simulated parameters, so code
       0 at ss_hot can be several dB wrong while every row passes.
     - medium
     - The model bench must also run .noise and record S11 for every code at
       its corner, and the model's noise figure at codes 15 and 5 is
       compared with the noise bench.
     - Now: the model bench runs .noise and takes S11 for every code at its
       corner, and prints nf_error_15_db and nf_error_5_db against the
       noise bench's method, s11_error_db over every code and point, and
       s11_max_error_db on the worst S11, each at the five corners in the
       datasheet, section 5.4.
   * - 10
     - CI with the core drawn. Magic extracts each finger as its own device,
       so the core grows from 72 MOS to about 1,100 and a 16-wake-up supply
       bench passes its time-out.
     - high
     - The power row runs the supply bench once for each code, in parallel.
       The extracted core is folded back to one instance a device by
       layout/fold.py. The unfolded extraction timed the macro bench out at
       15 minutes at ff_cold, while the folded one took 291 s against 245 s
       for the schematic.
     - Now: the power rows run the supply bench once for each code. Record
       of an earlier design: .ci/run on a fresh clone with an empty HOME,
       with the core drawn and extracted but before the revision, took 443 s
       (7.4 minutes) on 8 cores.
   * - 11
     - The planted faults once the core is drawn. A patch to the core's
       schematic changes no figure of scull.toml, whose benches simulate the
       extracted core, and a patch to the layout script changes nothing in a
       copy that carries the built .mag.
     - high
     - The circuit fault moves the CGS4 decap of scull_decap onto CGS3, a
       block that stays a schematic. The layout fault cuts the gate joiner
       of unit 0 in layout/scull_core.tcl, and its entry redraws the core
       with make layout.
     - Now: the [[fault]] entries of signoff/scull.toml, circuit_gate_decap
       (row gain_steps) and circuit_tank_capacitor (a Ct of 37.2 um square
       in scull_tank, row s21_max_code), and of signoff/scull_core.toml
       (lvs), in CI. Record of an earlier design: the tank fault moved the
       model's S21 from 15.51 to -0.91 dB at tt in the CI run of the first
       drawn core.
   * - 12
     - The IREF switch at ss_cold. The mirror node sits at 0.88 V, where
       neither device of a transmission gate has overdrive.
     - high
     - One pfet_01v8_lvt, 80/1 um, with its n-well on the pin. The bench
       reference is a low-voltage cascode pfet mirror that holds 100 uA
       over the pin's range.
     - Now: bias bench at every corner, rows iref_headroom (the pin at most
       0.15 V above the mirror node) and iref_compliance (the pin from 0.8
       to 1.0 V), with the figures in the bias records, section 3, and the
       standby bench for the open pin's leakage at ff_hot.
   * - 13
     - The routed sequencer. The stock flow synthesises again, buffers and
       resizes, so the netlist whose slack is signed off differs from the
       one the transistor benches simulate, where READY falls 44 to 81 ps
       ahead of BIAS_EN.
     - medium
     - The flow starts from the synthesised netlist build/seq/scull_seq.v
       (SYNTH_NETLIST_FILES) and does not synthesise again. The datasheet
       lists the cells that the flow adds or changes, and one transistor
       run with EN falling records the fall order.
     - Now: flow bench (rows flow_setup, flow_hold, flow_routing), with the
       cells it changes in the sequencer flow record. Record: the enfall
       bench at the five corners on the extracted core, where READY falls
       112 to 278 ps ahead of BIAS_EN (datasheet, section 6.4).
   * - 14
     - The logic bench's model parameters. A command with no_corners cannot
       read the model bench's results, since benches share none. A count
       one short would also pass a bench that only checks READY.
     - medium
     - The logic bench runs the model's block simulations at tt through
       $SIGNOFF_HEADER and $SIGNOFF_NETLIST itself, and checks exactly 16
       dump cycles between BIAS_EN rising and the code.
     - Now: logic bench (row logic_bench). The planted fault
       logic_count_short, a terminal count at 14, gives 32 failures and is
       caught in CI.

2. Findings checked and not held
================================

The claims below were checked and did not hold.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Claim
     - Why it does not hold
   * - The mismatch rows bind at all five corners.
     - A row with samples and no corners runs at the typical corner alone.
       The 20 samples at tt are what the rows ask.
   * - res_high_po is noiseless in the kit.
     - The isnoisy lines of the kit's resistor models are comments. A .noise
       run of one res_high_po (w 0.35 um, l 10 um) at tt gave 13.4
       nV/sqrt(Hz) from 1 to 10 MHz, the thermal noise of about 10.9 kOhm,
       so the resistor makes noise. At code 15 the poly resistors carry
       3.2% of the excess noise factor at tt and 3.5% at ff_hot
       (the bias records, section 7).

3. Repairs after the first cut
==============================

Reading the first cut's runs showed the failures below. Each was fixed at
its cause, and the run named beside it shows the fix. Figures are from the
schematic unless the run is said to use the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Failing case
     - Fix
     - Run or figure that shows it
   * - R1
     - A CLK edge flipped a flop in a macro run. At one crossing of the
       ranges the default trapezoidal rule took a 0.6 ns step across an
       edge, sync_first fell, and the sequencer restarted with EN high, so
       wake_us read 1.80 us.
     - Every transient that runs the sequencer uses Gear integration, with
       the reason beside it in the deck. The macro and supply scripts count
       READY's rising edges after EN, print ready_rises, and refuse a run
       where it is not 1.
     - Macro bench at every corner and the supply bench at every code
       (ready_rises 1), the macro bench at the eight crossings
       (the crossings record, section 4), and the tests of the restart refusal in
       tests/test_measure.py.
   * - R2
     - The IREF pin needed 1.26 V at ss_cold, where the bench reference left
       saturation and gave 92.7 uA.
     - The lvt switch of row 12 and a low-voltage cascode bench reference.
     - Bias bench at every corner, rows iref_headroom and iref_compliance
       (the bias records, section 3).
   * - R3
     - Applying the code starved the units. Each dump line fell in about 1
       ns while its signal line rose slowly, so the VDDA current fell to 15
       to 26% of final and took 35 to 63 ns to come back.
     - Make-before-break steering. The dump pull-down has a weak nfet in
       series whose gate is the slice's signal line, so a dump line falls
       only once its signal line has risen.
     - Now: codestep bench at every corner (row code_step, met), which
       prints the tank's settling after each step, and the macro bench's
       code_dip_share. Record of an earlier design: with the first guard,
       the extracted core's VDDA current stayed at 98.3 to 99.4% of final
       from 5 ns after a step from 0 to 15, and the first-cut core gave 15
       to 26% and 35 to 63 ns (codestep bench, tt, ss_cold, ff_hot).
   * - R4
     - The gain law was compressed. At tt code 3 lay 1.42 dB above
       20·log10(4/16), and the step from code 14 to 15 was 0.40 dB.
     - The active cascodes' output conductance loaded the tank by up to
       about 2 kOhm at code 15. Signal and dump cascodes are now 0.25 um
       long, which took code 3 to 0.64 dB, the last step to 0.50 dB and
       S21 up by 0.4 dB at tt, for 0.26 dB more noise figure. The bias
       replicas of the cascode were lengthened with them.
     - steps bench prints S21 at 2.44 GHz and the error of every code
       (the crossings record, section 6 for 200 samples at tt).
   * - R5
     - The output match held only at tt (S22 of -5.4 dB at ss and -3.8 dB
       at ff), and K alone was printed.
     - The MIM corner moved the tank's reactance. A 0.81 kOhm res_high_po
       across the tank now holds its Q near 5, for about 2 dB of S21, Cm is
       0.61 pF, and Ct is a 0.03 pF trim, cut from 0.10 pF once the
       extracted core showed 126 fF at TANK.
     - Now: sparam bench at every corner (rows s22_band, stability_20g and
       stability_20g_mu). Record of an earlier design: with Rd of 0.81 kOhm
       the extracted core gave S22 of -10.4 dB or better and the magnitude
       of Delta at most 0.977 (sparam bench).
   * - R6
     - The runs that the first cut left for later.
     - Run and recorded.
     - Now: bias bench (settling) at every corner. Record of an earlier
       design: the bias records, sections 5 to 7 (wake-up after standby,
       VDDA sweep, noise share of the poly resistors), run on the schematic
       core before the guard nfets, the damped tank and VCASW.
   * - R7
     - The drawn core was unstable. Its extraction put 5.1 fF between each
       cascode's drain and source strips, and with the unit drain's
       capacitance the signal cascodes became a negative conductance at
       TANK: Rollett K of -6.5 at 10 GHz at tt, with S22 above 1.
     - The cascodes' metal1 strips cover only the half of each finger where
       their own bar crosses (3.3 fF a cascode).
     - Now: rows rollett_k, stability_20g and stability_20g_mu (sparam
       bench, extracted core). Record of an earlier design: K of 5.7
       (ss_hot) to 7.7 (ff_cold) before Rs and the revised match.

4. Review of the signed-off design and of its revision
======================================================

The signed-off design was reviewed with single-bench runs on the extracted
core (rows 15 to 23), and the plan of its revision by reading (rows 24 to
28). Rows 29 to 34 come from the runs of the revised design and its CI
run. Each finding is listed below with the change made and the run or row
that covers it. The rows named are those of signoff/scull.toml. A row on
signoff/pending is run in CI and printed there as unmet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 15
     - Rd removed from the tank: S22 above 0 dB near 9 GHz and K of -18 at
       10 GHz. Rd was the only loss that kept the output port passive.
     - high
     - The core's TANK leaves through an 11.5 Ohm n-diffusion resistor
       (the design failures, note 5.10), so its conductance at TANK is positive to
       20 GHz. Rd stays, at 1.1 kOhm instead of 0.81 kOhm, because a
       lossless match cannot hold S22 over the MIM corners
       (the margin attempts, section 1.2).
     - Now: rows output_passive, stability_20g, stability_20g_mu and s22_band
       (sparam bench to 20 GHz). Row s21_margin on signoff/pending.
   * - 16
     - ff transistors with high R and C: K below 1 from 10.8 GHz and S22
       above 0 dB at 14.1 GHz with Rd in place.
     - high
     - As 15.
     - Record: the crossings record, K, S22 and g_tank_min_ms to 20 GHz at
       every crossing, and again with every coil's self-resonance 30% lower.
   * - 17
     - Code 0 at tt 1.62 dB under the law with the dump drains on VDDA.
     - high
     - The dump drains return on VDUMP, 25 pF at the core fed through about
       33 Ohm. Slice 4's gate line got 4 pF (the design failures, note 2.9).
     - Now: row gain_law (steps bench) and row model_code0 (model bench).
       Record: the feed bench at 0.5, 1 and 2 nH (make feed). The planted
       fault circuit_dump_decap fails gain_law.
   * - 18
     - The code edge at wake-up pulled VCAS down by 201 mV, and the gain
       was 94% short at READY.
     - medium
     - The switched lines charge from VCASW, a copy of VCAS, and READY rises
       three CLK cycles after the code is applied.
     - Now: rows ready_gain, ready_cgs0 and wake_margin (macro bench).
   * - 19
     - Input P1dB of -11.2 dBm at code 0, against the 0 to +10 dBm of BLE
       receivers.
     - high (product)
     - A high-input mode, not built in this revision.
     - Later: the high-input mode and its compression bench.
   * - 20
     - 5.13 uA at ff_hot with EN low and CLK running.
     - medium
     - Clock gating at the sequencer's root, not built in this revision.
     - Later: a standby bench with CLK running.
   * - 21
     - The S21, NF and range scripts changed to take the best band point
       passed every test.
     - medium
     - Sloped test runs in both orders.
     - Now: tests/test_sparam_figures.py, tests/test_measure.py and
       tests/test_gain_law.py.
   * - 22
     - A flop flip once raised READY four cycles early with a wrong code,
       and the scripts checked only that READY rose once.
     - medium
     - The macro and supply scripts refuse a READY that does not rise on
       the sequencer's CLK edge.
     - Now: tests of READY four and one edges early and one late in
       tests/test_measure.py.
   * - 23
     - The macro's tone gain lay 0.33 to 0.47 dB under the .sp S21, from
       Gear's damping of the tank at 8 points a period.
     - low
     - A 64-point tone, measured over 6 cycles.
     - Now: macro bench gain_db against the steps bench's S21 at
       2.44 GHz at every corner (datasheet, section 4.6).
   * - 24
     - A gain reduction switched slices from signal to dump with no guard.
     - high
     - Each signal-line pull-down has a series guard gated by its dump line.
     - Now: row code_step (codestep bench, 0 to 15, 15 to 0, 7 to 8 and 8
       to 7), met at every corner with the slow inverter pair drawn (8.22%
       at ff_cold in the CI run). The tank settles in every direction.
   * - 25
     - An idle VCAS branch would starve a code step.
     - high
     - No idle VCAS. VCASW keeps about 0.6 mA (20 stacks), sized for the
       code step, and VCAS, which holds static gates only, was cut to about
       50 uA.
     - Now: rows power and power_margin (supply bench), rows ready_gain and
       code_step, and the VCASW sizing in the bias records, section 9.
   * - 26
     - With Rd removed the active cascodes' conductance would push code 0
       above the law.
     - medium
     - The code-dependent conductance is printed (code_share_pct) and the
       tank keeps 1.1 kOhm of Rd.
     - Now: row gain_law and the sparam bench's code_share_pct.
   * - 27
     - A gate-source capacitor might raise NF.
     - high
     - Swept at ss_hot with the match re-solved. NF rose, so it was not
       adopted.
     - Record: make noise_sweep (the margin attempts, section 1.1). Row
       nf_margin on signoff/pending.
   * - 28
     - The check of the output port at the five corners alone, and gate
       lines that the benches saw as ideal capacitors.
     - high
     - Every gate line carries a run estimate of 10 Ohm and 0.15 nH in the
       level above, and the crossings record the port to 20 GHz.
     - Now: row output_passive with the estimates in place. Record:
       the crossings record.
   * - 29
     - The TANK series resistor Rs is a loss in band, 0.42 dB of S21 at
       ss_hot. The negative conductance it masks comes from the drawing:
       the cascode drain strips run beside the unit-drain strips, and the
       gate lines find their RF ground only beyond a run estimated at
       0.15 nH.
     - high
     - Local nfet decaps under every cascode, and the cascode strips
       redrawn, which cut the drain-to-TANK coupling from 2.43 to 1.65 fF
       a unit. That left -0.51 mS at 10.0 GHz with Rs removed (ff_cold,
       code 15), so Rs stays, halved to 5.7 Ohm. Removing it needs the
       coupling under about 0.5 fF a unit, and most of what is left lies
       within the generated fingers (the margin attempts, sections 3.1 and
       3.4).
     - Now: rows output_margin and stability_hf_mu on the redrawn core, and
       row s21_margin (pending). Open: Rs is not removed.
   * - 30
     - output_passive, stability_20g_mu and s22_max_mag_20g take their
       worst at the ends of their windows, so the window and not the
       circuit sets the figure.
     - medium
     - The figures are taken over 5 to 20 GHz for the core's conductance at
       TANK and over 3 to 20 GHz for mu.
     - Now: rows output_margin and stability_hf_mu.
   * - 31
     - With every coil's self-resonance 30% lower the input port is active
       near 17 to 19 GHz.
     - high
     - A snubber of 50 Ohm and 0.07 pF at RFIN in place of the SRC
       snubber, and the stability rows run at both self-resonances.
     - Now: rows stability_20g, stability_20g_mu and stability_hf_mu at
       both self-resonances. Record: the
       crossings record with the lower self-resonance (make crossings_srf).
   * - 32
     - code_step reads 35% at ff_hot, because the slow inverter pair that
       meets 10% on the schematic core is not drawn.
     - high
     - The slow inverter pair is drawn with the core.
     - Now: row code_step on the extracted core at every corner.
   * - 33
     - Power at tt of 10.85 mW, 85% of the rise over the design before
       VCASW being VCASW's standing current, while VCAS kept 0.6 mA for
       static gates.
     - medium
     - The VCAS branch cut to a 2x copy of about 50 uA, with VCASW kept at
       20 stacks for the code step. Power at most 10 mW at tt.
     - Now: row power_margin (supply bench, 16 codes at tt). Record: supply
       power and VCASW sizing in the bias records, sections 8 and 9.
   * - 34
     - The records behind the pending margins were one set of nearby match
       points with the first snubber, one sentence did not hold, the
       datasheet tables were older than the CI run, and review figures
       rested on a superseded design.
     - medium
     - The records are run again on the final design, the README's results
       table and the datasheet's tables are written by doc/tables.py from
       the CI run's report.json in one call, and the history of earlier
       designs stands in the design failures, section 13.
     - Now: tests/test_tables.py on the report reader. Record: the records
       themselves, each naming its run, and the marks "record of an earlier
       design" in this table.
   * - 35
     - The documents claimed the gain settled at READY, and a power-down
       current without its CLK and IREF conditions.
     - medium
     - The README and datasheet say what row ready_gain binds, and the CLK
       and IREF conditions of power-down.
     - None: no row binds the gain at READY.
