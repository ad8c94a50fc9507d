.. ===========================================================================
.. margin_attempts.rst    Attempts at the design margins still missed
.. ===========================================================================

==================================
SCULL attempts at the open margins
==================================

The design margins of signoff/scull.toml that are still missed are listed
in signoff/pending with their best figures. Sections 2 and 3 also keep
the runs that drew the code step and Rs. Each attempt below was one
``signoff sim`` run of the bench named, on a scratch copy of the project
with the change applied, on the extracted core with its fingers folded and
every other block its schematic. The scratch copies are not kept. Section 1
covers the runs that chose the input match and the tank, section 2 the
code step, and section 3 the TANK series resistor and the tank of the
redrawn core.

1. S21, S11 and noise figure
============================

1.1 Input match
---------------

With the winding capacitance of every coil in place, the input match that
was solved on the schematic core (Lg 9.2 nH, Ls 0.5 nH) gave S11 of -9.4 dB
and NF of 3.16 dB at ss_hot on the extracted core. The extracted RFG bus
adds 71 fF to VSS and 34 fF to SRC. Lg and Ls were scanned at ss_hot, with
the tank as it then stood (Rd 0.81 kOhm, Cm 0.61 pF). S11 is the worst over
the band and every code, NF the worst in band at code 15.

The scan is given below.

=======  =======  ========  =========  =======
Lg (nH)  Ls (nH)  S11 (dB)  S21 (dB)   NF (dB)
=======  =======  ========  =========  =======
6.5      0.3      -9.04     16.54      2.562
7.0      0.4      -12.15    15.97      2.637
7.5      0.4      -14.17    15.85      2.700
7.5      0.5      -16.18    15.37      2.745
8.0      0.5      -15.43    15.20      2.836
8.0      0.7      -21.64    14.37      2.932
8.5      0.7      -15.87    14.19      3.046
9.0      0.5      -10.24    14.68      3.098
=======  =======  ========  =========  =======

S11 of -15 dB needs Ls of about 0.45 nH or more, and every step of Ls costs
noise figure and gain. A gate-source capacitor was also swept at ss_hot
(0, 0.15 and 0.3 pF), each with the match searched again for S11, and it
raised NF at code 15, so it was not adopted. The sweep was run again on the
design as committed with this document, by ``python3 benches/noise_sweep.py
--schematic`` (make noise_sweep without the extraction), on the schematic
of scull_core with every other block its schematic, because the folded
extraction numbers its devices and the script groups the noise
contributions by device name. The shares are of the excess noise power at
2.44 GHz.

The sweep is given below.

========  =======  =======  ========  ==========  =========  ========  ===========  =============
Cgs (pF)  Lg (nH)  Ls (nH)  S11 (dB)  NF 15 (dB)  NF 5 (dB)  Lg share  Input share  Cascode share
========  =======  =======  ========  ==========  =========  ========  ===========  =============
0         6.40     0.34     -21.2     3.059       5.188      0.55      0.23         0.16
0.15      5.60     0.62     -23.1     3.270       6.576      0.40      0.32         0.21
0.3       5.50     1.10     -14.9     4.207       8.793      0.27      0.39         0.25
========  =======  =======  ========  ==========  =========  ========  ===========  =============

The capacitor lowers the share of Lg's loss, but the input devices' and
cascodes' noise, referred through the lower transconductance of the stage,
grows faster, and NF at code 15 rises by 0.21 and 1.15 dB. The schematic
core lacks the extracted RFG bus, so its match and NF differ from those of
the extracted core in section 1.4.

1.2 Tank and match
------------------

S22 must stay at most -10 dB over the MIM corners. A lossless L-match
around a coil of Q 10 has a loaded Q of about 5, which tolerates about 3.3%
of detuning, while the MIM corners move the tank by about 4.5% and half the
band adds 1.7%. A match without the broadband resistor Rd gave S22 of
-7.5 dB at ss_cold and -4.6 dB at ff_hot, with S21 of 15.9 dB at ff_hot
(schematic core). Rd therefore stays, and its value and Cm were scanned on
the extracted core with Lg 7.5 nH, Ls 0.45 nH and the SRC snubber. The
worst S21 and S22 over the five corners are given below.

=========  =======  ==============  ==============
Rd (kOhm)  Cm (um)  S21 worst (dB)  S22 worst (dB)
=========  =======  ==============  ==============
0.81       16.5     15.51           -9.19
0.81       17.31    15.56           -10.30
1.1        16.9     16.02           -10.18
1.1        17.31    15.91           -9.20
1.3        16.9     16.18           -9.65
1.5        16.5     16.41           -9.18
1.5        16.9     16.30           -9.25
=========  =======  ==============  ==============

