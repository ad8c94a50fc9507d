.. ===========================================================================
.. bias_runs.rst    Bias block records: IREF pin, settling, wake-up, noise
.. ===========================================================================

====================
SCULL bias records
====================

1. Design
=========

The bias block copies the reference current at the IREF pin into the 16
units at 1:48 through a low-voltage cascode mirror. The IREF path runs
through one series switch, a pfet_01v8_lvt (80 um by 1 um) in its own
n-well, which is tied to the pin. The well on the pin removes the body
effect, and the low threshold leaves overdrive with the mirror node at
0.89 V (ss_cold), where a transmission gate has none. With BIAS_EN low the
switch gate is at VDDA, the mirror gate and VCAS are grounded behind the
switch, and the pin draws only the switch's leakage.

The cascode gates take two copies of VCAS_REF, each a pfet mirror into
repeated replica stacks at the reference's current density. VCAS holds only
static gates (slice 0's signal line through its resistor, and its decap), so
it is a 2x copy of about 50 uA. VCASW charges the switched gate lines of the
steering drivers and is a 20x copy of about 0.6 mA, sized for the code step
in section 9. Both have 4 pF and sit on VCAS_REF at DC, because the stacks
run at the reference's density.

The testbenches take IREF from a low-voltage cascode pfet_01v8 mirror
(80/1 um devices under 80/0.5 um cascodes, 4 kOhm bias resistor) on its own
supply at the corner's vdd, fed by an ideal 100 uA. In a DC sweep of the
reference alone it held 100 uA within 0.1% with the pin anywhere from 0.6
to 1.1 V at ss_cold, tt and ff_hot.

2. Runs
=======

Each figure below comes from one run of the command given in its section.
The bias, standby, supply and codestep benches are part of the sign-off
configuration. Sections 3 and 4 cite the CI run of the design as committed
with this record, whose figures at every corner are written into sections
4.7 to 4.9 of the datasheet, on the extracted core (the folded extraction
of the drawn scull_core, every other block its schematic). The other decks
are records, kept out of CI because of their run time or because they carry
no row, and are run through their own configuration.

Sections 5 to 7 are records of an earlier design. They were run on the
schematic core before the guard nfets of the steering, the damped output
tank and the VCASW copy went in, with one VCAS branch of about 0.5 mA. The
commands in each section repeat every run.

3. IREF pin and reference
=========================

The bias bench steps BIAS_EN from low to high at 100 ns through the
analog-level fixture at code 0, and takes each final value as the mean from
1.6 to 1.95 us after the edge. Rows iref_headroom and iref_compliance run it
at every corner, and section 4.8 of the datasheet lists the pin voltage, the
mirror node (v(xdut.xinput.xbias.mg)), the drop across the switch, the
reference current into the pin and the units' current over 48 times that
current from the CI run.

In that run the drop stays under 70 mV at every corner, against the 0.15 V
of row iref_headroom. The pin sits from 0.83 V (ff_hot) to 0.96 V (ss_cold)
while the bias is on, inside the 0.8 to 1.0 V of row iref_compliance, so a
system reference must deliver 100 uA at up to 1.0 V. The units carry 2.6 to
5.4% less than 48·IREF at code 0, mostly because the source coil's model
puts its series resistance in the DC path (the design failures, note 1.10).
VCAS lies within 0.54 mV of VCAS_REF and VCASW within 1.02 mV at every
corner, from 1.10 V (ff_hot) to 1.16 V (ss_hot).

The standby bench pulls the open pin to the reference's supply. Its row
binds at ff_hot only, and section 4.9 of the datasheet lists its currents
there. Nearly all of the 0.164 uA is the IREF pin's 0.151 uA.

The IREF pin current is the switch's leakage with the whole supply across
it. In an operating point of the bias block alone at ff_hot, a 20 um lvt
switch 0.35 um long leaked 3.5 uA, and one 1 um long leaked 0.09 uA for a
drop of 73 mV at ss_cold, which set the length.

4. Settling after BIAS_EN
=========================

The same bias bench gives the time from the BIAS_EN edge until a node stays
within 0.3% of its final value, for the units' gate VB (behind the RC filter
and Rfeed) and for VCAS, in section 4.8 of the datasheet. In the CI run VB
settles in 257 ns (ff_cold) to 405 ns (ss_hot), VCAS in 245 to 410 ns and
the mirror node in 192 to 293 ns. ss_hot is the slowest, as the high
resistor and capacitor corner makes the filter's pole the longest there.
VCAS follows the mirror, whose final level it copies, and settles with VB,
well inside the 16 dump cycles (500 ns) that follow BIAS_EN.

