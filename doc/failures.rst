.. ===========================================================================
.. failures.rst    Design failures met on the way, with cause and fix
.. ===========================================================================

=======================
SCULL design failures
=======================

Each note below is a failure seen in simulation while the first cut was
built, with its cause and the fix that was made. The notes of sections 1, 2
and 4 come from block testbenches run while each block was sized, which are
not kept in the repository. Those of section 3 come from the benches in
benches/.

1. Bias
=======

1.1 An nfet source follower cannot drive VCAS
   A follower on nfet_01v8 holding about 1.05 V needs its gate near 1.9 V,
   because body effect raises its Vgs to 0.8 to 0.9 V, and that is above the
   1.62 V supply. VCAS now comes from a 20-fold copy of the VCAS_REF stack
   fed by a pfet mirror of about 0.5 mA. It tracks VCAS_REF within 2 to 8 mV
   over the five corners, and dips 110 to 165 mV for about 70 ns when four
   signal lines connect, while VCAS_REF and the mirror gate move by less than
   1 mV.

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

2. Core
=======

2.1 The steering pfet could not pass VCAS at ss_cold
   With its body on VDDA, |Vtp| reaches about 1.06 V, so a 16 um pfet passing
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
   The 16 wake-ups of the supply bench take about 11 minutes at tt on one
   thread against a budget of 6 minutes, because every CLK edge costs some
   80 time steps of the whole macro. The run stays in CI, which has room for
   it, and the budget miss stands until the bench is made shorter.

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