1.3 Three attempts at the last tenth of a decibel
-------------------------------------------------

From the adopted point (Lg 7.5 nH, Ls 0.45 nH, Rd 1.1 kOhm, Cm 16.9 um)
three neighbours were run at the corners that bind. These runs had the
first SRC snubber (50 Ohm and 0.2 pF). The final snubber (25 Ohm and
0.4 pF) moved NF at ss_hot by +0.008 dB, S11 at ff_hot by -0.12 dB and S21
at ff_hot by -0.05 dB, and signoff/pending gives the figures of the CI run. Every attempt misses at
least one of the three targets. S11 is missed by 0.36 to 1.44 dB (the last
row), S21 at ss_hot by 0.26 to 0.38 dB and NF by up to 0.017 dB.

The attempts are given below.

======================================  ==========  ==========  ==========  =========
Point                                   S21 ss_hot  S21 ff_hot  S11 ff_hot  NF ss_hot
======================================  ==========  ==========  ==========  =========
Adopted                                 16.22       16.49       -14.26      2.708
Ls 0.47                                 16.12       16.38       -14.64      2.717
Lg 7.4, Ls 0.47, Rd 1.2 kOhm, Cm 16.85  16.24       16.50       -14.17      2.701
Lg 7.3, Ls 0.46                         16.22       16.45       -13.56      2.684
======================================  ==========  ==========  ==========  =========

S21 and S11 are in dB, NF in dB, inductances in nH and Cm in um.

The third row also gave S22 of -9.98 dB at ss_hot. S21 at ss_hot stays near
16.2 dB in every attempt, because Rd must hold the loaded Q for S22. A
larger S21 at that corner needs a match that is broadband by construction
(a second resonator, with a second coil) or more transconductance.

1.4 Damping for a lower self-resonance, and the match re-solved
---------------------------------------------------------------

With every coil's self-resonance 30% lower (coil_srf_scale = 0.7), the SRC
snubber of 25 Ohm and 0.4 pF left the magnitude of S11 above 1 from about
12.6 to 22 GHz at the crossing ss_hot_low_rc, the worst. The damping
candidates were run there with Lg 7.5 nH and Ls 0.45 nH. The magnitude of
S11 is the largest from 1 to 25 GHz at codes 0 and 15, from a scratch copy
of the sparam deck that sweeps those codes alone, and NF is the noise
bench's figure at ss_hot with the nominal coils. Every part is a kit device
unless it is marked ideal.

The candidates are compared below.

==================================================  ==============  ==============
Damping                                             Largest S11     NF ss_hot (dB)
==================================================  ==============  ==============
None                                                1.0153          2.700
SRC, 25 Ohm and 0.4 pF (previous)                   1.0046          2.716
SRC, 25 Ohm and 0.8 pF                              0.9931          2.737
SRC 25 Ohm and 0.4 pF with RFIN 50 Ohm and 0.05 pF  0.9890          2.737
RFIN, 50 Ohm and 0.07 pF (adopted)                  0.9833          2.738
RFIN, 50 Ohm and 0.1 pF, ideal                      0.9507          2.747
==================================================  ==============  ==============

A larger SRC snubber gains little, because its capacitor adds to the
capacitance that Ls resonates with, and it costs S21 (15.93 dB at code 15
at the crossing with 0.8 pF, against 16.11 dB with the adopted snubber). A
snubber at RFIN loads the port, where the gate's negative resistance is
seen through Lg's winding capacitance, and it costs no S21. It was adopted
and the SRC snubber was removed. With every self-resonance 40% lower the
largest magnitude of S11 at the crossing reaches 0.9990, and with all of
them 30% higher 0.9379, so the adopted snubber holds to about 40% below the
fitted self-resonances.

Its shunt capacitance moves the match, so Lg and Ls were solved again with
benches/match_solve.py (make match_solve). The script takes the worst S11
over codes 0, 8 and 15 and three points of the band at tt, ss_cold, ss_hot,
ff_cold and ff_hot, and NF at code 15 at ss_hot from five points. It keeps
the lowest NF among the points whose S11 is -15.25 dB or less, on a grid of
0.25 nH by 0.05 nH and then of 0.1 nH by 0.01 nH. A run takes about six
minutes with two simulations at a time.