5. Wake-up after standby
========================

The deck benches/bias_wake.sp runs the whole macro at code 15 with gear
integration. EN rises at 200 ns, falls at 2.6 us, and rises again at 4.6
us, with CLK running throughout. It was run with ``signoff sim
benches/bias_records.toml wake --corner tt --samples 0``. Wake-up is
counted as in the macro bench, from the EN edge until READY is high and the
VDDA current stays within 2% of its final value. The table lists both
wake-ups and the IREF pin.

=====================================  ==========  ==========
Figure                                 First       Second
=====================================  ==========  ==========
Wake-up (us)                           0.637       0.643
Final VDDA current (mA)                5.201       5.201
IREF pin after wake-up (V)             0.881       0.881
IREF current after wake-up (uA)                    99.99
=====================================  ==========  ==========

During the 2 us of standby the pin rose to 1.80 V and drew 0.7 nA. After
the second edge its current came back within 1% of its final value in 95
ns.

6. Mirror ratio over VDDA
=========================

The deck benches/bias_vdda.sp holds the bench supply of VDDA at five levels
for 3 us each, with 100 ns ramps between, while the IREF reference stays on
the corner's vdd. Each ratio is the mean over the last 1 us of its level,
taken from the transient at code 0. It was run with ``signoff sim
benches/bias_records.toml vdda --corner CORNER --samples 0``. The table
lists the units' current over 48·IREF.

========  ========  ========  ========  ========  ========  ==========
Corner    1.62 V    1.71 V    1.80 V    1.89 V    1.98 V    Spread
========  ========  ========  ========  ========  ========  ==========
tt        0.9428    0.9434    0.9439    0.9445    0.9451    0.0023
ss_cold   0.9471    0.9477    0.9484    0.9490    0.9497    0.0026
ff_hot    0.9374    0.9379    0.9385    0.9391    0.9397    0.0023
========  ========  ========  ========  ========  ========  ==========

The unit current moves by less than 0.3% over the supply range at each of
the three corners.

7. Noise of the poly resistors
==============================

The deck benches/bias_noise.sp runs .noise at code 15 as the noise bench
does, three times: with every resistor noisy, with the gate feed resistors
Rf and Rfeed made noiseless, and with every res_high_po of scull_analog made
noiseless (the gate feed, the nine gate lines and the nine VDDA damping
resistors). It was run with ``signoff sim benches/bias_records.toml
poly_noise --corner CORNER --samples 0``. Each noise figure is the highest
in band, and a share is the part of the excess noise factor (F - 1) that
the resistors named contribute.

The same deck first checks the kit's resistor. A lone res_high_po of about
2 kOhm into a noiseless 2 kOhm gives the output noise of an ideal resistor
of the same value at the corner's temperature, to within 0.1%, so the poly
resistors do make thermal noise in .noise.

=====================================  ==========  ==========
Figure                                 tt          ff_hot
=====================================  ==========  ==========
Noise figure, all noisy (dB)           2.083       2.471
Gate feed noiseless (dB)               2.031       2.405
Every poly resistor noiseless (dB)     2.030       2.404
Share of the gate feed                 3.1%        3.5%
Share of every poly resistor           3.2%        3.5%
=====================================  ==========  ==========

The gate feed costs about 0.05 to 0.07 dB of noise figure, and the other
poly resistors almost nothing, because their nodes are decoupled.

