.. ===========================================================================
.. failures.rst    Design failures met on the way, with cause and fix
.. ===========================================================================

=======================
SCULL design failures
=======================

Each note below is a failure seen in simulation or sign-off, with its cause
and the fix that was made. Notes 1.1 to 1.5, 2.1 to 2.3 and section 4 come
from block testbenches run while the first cut was sized, which are not
kept in the repository. Section 3 comes from the benches in benches/. The
later notes of sections 1 and 2 and sections 5 and 6 were met while the
first cut was repaired and the core drawn, and sections 7 to 9 while the
model, the logic bench, the flow and the records were built, in the benches
named or in scratch copies of them.

1. Bias
=======

1.1 An nfet source follower cannot drive VCAS
   A follower on nfet_01v8 holding about 1.05 V needs its gate near 1.9 V,
   because body effect raises its Vgs to 0.8 to 0.9 V, and that is above the
   1.62 V supply. VCAS came instead from a 20-fold copy of the VCAS_REF
   stack fed by a pfet mirror of about 0.5 mA. It tracked VCAS_REF within 2
   to 8 mV over the five corners, and dipped 110 to 165 mV for about 70 ns
   when four signal lines connected, while VCAS_REF and the mirror gate
   moved by less than 1 mV. The switched lines now charge from VCASW, and
   VCAS is a 2-fold copy (note 10.1).

1.2 Multi-finger nfets of 0.42 um fingers leave the model bins
   An nfet of w = 6.72 um in 16 fingers stopped with "u0 is not positive",
   and one of 8 fingers gave wrong currents. The stacks are repeated as
   single-finger instances.

1.3 The open IREF switch leaked at ff_hot
   A 0.15 um pfet in the series switch leaked 0.87 uA into the pin at ff_hot.
   Lengthening the pfet to 0.35 um and the nfet to 0.5 um cut it to 18 pA.

1.4 The IREF switch dropped too much at ss_cold
   With the mirror gate at 0.86 V the switch nfet has no overdrive left. The
   transmission gate's pfet was widened to 48 um. The IREF pin then sits at
   1.26 V at ss_cold, and the system reference must comply to that voltage.

1.5 The VDDA feed resonance passed a Q of 2 at ff
   With eight damped sections (55 pF behind 5.8 Ohm) the resonance of the
   1 nH feed with the VDDA decoupling peaked at 2.14 times sqrt(1 nH / 50 pF)
   at ff, where the MIM capacitance is low. A ninth section (62 pF behind 5.2
   Ohm) brings it to 1.97 at ff and 1.79 at tt.

1.6 A standard pfet switch still dropped too much
   A pfet_01v8 of 40 um with its n-well on the pin, so without body effect,
   dropped 0.34 V at ss_cold, because its threshold is near the mirror
   node's voltage. The switch is a pfet_01v8_lvt.

1.7 The lvt switch leaked at ff_hot
   At 0.35 um long the open lvt switch leaked 3.5 to 6.4 uA with the whole
   supply across it. At 1 um it leaks 0.15 uA in the standby bench, and the
   drop on stays under 70 mV.

1.8 The bench reference ran out of headroom
   The first-cut reference, a 20/2 um pfet_01v8 mirror, needed 1.57 V of
   source-gate voltage at tt and was forced to its rail at ss_cold. A wider
   simple mirror still gave 98.8 to 99.4 uA, because its two drains sat at
   different voltages. The fixtures now use a low-voltage cascode pfet
   mirror.

1.9 The mirror lost its replica when the cascodes grew
   Lengthening the unit cascodes to 0.25 um (note 2.4) left the reference
   cascode and the VCAS stacks at 0.15 um, so the units' drains sat below
   the reference's and the VDDA current fell from 5.20 to 4.94 mA at tt.
   The reference cascode, the VCAS_REF diode and the twenty VCAS diodes are
   now 0.25 um long too.

1.10 The units carry 6% less than 48·IREF
   The bias bench gives a ratio of 0.94 at tt. The source coil's model
   puts its series resistance (about 1.07 Ohm, wL/10) in the DC path too,
   so the units' common source sits 4.9 mV above VSS while the reference
   device's source does not. With the coil shorted by a 0 V source in a
   scratch copy of the bench, the ratio is 1.013. This is left as it is,
   because a real coil's DC resistance is lower than its series loss at
   2.44 GHz, and the power and gain rows hold with it.