The attempts at s11_margin and nf_margin are given below. S11 is the worst
over the band and the codes named, NF the worst in band at code 15. Every
run was on the extracted core with its fingers folded and every other block
its schematic.

======  ==============  =======  =======  =============  =========  ===================================
Number  Damping         Lg (nH)  Ls (nH)  S11 (dB)       NF ss_hot  Run
                                                         (dB)
======  ==============  =======  =======  =============  =========  ===================================
1       SRC 25 Ohm,     7.5      0.45     -14.38 ff_hot  2.716      CI run, sparam and noise benches,
        0.4 pF                                                      every code
2       SRC 25 Ohm,     7.5      0.50     -15.26 ff_hot  2.742      match_solve decks, codes 0, 8, 15
        0.4 pF
3       None            7.5      0.45     not run        2.700      noise bench
4       SRC 25 Ohm,     7.5      0.45     -14.64 ff_hot  2.737      scratch sparam deck, codes 0 and
        0.8 pF                                                      15, and noise bench
5       RFIN 50 Ohm,    7.5      0.45     -14.00 ff_hot  2.738      scratch sparam deck, codes 0 and
        0.07 pF                                                     15, and noise bench
6       RFIN 50 Ohm,    7.65     0.50     -15.36 ff_hot  2.782      sparam and noise benches, every
        0.07 pF                                                     code (adopted)
======  ==============  =======  =======  =============  =========  ===================================

Attempts 3 and 4 change the damping's topology, and the gate-source
capacitor of section 1.1 is a third structural attempt. The adopted point
meets s11_margin at every corner (-15.36 dB at ff_hot, code 8) and misses
nf_margin by 0.082 dB. Without any damping the noise figure is 2.700 dB at
the old match, and solving the match for S11 of -15 dB cost 0.026 dB with
the old damping (attempt 2 against attempt 1), so no stable input tried
here meets both rows. The adopted point also lowers S21 at ss_hot to
16.00 dB (sparam bench), against 16.16 dB before. These runs had the core
before its redraw. ``make match_solve`` on the redrawn core chose the same
Lg and Ls, and the CI run gives S11 of -15.41 dB (ff_hot) and NF of
2.769 dB (ss_hot) there.

2. VDDA current at a code step
==============================

The codestep bench steps the code 0 to 15, 15 to 0, 7 to 8 and 8 to 7 with
the bias on. The excursion of the VDDA current above and below final lies
within 2.3 ns of the edge, and from 5 ns on it is under 8% at every corner.
The spike follows the STEER edge itself: each dump pass pfet (128 um) has
its gate on STEER and its n-well on VDDA, and the local inverter drives the
signal pass pfet's gate from VDDA.

The attempts are given below (schematic core, ff_hot unless named).

============================  ==========================
Drivers                       Excursion (%)
============================  ==========================
As drawn                      29.5
Slow inverter                 15.8
Slow inverter pair            7.7, 8.6 and 7.3 (ff_hot,
                              tt and ss_cold)
============================  ==========================

The drawn inverter is 4/0.15 um (pfet) and 2/0.15 um (nfet). The slow
inverter is 1/0.5 and 0.5/0.5 um. The pair adds a second slow inverter from
steer_b that drives the dump pass gate, so both pass gates swing together
in opposite directions and their couplings into the n-well cancel.

The pair was then drawn, and the drawn core was run at every corner. With
the 0.5 um long inverters the excursion was 11.62% at ff_cold. Inverters of
1 um length (1/1 um pfet, 0.5/1 um nfet) halve the slew of both pass gates,
and they are the drawn drivers.

The runs of the drawn pair are given below (codestep bench, extracted core).
The late excursion counts from 5 ns after the edge.

=========  ==============  =============  ==============  ===============
Corner     Length (um)     Excursion (%)  Late (%)        Tank settle (ns)
=========  ==============  =============  ==============  ===============
ff_hot     0.5             8.22           5.27            80.2
tt         0.5             7.03           4.59            92.7
ss_cold    0.5             5.90           5.71            110.6
ss_hot     0.5             4.33           4.22            124.7
ff_cold    0.5             11.62          5.79            65.2
tt         1.0             4.84           4.58            99.2
ss_cold    1.0             5.71           5.71            119.8
ss_hot     1.0             4.80           4.80            134.5
ff_cold    1.0             7.31           5.77            69.6
ff_hot     1.0             5.12           3.99            85.6
=========  ==============  =============  ==============  ===============