8. Supply power
===============

The supply bench wakes the whole macro to one code and takes the power
from 0.75 to 0.95 us after EN, as the sum of the VDDA, VDDD and IREF pin
currents times the supply voltage. Its reference current is set by the
deck's parameter iref_ua (100 uA unless a run sets it), and the supply by
the corner's vdd. The nominal runs are the 16 of rows power and
power_margin in the CI run. The others were run on the design as committed
with this record with ``signoff sim signoff/scull.toml supply --corner tt
--at code=0,9,15`` and ``--at iref_ua=120`` or ``--at vdd=1.98``
(extracted core). The table lists the power in mW.

===============================  ========  ========  ========  ==========
Condition at tt                  Code 0    Code 9    Code 15   Row
===============================  ========  ========  ========  ==========
IREF 100 uA, 1.80 V              9.813     9.823     9.823     ≤ 10
IREF 120 uA, 1.80 V              11.634    11.647    11.646
IREF 100 uA, 1.98 V              10.971    10.982    10.982
===============================  ========  ========  ========  ==========

Over the 16 codes at nominal conditions the power runs from 9.813 mW (code
0) to 9.824 mW, 0.18 mW inside row power_margin (datasheet, section 4.7).
The power follows IREF, because every branch of the bias and the units
copies it, and at 120 uA it rises by 19%. At 1.98 V the same currents draw
10% more, and the units and the cascode branches add about 2% through
their output conductance. Rows power and power_margin bind at the nominal
conditions only, and both extra cases stay under the 12 mW of row power.


9. VCASW sizing
===============

VCASW charges the switched gate lines at a code step, through the pass
pfets of the steering drivers. Those pfets sit near threshold at ss_cold,
so a VCASW that sags under the line current slows the step. The codestep
bench (``signoff sim signoff/scull.toml codestep --corner CORNER``,
extracted core, VCAS at 2x) was run with the VCASW copy at 10 to 28 replica
stacks, each stack with its share of the pfet mirror. These runs had the
core as it was before its redraw, with the fast inverter on each driver and
no local gate decaps. The VCASW current at
tt is scaled from the 0.61 mA of 20 stacks. The table lists the longest
time, over the four steps, for the tank current to stay within 2% of final.
The same settling bounds a gain update while READY is high, which this
sequencer does not yet make and which must complete within 200 ns of a GAIN
pin edge. About 100 to 140 ns of that is left for the lines once the
sequencer's synchronizer has run.

========  ============  ========  ========  ========  ========
Stacks    VCASW at tt   ss_cold   ss_hot    ff_hot    tt
          (mA)          (ns)      (ns)      (ns)      (ns)
========  ============  ========  ========  ========  ========
10        0.31          130.3               83.7
14        0.43          110.7     121.5     78.4
20        0.61          100.4     114.4     74.7      85.7
24        0.73          96.4
28        0.85          93.7      110.2     72.5
========  ============  ========  ========  ========  ========

Blank cells were not run. At 20 stacks ff_cold gave 60.6 ns. At ss_cold the
slowest step depends on VCASW, from 130 ns at 10 stacks to 94 ns at 28,
while at ss_hot the step from 15 to 0 changes by only 11 ns over the same
range, because there the falling signal line waits on its weak guard nfet.
Three times the VCASW decap (12 pF) moved the ss_cold figure by under 1 ns,
because the sag is set by the stacks' conductance and not by the first
charge. VCASW keeps 20 stacks. On the redrawn core, with the slow
inverter pair and the local gate decaps, the CI run gives 75 ns (ff_cold)
to 144 ns (ss_hot, step 15 to 0) for the slowest step, and 127 ns at
ss_cold. That lies past the 140 ns end of the time left for the lines at
ss_hot, where the falling signal line waits on its weak guard nfet rather
than on VCASW. Each further 4 stacks would cost about 0.22 mW at tt,
against the 0.18 mW by which the power meets row power_margin.