1.11 The VDUMP feed was three times its label
   The first VDUMP feed was one res_high_po of w = 16 um and l = 0.35 um,
   labelled 10 Ohm. The head resistance of a short poly resistor dominates,
   and the kit's model gave 33.5 Ohm, and w = 16 um is no kit width. The feed
   is now three res_high_po of w = 5.73 um and l = 0.5 um in parallel, about
   33 Ohm, which the gain law accepts (steps bench, feed bench).

1.12 A stronger VCASW copy drifted from VCAS
   The pfet of the VCASW copy was widened for twice the current without
   more replica stacks, and VCASW rose by 0.18 V. The stacks must scale with
   the current, and the copy was kept at 0.5 mA with 20 stacks.

2. Core
=======

2.1 The steering pfet could not pass VCAS at ss_cold
   With its body on VDDA, \|Vtp\| reaches about 1.06 V, so a 16 um pfet passing
   1.0 V measured 13.8 kOhm and the line took about 800 ns to settle. The
   pass pfets are 128 um (64 fingers of 2 um), about 1.9 kOhm at ss_cold.

2.2 A 10 kOhm gate line settled too slowly
   With its 2 pF decap a 10 kOhm line needs 85 ns to reach 2% even from an
   ideal driver, which leaves nothing of the 100 ns budget after the code is
   applied. The gate resistors are 4.7 kOhm (about 40 ns at tt, 78 ns at
   ss_cold with VCAS at 1.0 V).

2.3 One pfet geometry warned on every model load
   pfet_01v8 of w = 4 um in two fingers printed "A2 larger than 1" and
   "Pdibl2 negative". The local inverters use one finger of 4 um.

2.4 The gain law was compressed
   At tt code 3 lay 1.42 dB above 20·log10(4/16), and the last step was
   0.40 dB against 0.56 dB. The active signal cascodes' output conductance
   loads the tank, by about 2 kOhm at code 15 and four times less at code
   3. Lengthening the signal and dump cascodes from 0.15 to 0.25 um took
   code 3 to 0.64 dB and the last step to 0.50 dB at tt (steps bench), and
   0.20 um gave 0.99 dB and 0.45 dB.

2.5 Applying the code starved the units
   A dump line fell in about 1 ns while its signal line rose slowly through
   the pass pfet, so for 20 to 30 ns a unit had both cascodes off and the
   VDDA current fell to 15 to 26% of final (codestep bench on the first-cut
   core). The dump pull-down now has a series nfet gated by the slice's
   signal line.

2.6 A strong series nfet still let the current dip by 14%
   With a 2/0.15 um series nfet the dump line fell as soon as the signal
   line passed the nfet's threshold, and at the crossing both cascode gates
   sat about 0.1 V under VCAS. The units' drains fell by 50 mV, and the
   0.15 um input devices, whose output conductance is high, lost 14% of
   their current. A weak 0.42/1 um series nfet lets the dump line fall
   slowly until the signal line is near VCAS. The dip from 5 ns after the
   edge is now 1 to 2%, and the gain settles within 1% in 61 to 110 ns
   (codestep bench on the extracted core at the five corners), against 41
   to 71 ns for the first-cut core at tt, ss_cold and ff_hot.

2.7 The kit's corner shift depends on the instance's width
   At ff_cold one nfet of w = 24 um in 12 fingers carried 51.8 uA at 0.7 V
   on the gate, while twelve single 2 um fingers carried 59.3 uA. At tt the
   two agree exactly. The kit's model scales the corner's threshold shift
   (delvto) with 1/w of the instance, so a device written with nf sees the
   shift of a wide device and its fingers as separate instances that of a
   narrow one. Magic extracts every finger as its own device, and the
   folded netlist writes each device back in the schematic's nf form, so
   the folded extraction and the schematic agree. The per-finger extraction
   ran the supply bench at code 15 at ff_cold at 11.45 mW, against 10.70 mW
   folded.

2.8 The falling signal line was too slow with the first guard
   The mirror-image guard on each signal-line pull-down was first the
   0.42/1 um nfet of the dump side. It let a signal line fall by only about
   4 mV/ns, so the tank took 126 ns to settle from code 15 to 0 and the gain
   was 0.264 dB short at READY at ss_hot (macro bench, schematic core). Both
   guards are now 0.6/0.5 um, and the shortfall fell to 0.04 dB.