The slower gates delay the tank's settling by up to 10 ns (ss_hot). The
local gate decaps drawn afterwards (section 3.1) add to each line's
capacitance, and with them and the final tank the excursion is 4.82% at
tt, 4.99% at ss_cold, 4.12% at ss_hot, 7.28% at ff_cold and 5.10% at
ff_hot, with the tank settling in 115.6, 136.6, 154.3, 82.2 and 101.5 ns
(codestep bench, extracted core). With the gate resistors then shortened
to keep each line's time constant, the excursion is 4.81% at tt, 5.11% at
ss_cold, 5.25% at ss_hot, 7.26% at ff_cold and 5.09% at ff_hot, with the
tank settling in 107.4, 127.8, 144.4, 75.7 and 94.4 ns. These runs had the
20x VCAS branch. With the 2x branch the final VDDA current is about
0.55 mA lower, and the CI run gives 5.32% at tt, 5.51% at ss_cold, 5.67% at
ss_hot, 8.22% at ff_cold and 5.74% at ff_hot, so row code_step is met.

3. TANK conductance and the tank of the redrawn core
====================================================

3.1 Local gate decaps and the drain coupling
--------------------------------------------

With Rs shorted, the conductance of the core at TANK (tank and match
removed) fell to -2.24 mS at 15.4 GHz at code 15 and ff_cold. The runs
below edited the folded extraction of the core directly: ideal capacitors
to VSS on the gate lines, and the 16 drain-to-TANK couplings of 2.43 fF
scaled. The figure is the least conductance from 5 to 20 GHz over every
code (sparam bench, ff_cold, Rs shorted).

The runs are given below.

=================================  ==================  ===============
Gate lines                         Drain couplings     Least G (mS)
=================================  ==================  ===============
as extracted                       2.43 fF             -2.2396
1 pF each                          2.43 fF             -0.7995
1 pF each                          none                0.0738
3 pF each                          none                0.0508
0.4 pF each                        none                0.0857
1 pF each                          0.73 fF             0.0039
0.1 pF a cascode gate              0.97 fF             -0.1661
0.1 pF a cascode gate              0.49 fF             0.0615
=================================  ==================  ===============

Both causes must go, and a local decap of about 0.1 pF a cascode is
enough once the coupling is under about 0.5 fF. With the local nfet decaps
drawn and the couplings removed from the netlist the least conductance was
0.0909 mS, and with the drawn couplings (1.65 fF a unit) -0.4708 mS.

3.2 Series resistor
-------------------

The drawn coupling of 1.65 fF a unit leaves the core negative without Rs,
so Rs was scanned on the core with its local decaps (sparam bench,
ff_cold). Lengths under 2.1 um are below the kit generator's least length
and were run on the netlist only, to choose the value.

The scan is given below.

=========  ====================  ===================================
Rs (Ohm)   Least G 5-20 GHz      G at 2.44 GHz, code 15 (mS)
=========  ====================  ===================================
0          -0.4708 (9.46 GHz)    0.2529
3.3        0.0598 (7.73 GHz)     0.2970
4.4        0.1969 (7.30 GHz)     0.3123
5.75       0.3421 (6.51 GHz)     0.3319
8.2        0.5247 (5.02 GHz)     0.3684
11.5       0.7189 (5.02 GHz)     0.4195
=========  ====================  ===================================

The least conductance lies at code 15 in every run. Two resistors of
22/2.1 um in parallel (5.7 Ohm) are drawn. With them the least conductance
from 5 to 20 GHz over every code is 0.5502 mS at tt, 0.6001 mS at ss_cold,
0.7227 mS at ss_hot, 0.4476 mS at ff_cold and 0.4919 mS at ff_hot, and
0.5031 mS at the crossing ff_cold_high_rc (sparam bench, extracted core,
final tank).

3.3 Tank
--------

The second resistor adds its junction capacitance at TANK, and with less
loss at TANK the tank's loaded Q rose, so S22 reached -8.17 dB at ss_hot.
Ct, Rd and Cm were scanned with the bench's figures s21_min_db (code 15)
and s22_max_db (every code). Ct and Cm are given by their side in um and Rd
by its length in um (res_high_po of 1.41 um width, 1.087 kOhm at 3.6 um and
0.940 kOhm at 2.95 um at tt).

The scan is given below (sparam bench, extracted core).

