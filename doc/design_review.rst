.. ===========================================================================
.. design_review.rst    Design review findings and their coverage
.. ===========================================================================

=========================
SCULL design review table
=========================

1. Findings that held
=====================

The plan was reviewed by reading before any circuit existed, and a second
reading added two cases. Each finding that held is listed below with its fix
and the run that covers it. "Now" means the run is in the sign-off of the
first-cut schematic, "later" means the run is not built yet and its part
stands on signoff/pending.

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
     - Now: macro bench, wake_us at every corner (row wake_up). Later: a
       committed bias-only transient that prints when the mirror gate is
       within 0.3% of final at ss_cold and ss_hot.
   * - 2
     - Standby at ff_hot. A grounded mirror gate sinks IREF, so the macro
       draws 100 uA in power-down.
     - high (stretch row)
     - A series switch opens the IREF path in power-down, and the mirror gate
       and both cascode biases are clamped behind it. The bench reference is
       a pfet_01v8 mirror, so an open pin draws only leakage.
     - Now: standby bench at ff_hot, printing the VDDA, VDDD and IREF
       currents (row standby_current_stretch). Later: one wake-up at tt after
       standby.
   * - 3
     - Any code at tt. A cascoded diode reference leaves its cascode in
       triode, so the 1:48 ratio errs by 16 to 35% and power reaches 10.4 to
       12 mW.
     - medium
     - A low-voltage cascode mirror. The reference cascode takes a generated
       VCAS_REF, and the unit cascodes take a VCAS branch that tracks it.
     - Now: supply bench at tt (row power). Later: a VDDA sweep from 1.62 to
       1.98 V at tt, ss_cold and ff_hot printing the unit current over
       48·IREF.
   * - 4
     - Model agreement at code 15. A model that takes the input stage with
       TANK at AC ground misses the cascode drains, so its tank resonates
       0.3 to 0.7 GHz high.
     - high
     - The model bench takes the input stage as a two-port with a port at
       TANK, and the tank behind the same supply network.
     - Later: model bench at every corner (row model_agreement), with code 0
       printed beside it.
   * - 5
     - Code 0 at tt. Weak VDDA decoupling lets the 15 dumping units inject
       current into TANK through Ld, and the feed resonates with a Q of 35.
     - medium
     - 50 pF of direct VDDA decoupling and a 62 pF section damped by 5.2
       Ohm. An AC run of the decap block behind the feed gave |Z(VDDA)| of
       1.31 Ohm (tt) and 1.42 Ohm (ff) at 2.44 GHz, and a feed resonance near
       555 MHz whose peak is 1.79 (tt) and 1.97 (ff) times sqrt(1 nH / 50 pF).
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
     - Later: logic bench from random register states with EN high, and the
       Icarus reset test (rows logic_bench, logic_reset).
   * - 7
     - The macro bench. A global 10 ps step over the whole run takes some
       110,000 steps.
     - low
     - No global step limit. The tone is a piecewise-linear sine whose
       breakpoints set the step only while it runs, after the final-current
       window.
     - Now: macro bench at every corner. ngspice reported 121 s of analysis
       time at ss_cold on one thread in the CI run.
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
     - Later: model bench, listed on signoff/pending with this rule.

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
       so the resistor makes noise. The noise bench does not yet print the
       poly resistors' share of the noise figure, which is left for later.