2.9 Slice 4's gate line compressed code 15
   With the dump drains on VDUMP, codes 0 to 7 still lay 0.55 dB above the
   law at ff_cold, and codes 8 to 15 only 0.24 dB (steps bench, extracted
   core). Eight cascodes feed their gate-drain current into slice 4's line,
   whose 2 pF decap is 33 Ohm at 2.44 GHz, so that line moved with TANK.
   With 4 pF the worst error fell to 0.28 dB and with 8 pF to 0.20 dB. The
   decap is 4 pF, and the line's resistor is 2.35 kOhm instead of 4.7 kOhm,
   because at 4.7 kOhm the tank took 126 ns instead of 82 ns to settle at
   ss_cold (codestep bench).

2.10 The steering drivers draw a VDDA spike at a code step
   The codestep bench found the VDDA current 17 to 35% off final within
   2.3 ns of a code step, while it stays within 8% from 5 ns on. The spike
   follows the STEER edge, because each dump pass pfet has its gate on STEER
   and its n-well on VDDA, and the fast local inverter charges the signal
   pass gate from VDDA. A slow inverter pair that drives both pass gates
   together meets 10% on the schematic core and is not drawn yet
   (doc/margin_attempts.rst section 2).

3. Macro and benches
====================

3.1 The sequencer supply had no decoupling
   VDDD reached the cells only through the 1 nH bench feed, so every CLK
   edge rang the supply and the macro bench took small steps. A damped VDDD
   decoupling block, scull_seqdecap (5 pF direct, 8.1 pF behind 15.7 Ohm,
   Q about 1.6 with the feed in an ideal-element estimate), was added. In a
   0.4 us run of the macro, ideal capacitors of a similar size on VDDD cut
   the time from 37 s to 25 s.

3.2 The macro bench ran for 5.4 minutes at tt
   A sign-off option of reltol = 1e-4 and a 16-point tone over 55 ns made
   26,000 steps. The option was dropped and the tone cut to 8 points over
   25 ns, so the run takes about 2 minutes at tt and ss_cold and 3.6 minutes
   at ff_cold, as ngspice reports its analysis time.

3.3 A sine source does not set the step
   In a test circuit of a source, a coil and a tank, a SIN tone of 1 mV did
   not limit the step, and a 50 ns tone window got five time points. The tone is a piecewise-linear sine repeated from its
   start, whose breakpoints set the step only while it runs.

3.4 The temp instance parameter did not set the source noise temperature
   With temp = 16.85 on the source resistor, the noise figure of a 6.02 dB
   pad read 6.39 dB, as if the resistor were near 316 K. The noise bench
   reads the circuit temperature from the resistor and sets dtemp so that
   the source is at 290 K at every corner. The test case
   tests/cases/attenuator_noise.sp checks this at 85 C.

3.5 The supply bench misses its CPU budget
   The 16 wake-ups of the first cut's supply bench took about 11 minutes at
   tt on one thread, because every CLK edge costs some 80 time steps of the
   whole macro. The power row now runs the bench once for each code, 16 runs
   in parallel, and each took about 80 s on the extracted core in the
   sign-off run, still over the budget of 1 minute a code.

3.6 A trapezoidal step across a CLK edge restarted the sequencer
   At one crossing of the ranges the default trapezoidal rule took a 0.6 ns
   step across a CLK edge, and sync_first, whose D is tied high, fell to 0.
   The sequencer restarted with EN high and wake_us read 1.80 us. Every
   transient that runs the sequencer now uses Gear integration, and the
   macro and supply scripts refuse a run in which READY rises more than
   once.

3.7 The output match held only at tt
   S22 in band was -9.7 dB at tt, -5.4 dB at ss and -3.8 dB at ff. The
   MIM capacitor corner of about 11% moved the tank's reactance, and the
   coil's Q of 10 left too little bandwidth. A 0.81 kOhm resistor across
   the tank now holds its Q near 5, for about 2 dB of S21. With Ct at 0.10
   pF and Cm at 0.61 pF, S22 was -10.2 dB or better at every corner on the
   schematic core with its estimated wiring. Note 5.9 gives the retuning for
   the drawn core.

