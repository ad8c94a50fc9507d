.. ===========================================================================
.. first_cut_runs.rst    Bench figures of the first cut at three corners
.. ===========================================================================

==============================
SCULL first-cut bench records
==============================

1. Runs
=======

Each bench of the first-cut schematic was run with
``signoff sim signoff/scull.toml BENCH --corner CORNERS`` at tt, ss_cold and
ff_hot, and its printed figures are recorded below. The supply bench ran at
ss_cold and ff_hot this way and at tt in the sign-off run of CI, and the
standby bench at tt and ss_cold this way and at ff_hot in that run. All
figures are from the schematic, with every block as transistors and the
sequencer as its kit-cell netlist. The steps bench also ran its 20 mismatch samples at each of
the three corners.

2. AC benches
=============

The table lists the figures of the sparam, steps and noise benches.

============================  ========  ========  ========
Figure                        tt        ss_cold   ff_hot
============================  ========  ========  ========
s21_min_db (code 15)          17.93     17.21     16.96
s11_max_db (every code)       -15.52    -15.54    -15.94
k_min (0.1 to 10 GHz)         3.59      3.69      3.51
s21_code0_db                  -5.86     -5.98     -8.35
range_db                      23.29     23.20     24.24
range_db, 20 samples          22.97     22.84     23.91
step_min_db                   0.402     0.418     0.431
step_min_db, 20 samples       0.379     0.390     0.409
code0_error_db                0.39      0.78      -0.70
code1_error_db                1.16      1.40      0.22
code2_error_db                1.35      1.54      0.50
code3_error_db                1.42      1.56      0.63
nf_max_db (code 15)           1.86      1.48      2.18
nf_code5_db                   4.38      3.68      4.90
nf_rise_db                    2.52      2.21      2.72
============================  ========  ========  ========

The mismatch lines give the least value over the samples. The code errors
are the mean in-band gain of codes 0 to 3, relative to code 15, less the
ideal 20·log10(units/16).

3. Transient benches
====================

The table lists the figures of the macro, supply and standby benches.

============================  ========  ========  ========
Figure                        tt        ss_cold   ff_hot
============================  ========  ========  ========
wake_us                       0.628     0.649     0.618
ready_us                      0.581     0.582     0.581
gain_db (tone, code 15)       17.90     17.37     17.19
idda_final_ma                 5.20      4.77      5.47
power_max_mw                  9.56      7.89      11.05
idd_ua (standby)              0.0014    0.0007    0.0109
============================  ========  ========  ========

The supply bench's 16 codes lie within 0.01 mW of each other at every corner.
The standby current at ff_hot splits into 5.3 nA of VDDA, 5.5 nA of VDDD and
0.02 nA at the IREF pin.