=======  =======  =======  =======  ==========  ==========
Ct       Rd l     Cm       Corner   S21 (dB)    S22 (dB)
=======  =======  =======  =======  ==========  ==========
3.72     3.6      16.9     tt       17.092      -13.613
3.72     3.6      16.9     ss_cold  17.393      -8.378
3.72     3.6      16.9     ss_hot   16.114      -8.1733
3.72     3.6      16.9     ff_cold  17.751      -12.663
3.72     3.6      16.9     ff_hot   16.68       -12.931
5.3      3.6      16.9     ss_hot   15.875      -6.9799
5.3      3.6      16.9     ff_cold  17.754      -15.825
2.0      3.6      16.9     ss_hot   16.257      -9.1271
2.0      3.6      16.9     ff_cold  17.657      -11.033
3.72     3.6      16.5     ss_hot   16.233      -8.955
3.72     3.6      16.5     ff_cold  17.626      -10.71
2.0      3.27     16.9     ss_hot   16.181      -9.3594
2.0      3.27     16.9     ff_cold  17.535      -11.067
1.0      3.6      16.9     ss_hot   16.298      -9.4539
1.0      3.6      16.9     ff_cold  17.619      -10.594
1.0      2.95     16.7     ss_hot   16.189      -10.524
1.0      2.95     16.7     ff_cold  17.285      -9.8583
1.0      2.95     16.8     tt       16.969      -18.487
1.0      2.95     16.8     ss_cold  17.427      -10.526
1.0      2.95     16.8     ss_hot   16.162      -10.243
1.0      2.95     16.8     ff_cold  17.326      -10.251
1.0      2.95     16.8     ff_hot   16.261      -10.434
=======  =======  =======  =======  ==========  ==========

The last point is adopted. No Cm held S22 at -10 dB at both ss_hot and
ff_cold with Rd at 1.09 kOhm, and lowering Rd to 0.94 kOhm cost 0.14 dB of
S21 at ss_hot against the same Ct (16.298 against 16.162 dB with Cm
re-solved) and 0.42 dB at ff_hot against the first point. S21 at code 15
stays under the 16.5 dB margin at ss_hot and ff_hot.

The tank scan above ran with the earlier input (the SRC snubber, Lg 7.5 nH
and Ls 0.45 nH). The adopted input of section 1.4 lowers S21 at code 15 by
about 0.16 dB at ss_hot against it.

3.4 Three attempts at s21_margin
--------------------------------

The attempts at S21 at code 15 of at least 16.5 dB are given below, each on
the extracted core with its fingers folded, the adopted input and every
other block its schematic (sparam bench). The second is the best tank of
section 3.3 that holds S22 at ss_hot, and the third removes Rs, which is
the structural change.

======  ==============================  ==========  ==========  ==============  ==================
Number  Change                          S21 ss_hot  S21 ff_hot  S22 worst (dB)  Least G, 5-20 GHz
                                        (dB)        (dB)                        (mS)
======  ==============================  ==========  ==========  ==============  ==================
1       adopted (CI run)                16.00       16.07       -10.24 ss_hot   0.466 ff_cold
2       Rd 1.09 kOhm, Ct 1.0 um,        16.30       not run     -9.45 ss_hot    not run
        Cm 16.9 um (section 3.3)
3       Rs removed, tank as adopted     16.54       not run     -7.03 ff_cold   -0.508 ff_cold,
                                                                                -0.327 ss_hot
======  ==============================  ==========  ==========  ==============  ==================

The second attempt ran with the earlier input. The third meets the margin
at ss_hot (16.79 dB at ff_cold), but the core's conductance at TANK is
negative at code 15, least at 8.7 GHz (ss_hot) and 10.0 GHz (ff_cold),
which fails output_margin, and the tank detuned by Rs's missing junctions
misses S22 at ff_cold. Rs
can go only once the drawn drain coupling is under about 0.5 fF a unit
(section 3.1), and with it gone the tank would be solved again for S22.
The third run edited a scratch copy of the core's schematic and of its
folded extraction, with TANK and the cascode drain bus as one net.

A fourth run estimated a structural cure of the coupling itself. With Rs
removed as in the third attempt, every cascode was halved to 12/0.25 um
(6 fingers) in the schematic and in the folded extraction, and the 16
drain-to-TANK couplings of the extraction were halved with them, since they
scale with the cascode's width. The least conductance of the core from 5 to
20 GHz was still -0.158 mS at ss_hot, -0.244 mS at ss_cold and -0.294 mS at
ff_cold (code 15, 9.5 to 10.9 GHz, sparam bench), so a narrower cascode
alone does not remove the need for Rs. The tank was not solved again for
the smaller output capacitance, so that run's S21 and S22 are no figures
of a design.