3.8 The coil model failed to parse in sign-off runs
   Parameter lines inside scull_coil broke ngspice when the subcircuit was
   defined twice, as sign-off does once for the cell and once inside
   scull_tank. The coil's values are now global functions written into the
   element values.

3.9 A swept coil scale was refused
   signoff sim refuses an --at parameter that the deck does not use. The
   sparam deck records coil_srf_scale with a .csparam and prints it.

3.10 The sp sweep stopped short of 20 GHz
   ngspice's sp dec sweep stops one point short of its end frequency
   (19.95 GHz for 20 GHz), where ac dec ends on it. The wide sweep runs to
   21 GHz and only points up to 20 GHz are judged.

3.11 A 64-point tone doubled the macro run
   ngspice restarts with a small step after every breakpoint of a
   piecewise-linear source, so the 64-point tone over 26 ns took 328 s at
   tt instead of 157 s. The tone gain is now taken over 6 cycles from 4 ns
   after the tone starts, and reads the same within 0.005 dB.

3.12 Scratch decks disagreed with sign-off
   signoff runs ngspice with ngbehavior=hsa. A copy of a deck run directly
   without it read the code-0 error 0.05 dB and the tank settling about 10%
   differently. Scratch runs set it in a .spiceinit beside the deck, and
   every recorded figure comes from signoff sim.

4. Sequencer
============

4.1 READY had a weak driver
   abc mapped READY onto an and2_0 whose output also fed logic inside. The
   synthesis script now moves every output port onto an internal net and
   buffers it with buf_2, and stops if any output is not driven by a buf_2.

4.2 READY outlasted BIAS_EN when EN fell
   At tt READY crossed mid-rail 58 ps after BIAS_EN, because its path had one
   gate more after the register clear. EN was added to the READY gate, so
   READY now falls 44 to 81 ps ahead of BIAS_EN over the three process
   corners. This order is a gate-delay margin, not a logical guarantee.

4.3 A coarse maximum step flipped flops at ff
   In a transistor run of the sequencer alone with a 250 ps maximum step,
   several flops changed together on one edge and READY came after four
   cycles with a wrong STEER. With 100 ps or less the run is correct. The
   macro benches set no global limit, and their READY time and gain were
   checked against the expected count and the S-parameter gain at each
   corner that was run.

5. Layout
=========

5.1 Via rows between the cascode strips
   The 0.25 um cascodes have a strip pitch of 0.54 um, not that of the 0.15
   um units, and the script's via rows landed between strips (1,344 met1.2
   errors). The pitch is now set for each device.

5.2 Drive nets open at the resistors
   The lower contact of the res_high_po generator lies 1.82 to 3.93 um below
   its centre, and the via stacks missed it. They now land 2.3 um below the
   centre.

5.3 A Tcl procedure hid a Magic command
   A procedure named port hid Magic's own port command, which then failed
   with "wrong # args". It was renamed.

5.4 Single-finger devices are not centred
   A one-finger nfet drawn without a bottom gate contact has its strips
   w/2 + 0.155 um below its centre. The offsets are in the script.

5.5 A via on the channel of the series nfet
   Tcl's integer division made 1/2 equal 0, and a via landed on the series
   nfet's channel. The script divides by 2.0.

5.6 psdm.1 at the series nfet's ring
   The wider series nfet's ring came 0.375 um from its neighbour's implant,
   against 0.38 um. Only the KLayout deck reported it. The nfet was moved
   0.3 um.

5.7 The unfolded extraction timed out the macro bench
   With every finger as its own device (1,189 devices in the core), the
   macro bench passed its 15 minutes at ff_cold. The folded netlist runs it
   in 291 s against 245 s for the schematic.

5.8 The extracted core oscillated at 10 GHz
   Each cascode's metal1 strips ran the whole finger, so its drain and
   source strips and bars coupled by 5.1 fF. A cascode with drain-source
   capacitance and a capacitive source node is a negative conductance at
   its drain, of about ω²·Cds·Cs/gm, and the sixteen signal cascodes gave
   Rollett K of -6.5 at 10 GHz at tt, with S22 above 1 from 8 GHz (sparam
   bench on the extracted core). With the coupling caps between TANK and
   the unit drains removed from the netlist, K was 12, and with them
   halved 8.9. The cascodes' metal1 strips now cover half of each finger,
   source above and drain below, which gives 3.3 fF and K of 5.7 or more.

5.9 The extracted core detuned the output match
   The drawn core puts 126 fF at TANK, against the 60 fF of the first
   estimate, so S22 at ss rose to -7.4 dB. Ct was cut from 0.10 to 0.03 pF
   and Cm kept at 0.61 pF, after a sweep of both on the extracted core,
   which gives S22 of -10.4 dB or better at every corner.

5.10 The drawn core was an active port at TANK without the damping resistor
   The review found S22 above 0 dB near 9 GHz with Rd removed. A probe of the
   core's admittance at TANK (tank and match removed, gate-line run
   estimates in place) read -2.0 mS at 14 GHz at code 15 (tt, extracted
   core). With the extracted capacitances between TANK and the unit drains
   removed it was +0.15 mS, and with them scaled to 0.7, 0.5 and 0.3 it was
   -1.39, -0.95 and -0.50 mS. A 12-finger cascode from the kit's generator
   couples its drain to its source by 0.148 fF a finger through the
   contacted strips alone, and contacts on half of each finger and bars
   moved off the device left 1.48 fF of the 2.28 fF. A longer cascode (0.35
   and 0.5 um) gave -1.35 and -0.95 mS, a shorter one was worse, and a
   smaller unit drain was worse too (schematic core, unit-drain junctions
   removed: -0.28 against -0.12 mS). The core's TANK now leaves through an
   11.5 Ohm n-diffusion resistor, which turns the cascodes' 0.3 pF output
   into loss above the band, with the coupling cut to 2.43 fF by half
   contacts and a trimmed bus. The core's conductance is then positive
   from 0.1 to 20 GHz at every corner (sparam bench, g_tank_min_ms), and
   the resistor costs about 0.3 mS of loss at 2.44 GHz.

5.11 The input port was active near 20 GHz
   With every coil given its winding capacitance, Ls made the source
   degeneration capacitive above about 17 GHz, and S11 reached +0.01 dB
   there (sparam bench, K of -187 at 20 GHz at ss_hot). A 50 Ohm and 0.2 pF
   snubber on SRC in scull_decap held K above 5 to 20 GHz for 0.006 dB of
   noise figure, but not with every coil's self-resonance 30% lower, where
   K fell to -430 at ss_hot_low_rc. The snubber is now 25 Ohm and 0.4 pF,
   for 0.008 dB more noise figure at ss_hot, and that case still shows K
   below 1 near 20 GHz at four crossings (doc/crossings.rst section 5).

5.12 A match solved on the schematic core failed on the drawn core
   Lg 9.2 nH and Ls 0.5 nH gave S11 of -22 dB on the schematic core but
   -9.4 dB on the extracted one, with NF of 3.16 dB at ss_hot. The extracted
   RFG bus adds 71 fF to VSS and 34 fF to SRC. The match was solved again on
   the extracted core (doc/margin_attempts.rst section 1.1).

6. Sign-off
===========

6.1 A fault run reruns the whole specification
   ``signoff run signoff/scull.toml --only faults`` ran the clean copy of
   every row as well as the faulted row, which took 1,063 s with two jobs,
   and it starts eight jobs unless told otherwise. Fault checks while
   working were run with -j 2.

7. Model
========

7.1 A 1 F bias tee quantised the port currents
   The model bench first held TANK at AC ground through a 1 F capacitor.
   At 2.44 GHz its admittance is 1.5e10 S, so the port current came out as
   the difference of two node voltages 1e-13 V apart, and the tank's
   admittance read in steps of 3.8 uS (one part in 1,400). A rounding of
   that size would be about 3% of the input stage's reverse admittance Y12
   (0.13 mS at code 15 and 2.44 GHz). The tee capacitors are now 1 uF, whose 65 uOhm is
   negligible against the ports, and the tank's admittance no longer shows
   steps.

7.2 Icarus functions take no outputs
   The first model passed complex numbers through tasks and through
   functions with output arguments, which Icarus 13 refuses inside a
   function. Each complex operation now has a function for its real part and
   one for its imaginary part, and the equations call those.

7.3 The model misses the dump current through VDDA
   The model's S21 at code 0 lies 2.1 to 2.5 dB above the transistors', and
   its noise figure at code 5 0.14 to 0.19 dB under them (model bench, five
   corners), while code 15 agrees within 0.02 dB. The input stage is
   measured with TANK at AC ground, so the current that the dumping units
   return into VDDA never reaches TANK through Ld as it does in the whole
   circuit. Code 15 dumps nothing, so the row is unaffected. Taking VDDA as
   a third port of both decks would need the correlation of two noise
   currents, which ngspice's .noise does not give, so the error is printed
   beside the row instead.

7.4 The model's tank deck put the VDUMP decap on the supply
   The tank deck tied VDUMP to VDDA, so its 25 pF sat straight on VDDA, and
   the model erred by 0.093 dB at code 15 and 0.187 dB at code 0 at tt
   (schematic core). VDUMP now has its own node there.

8. Logic and flow
=================

8.1 A false READY without BIAS_EN in the register-state bench
   With deposited register states the logic bench counted 285 cases of
   READY high while BIAS_EN was low on the clean RTL. READY and BIAS_EN both
   follow bias_on through separate assignments, and Icarus updated BIAS_EN
   first within the same time step. The check now samples 1 ps after any
   change.

8.2 The logic bench took 24.5 s behind the model
   The random register states ran 312 us of simulated time with the model
   behind them, which recomputed its figures every nanosecond. The states
   moved to a testbench of their own without the model, and the model now
   recomputes a code's figures only when STEER changes.

8.3 An edge count read READY before the edge
   Reading READY straight after @(posedge CLK) saw the value from before the
   edge, so a wake-up counted 20 edges instead of 19. The bench samples 1 ns
   after the edge.

8.4 The platform's port buffer slowed EN
   The flow's first run took a delay cell (clkdlybuf4s15_1) as every port
   buffer, which gave EN a 0.71 ns edge into 13 loads at the slow corner.
   The flow is now given sky130_fd_sc_hd__buf_2, the synthesis netlist's
   own port buffer.

8.5 Outer make settings overrode the flow's corners
   A variable set on an outer make's command line (CORNERS=tt) reaches the
   flow's make through MAKEFLAGS and overrides its configuration, and the
   project's Makefile defines CORNERS for its datasheet target. flow/flow.sh
   drops MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow.

8.6 No worst slack for one corner
   The OpenROAD build here has no -corner option on report_worst_slack, so
   flow/corner_slack.tcl takes each corner's worst path with
   find_timing_paths -corner.

9. Records
==========

9.1 The two-tone floor hid the products
   At ngspice's default reltol of 1e-3 the empty bins of the IIP3 run sat
   near -90 dBm, and the lower product moved by 0.5 dB with the step. With
   reltol of 1e-5 the floor fell to -109 dBm, and steps of 2.5 and 5 ps
   agreed within 0.01 dB.

9.2 Linear interpolation misread the products
   ngspice's time points slip against any fixed grid where it shortens a
   step, and linear interpolation onto a 5 ps grid put a product at -75 dBc
   0.9 dB off and read a slope of 3.10. A cubic spline onto a 2.5 ps grid is
   within 0.01 dB.

9.3 A swept level must appear in braces
   signoff sim refused an --at parameter that the deck used only inside a
   longer expression. The IIP3 deck sets .param pin_level = {pin_dbm}.

10. Input stability
===================

10.1 The SRC snubber did not hold a lower self-resonance
   With every coil's self-resonance 30% lower, the magnitude of S11 stayed
   above 1 from about 12.6 to 22 GHz at every code at ss_hot_low_rc (1.0046
   at 15.9 GHz, K of -142 at 20 GHz at code 0), and mu fell to -1.04 at
   ff_cold (sparam bench). Above about 11 GHz (an estimate) Ls resonates
   with the capacitance at SRC, so the degeneration turns capacitive and the gate
   shows a negative resistance. The snubber's capacitor adds to that
   capacitance, so a larger one gained little (0.8 pF reached 0.993 and cost
   0.2 dB of S21). The SRC snubber was replaced by 50 Ohm and 0.07 pF from
   RFIN to VSS, which loads the port where the gate's negative resistance
   is seen through Lg's winding capacitance. K and mu now stay above 1 from
   1 to 20 GHz at both self-resonances, and the match was solved again
   (SCULL attempts at the open margins, section 1.4).

10.2 Codes 0 and 15 did not bound S11
   At ff_cold the worst S11 in band lay at code 8, where slice 4 steers,
   0.2 dB above codes 0 and 15 at the lower band edge (sparam bench, every
   coil's self-resonance 30% lower). A match solved on codes 0 and 15 alone
   would read that much low, so benches/match_solve.py also takes code 8.

10.3 Three stability and output figures sat at the ends of their windows
   The least core conductance at TANK lay at 0.1 GHz at code 0 (one
   cascode's output conductance, 4 to 7 uS), the least mu from 1 GHz at
   1 GHz and the largest output reflection at 0.1 GHz, where Cm blocks DC,
   at every corner and crossing, so none of them showed the margin above
   the band. The sparam bench now also prints the least conductance from 5
   to 20 GHz and the least mu from 3 to 20 GHz, each with its code and
   frequency, and rows output_margin and stability_hf_mu hold them. The
   conductance from 5 GHz still takes its least value at 5.0 GHz at code 15
   (0.68 to 1.19 mS over the five corners, 0.58 mS at ff_cold with every
   coil's self-resonance 30% lower, with the 11.5 Ohm Rs of that design),
   because it rises with frequency over that window.

11. Bias power
==============

11.1 The VCAS branch kept the current of the switched lines
   Once VCASW took the switched gate lines, VCAS still drew about 0.6 mA
   for static gates alone (slice 0's signal line and its decap), and the
   power at tt rose from 9.55 to 10.85 mW. VCAS is now a 2x copy of the
   VCAS_REF stack (8/0.5 um pfet, two stacks, about 50 uA), which holds the
   same level, and the power at tt fell to 9.86 mW at code 9 (supply bench,
   extracted core before its redraw).

11.2 A weaker VCASW slowed the code step at ss_cold
   With the VCASW copy cut to 14 and 10 stacks, the tank took 111 and
   130 ns to settle within 2% after the slowest code step at ss_cold,
   against 100 ns with 20 (codestep bench, extracted core). The pass pfets
   are near threshold there, so every mV that VCASW sags costs drive. Three
   times the VCASW decap gained under 1 ns. VCASW keeps 20 stacks.

11.3 The code-step excursion rose in percent with the VCAS cut
   The drivers' spike at a code step is the same in current, but the final
   VDDA current is about 0.55 mA lower, so the excursion read 30.3%
   against 27.5% at tt and 39.4% against 35.0% at ff_hot (codestep bench,
   extracted core, drivers not yet redrawn).
   A driver that meets 10% at the old current has about 10% less margin.

12. Core redrawn with local gate decaps
=======================================

12.1 The drawn slow inverters missed the code step at ff_cold
   The slow inverter pair of 0.5 um length, drawn in every driver slice,
   held the VDDA excursion at a code step to 8.22% at ff_hot but gave
   11.62% at ff_cold (codestep bench, extracted core), where the fast
   corner's short edges outran the cancellation of the two pass gates.
   Inverters of 1 um length halve both slews and give 7.31% at ff_cold.

12.2 The longer inverter's tap ring broke psdm.1
   The slow nfet of 1 um length widened its tap ring, and its p+ implant
   came 0.375 um from those of the dump_n and signal_n nfets beside it. Both
   neighbours moved out by 0.1 um.

12.3 The local decaps' ring contacts broke mcon.2
   Each local gate decap sits with its tap ring on the ring line of the row
   below, and the contacts of both rings lay less than 0.19 um apart (1,240
   errors). The decap's ring is drawn without contacts, and its strips reach
   the row's VSS line on metal1.

12.4 Most of the drain-to-TANK coupling lies within the fingers
   A flat extraction of one signal cascode with its two bars alone gave
   1.29 fF from drain to source, against 0.40 fF when the device stayed a
   subcell, so the hierarchical test cells understated it. Quarter
   contacts, bars 0.7 um off the centre and TANK's buses kept below them
   brought the extracted core from 2.43 to 1.65 fF a unit. Bars outside the
   device, contact and metal coverage from 20 to 100% gave 1.05 to 1.9 fF
   in the test cell, so about 1.1 fF belongs to the generated fingers.

12.5 The second TANK resistor detuned the output match
   Rs was halved by a second n-diffusion resistor in parallel, whose
   junction adds capacitance at TANK, and the lower loss at TANK raised the
   tank's loaded Q. S22 reached -8.17 dB at ss_hot with the tank as it
   stood. Ct fell to a 2.6 fF trim, Rd to 0.94 kOhm and Cm to 16.8 um, and
   S22 is -10.24 dB or less at every corner (the margin attempts, section
   3.3).

12.6 The gate-decap fault no longer broke a step
   With CGS4's outside decap moved to CGS3, the local decaps still hold
   slice 4's cascode gates at RF, and every step still rose (0.25 dB at
   tt). The gain law is off by 0.91 dB at tt instead, so the fault is aimed
   at the row gain_law.

12.7 The local decaps slowed the gate lines
   The local decaps add up to 32% to a line's capacitance (0.64 pF on
   CGD4), and the tank current fell 0.46 dB short of final when READY rose
   at ss_cold (macro bench, extracted core), against 0.2 dB. Each gate
   resistor is shortened so that, with the pass pfet's 2 kOhm at ss_cold,
   its line keeps its former time constant.

12.8 The gain law widened under mismatch
   In 200 mismatch samples of the steps bench at tt on the merged design
   (redrawn core, RFIN snubber, 2x VCAS branch), 31 samples put a code more
   than 0.5 dB off the law, the worst 0.83 dB at code 0, against 13 and
   0.67 dB on the design before. The nominal code-0 error rose from 0.20 to
   0.24 dB and its sigma from 0.18 to 0.26 dB. VCAS, which alone holds
   slice 0's cascode gate, is now a copy of two small stacks instead of
   twenty, so its own offset sets slice 0's drain voltage against the other
   units' more than before. That cause is likely but was not isolated by a
   run. No row binds the law under mismatch, and the record stands in the
   crossings and mismatch records, section 6.

13. Earlier designs
===================

The figures below belong to designs that the macro has since left. They
are kept here, each with the run that made it, because the datasheet, the
README and the review table describe the design as it stands.

13.1 Power before the VCAS cut
   The design before VCASW drew 9.55 mW at tt, and with VCASW beside a VCAS
   branch of 0.6 mA it drew 10.85 mW at code 9 (supply bench, extracted
   core, CI run of that design), 85% of the rise being VCASW's standing
   current. At the same design the supply bench gave 12.82 mW with IREF at
   120 uA and 12.22 mW at 1.98 V (tt).

13.2 Bias start-up of the model bench
   In the design whose dump drains returned on VDDA, the model bench's
   startup_settle_ns put the supply current within 2% 0.27 to 0.41 us after
   BIAS_EN, inside the 16 dump cycles.

13.3 Power-down current
   The design of the first bias records drew 0.161 uA at ff_hot with EN
   low and CLK stopped (standby bench, the bias records, section 3).

13.4 Tone gain at 8 points a period
   The macro bench's first tone had 8 points a period and read 0.33 to
   0.47 dB under the .sp S21 at 2.44 GHz, from Gear's damping of the tank
   (note 3.11 and the known traps of ngspice). The 64-point tone reads
   within about 0.06 dB.

13.5 Linearity of the design before the revision
   The two-tone IIP3 (``make iip3``) ran on the extracted core of the design
   with Lg 8.5 nH, Ls 0.7 nH, Rd 0.81 kOhm and the dump drains on VDDA, at
   tt with two tones of -30 dBm at 2.44 and 2.46 GHz. The intercept fell
   from -1.94 dBm at code 0 to -3.01 dBm at code 15, while the gain rose
   from -10.22 to 15.45 dB. Code 15 at -40 dBm a tone gave -2.92 dBm, with
   the products rising 3.017 and 3.015 dB per dB. The run has not been
   repeated on the revised design.

13.6 Model errors with the dump drains on VDDA
   The model held code 15 within 0.02 dB of the transistors at the five
   corners and the eight crossings, while its S21 at code 0 lay 2.1 to
   2.5 dB above theirs and its noise figure at code 5 0.13 to 0.19 dB under
   (model bench, extracted core, the crossings record).

13.7 Sequencer without the settle count
   The flow bench's cell list, its slack (setup 22.493 ns slow, hold 0.156
   ns fast) and the EN fall order (READY 89 to 182 ps ahead of BIAS_EN,
   enfall bench at the five corners) were taken on the sequencer that
   raised READY with the gain code.

13.8 Core area before Rs and the guards
   The drawn core covered 7,562 um² before the TANK series resistor and the
   guard nfets, and 7,856 um² with one resistor of Rs, against 7,971 um² now.
