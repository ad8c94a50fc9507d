.. ===========================================================================
.. crossings.rst    Bench figures at the crossings and in 200 mismatch samples
.. ===========================================================================

=========================================
SCULL crossings and mismatch records
=========================================

1. Crossings
============

The five sign-off corners pair slow transistors with 1.62 V and high
passives, and fast transistors with 1.98 V and low passives. The
specification's ranges (1.62 to 1.98 V, -40 to 85 C, and the kit's process,
resistor and capacitor corners) also allow the pairings below, and each was
run once outside CI before the corners were closed.

The crossings are listed below.

=================  =======  ======  ===========  ====================
Crossing           Process  VDDA    Temperature  Resistors, capacitors
=================  =======  ======  ===========  ====================
ss_cold_1v98       ss       1.98 V  -40 C        high
ff_hot_1v62        ff       1.62 V  85 C         low
tt_1v62            tt       1.62 V  27 C         typical
tt_1v98            tt       1.98 V  27 C         typical
tt_cold            tt       1.80 V  -40 C        typical
tt_hot             tt       1.80 V  85 C         typical
ss_hot_low_rc      ss       1.62 V  85 C         low
ff_cold_high_rc    ff       1.98 V  -40 C        high
=================  =======  ======  ===========  ====================

The last two set the passives against the transistors. ss_hot_low_rc is
the slow corner where gain and noise are worst, with the MIM capacitors
detuning the output tank upward, and ff_cold_high_rc is the stability
corner with the tank detuned downward and the bias filter at its slowest.

2. Runs
=======

``make crossings`` runs benches/crossings.py. The script writes a scratch
configuration, build/crossings/crossings.toml, with the cells and benches of
signoff/scull.toml and the crossings above as its corners, but without the
specification's rows, checks it with ``signoff validate``, and then runs

``signoff sim build/crossings/crossings.toml BENCH --corner NAME -j 1``

for the sparam, steps, noise, standby and macro benches at every crossing,
two runs at a time. The steps bench runs without mismatch samples. The
tables are written to build/crossings/figures.rst, and
``benches/crossings.py --record-only`` writes them again from the runs
already made.

Every figure below is from the schematic, with every block as transistors,
the sequencer as its kit-cell netlist and estimated wire loads, on the
design with the damped output tank (Ct of 0.10 pF, Cm of 0.60 pF and Rd of
0.81 kOhm across the 5 nH coil) and the 0.25 um signal and dump cascodes.
They were made by ``python3 benches/crossings.py``, which is what ``make
crossings`` runs. The steps bench was run again with ``--benches steps``
once the script read the bench's longer summary line, and the macro bench
at ss_cold_1v98, ff_hot_1v62, tt_1v62 and tt_1v98 was run again with
``--benches macro`` because the bias netlist was edited while those four
ran. The tables were then written with ``--record-only``. The limit column gives the
specification's row on that figure. The rows bind at the five sign-off
corners only, so at a crossing the limit is a reference and no sign-off.
Figures with no limit are printed for the record.

3. AC benches
=============

The sparam bench gives the following figures. s22_max_db is the highest S22
in band over every code, delta_max the highest magnitude of
S11·S22 - S12·S21 and mu_min the least Edwards-Sinsky mu, both from 0.1 to
10 GHz over every code.

================  =====  ============  ===========  =======  =======  =======  =======  =============  ===============
Figure            Limit  ss_cold_1v98  ff_hot_1v62  tt_1v62  tt_1v98  tt_cold  tt_hot   ss_hot_low_rc  ff_cold_high_rc
================  =====  ============  ===========  =======  =======  =======  =======  =============  ===============
s21_min_db        ≥ 10   16.69         15.33        16.06    16.23    16.66    15.8     15.23          16.9
s11_max_db        ≤ -7   -15.56        -18.25       -17.27   -16.64   -16.07   -17.45   -15.76         -17.36
s11_worst_code           0             0            0        0        0        0        0              0
s22_max_db               -10.81        -10.84       -17.16   -16.35   -16.83   -16.54   -12.56         -11.28
s22_worst_code           0             0            0        0        0        0        0              0
k_min             ≥ 1    12.53         12.71        12.59    12.96    11.7     13.63    15.11          10.54
k_worst_code             15            15           15       15       15       15       15             15
delta_max                0.9753        0.9719       0.9738   0.9738   0.9732   0.9745   0.9714         0.9757
delta_worst_code         15            15           15       15       15       15       15             15
mu_min                   1.00015       1.00009      1.00012  1.00012  1.00012  1.00012  1.00009        1.00015
mu_worst_code            15            15           15       15       15       15       15             15
mu_worst_ghz             0.1           0.1          0.1      0.1      0.1      0.1      0.1            0.1
s21_code0_db             -8.554        -10.41       -9.356   -9.251   -8.775   -9.677   -10.53         -8.301
================  =====  ============  ===========  =======  =======  =======  =======  =============  ===============

mu is least at 0.1 GHz, the lowest point of the sweep, where both ports
reflect nearly all the power and the two-port is nearly lossless. It stays
above 1 there at every crossing, with the magnitude of Delta under 1 and
K above 10.

The steps bench gives the following figures. The code errors are the mean
in-band gain of each code, relative to code 15, less the ideal
20·log10((code + 1)/16). The S21 at 2.44 GHz is interpolated in decibels
between the two band points around it (2.4371 and 2.4464 GHz).

==================  =====  ============  ===========  ========  ========  ========  ========  =============  ===============
Figure              Limit  ss_cold_1v98  ff_hot_1v62  tt_1v62   tt_1v98   tt_cold   tt_hot    ss_hot_low_rc  ff_cold_high_rc
==================  =====  ============  ===========  ========  ========  ========  ========  =============  ===============
range_db            ≥ 18   25.25         25.47        25.35     25.38     25.34     25.39     25.5           25.21
step_min_db         ≥ 0    0.5385        0.5393       0.5373    0.5385    0.537     0.5392    0.5398         0.5368
step_worst_code            14            14           14        14        14        14        14             14
code0_error_db             -1.259        -1.517       -1.38     -1.413    -1.374    -1.423    -1.545         -1.222
code1_error_db             -0.3128       -0.4222      -0.3444   -0.3748   -0.3446   -0.3796   -0.4453        -0.2768
code2_error_db             -0.03177      -0.09198     -0.03708  -0.06512  -0.03822  -0.06859  -0.1129        0.002033
code3_error_db             0.1044        0.07275      0.1137    0.08668   0.1118    0.08428   0.05214        0.1374
code4_error_db             0.1455        0.1195       0.1553    0.1325    0.1544    0.1296    0.1031         0.1736
code5_error_db             0.1911        0.1793       0.2074    0.1853    0.206     0.1832    0.1628         0.2185
code6_error_db             0.2119        0.2087       0.2312    0.2106    0.2298    0.2089    0.1929         0.2377
code7_error_db             0.2268        0.2323       0.2494    0.2297    0.2478    0.2286    0.2165         0.2517
code8_error_db             0.1175        0.09561      0.1186    0.1091    0.1197    0.1057    0.09149        0.1293
code9_error_db             0.1186        0.1041       0.1223    0.1134    0.1229    0.1107    0.09979        0.1296
code10_error_db            0.1087        0.09855      0.1129    0.1053    0.1134    0.1032    0.09476        0.1181
code11_error_db            0.1001        0.09525      0.1056    0.09892   0.1058    0.09736   0.0914         0.1085
code12_error_db            0.05946       0.05083      0.06018   0.05642   0.06053   0.05498   0.04998        0.06383
code13_error_db            0.04413       0.03947      0.04532   0.04261   0.04549   0.0417    0.03864        0.04732
code14_error_db            0.02031       0.01735      0.02048   0.01927   0.02057   0.0188    0.01724        0.02163
s21_2g44_code0_db          -8.477        -10.22       -9.292    -9.175    -8.703    -9.608    -10.36         -8.241
s21_2g44_code1_db          -1.509        -3.1         -2.235    -2.115    -1.651    -2.543    -3.237         -1.273
s21_2g44_code2_db          2.295         0.7526       1.595     1.717     2.177     1.29      0.6173         2.528
s21_2g44_code3_db          4.93          3.416        4.244     4.368     4.826     3.942     3.281          5.162
s21_2g44_code4_db          6.909         5.402        6.224     6.352     6.807     5.926     5.271          7.137
s21_2g44_code5_db          8.539         7.045        7.86      7.988     8.443     7.563     6.914          8.765
s21_2g44_code6_db          9.898         8.414        9.223     9.353     9.806     8.928     8.283          10.12
s21_2g44_code7_db          11.07         9.597        10.4      10.53     10.98     10.11     9.467          11.3
s21_2g44_code8_db          11.99         10.48        11.29     11.43     11.88     11.01     10.37          12.2
s21_2g44_code9_db          12.9          11.41        12.21     12.35     12.8      11.93     11.29          13.11
s21_2g44_code10_db         13.72         12.23        13.03     13.17     13.62     12.75     12.11          13.93
s21_2g44_code11_db         14.47         12.98        13.78     13.92     14.36     13.5      12.86          14.68
s21_2g44_code12_db         15.12         13.63        14.43     14.58     15.01     14.15     13.52          15.33
s21_2g44_code13_db         15.75         14.27        15.06     15.21     15.64     14.78     14.15          15.95
s21_2g44_code14_db         16.33         14.84        15.63     15.78     16.22     15.36     14.73          16.53
s21_2g44_code15_db         16.87         15.39        16.17     16.32     16.76     15.9      15.27          17.07
==================  =====  ============  ===========  ========  ========  ========  ========  =============  ===============

The noise bench gives the following figures.

===========  ======================  ============  ===========  =======  =======  =======  ======  =============  ===============
Figure       Limit                   ss_cold_1v98  ff_hot_1v62  tt_1v62  tt_1v98  tt_cold  tt_hot  ss_hot_low_rc  ff_cold_high_rc
===========  ======================  ============  ===========  =======  =======  =======  ======  =============  ===============
nf_max_db    ≤ 4.5                   1.608         2.555        2.13     2.098    1.61     2.549   2.646          1.554
nf_rise_db   ≤ 6.5, ≤ 4.5 (stretch)  2.375         2.988        2.755    2.736    2.329    3.042   3.154          2.205
nf_code5_db                          3.983         5.543        4.885    4.834    3.939    5.591   5.8            3.758
===========  ======================  ============  ===========  =======  =======  =======  ======  =============  ===============

4. Transient benches
====================

The standby bench gives the following figures, with EN low and CLK stopped.

=======  =============  ============  ===========  =========  =========  =========  =========  =============  ===============
Figure   Limit          ss_cold_1v98  ff_hot_1v62  tt_1v62    tt_1v98    tt_cold    tt_hot     ss_hot_low_rc  ff_cold_high_rc
=======  =============  ============  ===========  =========  =========  =========  =========  =============  ===============
idd_ua   ≤ 1 (stretch)  0.00269       0.1426       0.001381   0.003802   0.001342   0.02715    0.004987       0.003391
vdda_ua                 0.001834      0.002054     0.0002989  0.002168   0.0007838  0.001733   0.0008488      0.002448
vddd_ua                 0.000854      0.003397     0.0004164  0.000894   0.000555   0.0007743  0.0004319      0.0009183
iref_ua                 2.045e-06     0.1371       0.0006653  0.0007399  2.953e-06  0.02465    0.003706       2.505e-05
=======  =============  ============  ===========  =========  =========  =========  =========  =============  ===============

At ff_hot_1v62 the IREF pin draws 0.137 uA, most of the standby current
there. It is leakage at the pin with the IREF switch open, whose n-well
sits on the pin, and it is still well under the stretch limit of 1 uA.

The macro bench runs the whole macro with the sequencer at code 15, and
gives the following figures.

==============  =====  ============  ===========  =======  =======  =======  ======  =============  ===============
Figure          Limit  ss_cold_1v98  ff_hot_1v62  tt_1v62  tt_1v98  tt_cold  tt_hot  ss_hot_low_rc  ff_cold_high_rc
==============  =====  ============  ===========  =======  =======  =======  ======  =============  ===============
wake_us         ≤ 1    0.6465        0.5848       0.5849   0.5828   0.5831   0.583   0.5852         0.6461
gain_db         ≥ 10   16.38         14.98        15.69    15.87    16.3     15.41   14.85          16.57
ready_us               0.5816        0.5816       0.5817   0.5816   0.5816   0.5816  0.5819         0.5815
ready_rises            1             1            1        1        1        1       1              1
idda_final_ma          5.207         5.181        5.118    5.283    5.153    5.235   5.142          5.298
code_dip_share         0.9198        0.9477       0.9368   0.9338   0.921    0.9411  0.9535         0.9251
==============  =====  ============  ===========  =======  =======  =======  ======  =============  ===============

5. Findings
===========

Every block worked at every crossing, and every figure with a row met its
limit there. The lowest S21 (15.23 dB at ss_hot_low_rc), the highest noise
figure (2.65 dB at ss_hot_low_rc) and the slowest wake-up (0.646 us at
ss_cold_1v98) all keep margin to their limits. The least S21 lies at the
slow and hot crossing with low passives, 0.2 dB under the least of the five
sign-off corners (15.47 dB at ff_hot).

6. Mismatch
===========

``make mismatch`` runs 200 mismatch samples of the steps bench at tt with

``signoff sim signoff/scull.toml steps --corner tt --samples 200 -j 2 --out build/mismatch/run``

and keeps its output in build/mismatch/mismatch.log. No seed is given, so the
samples are signoff's own fixed-seed draws.
The run took 2 minutes 26 seconds on two cores. The figures are from the
schematic of the same design as section 2.

The results are summarised below, with the nominal tt run beside them.

======================  =====  =======  ===============  =====  ================
Figure                  Limit  Nominal  200 samples      Sigma  Worst sample
======================  =====  =======  ===============  =====  ================
range_db                ≥ 18   25.37    24.96 to 25.84   0.19   24.96 (124)
step_min_db             ≥ 0    0.538    0.506 to 0.562   0.010  0.506 (50)
s21_2g44_code15_db             16.26    15.60 to 16.69
code0_error_db                 -1.40    -1.87 to -0.99   0.20
======================  =====  =======  ===============  =====  ================

Every one of the 200 samples ran, and each met both mismatch rows
(gain_range_mismatch and gain_steps_mismatch), so there were no failures.
The smallest step lay between codes 14 and 15 in 188 samples and between
codes 13 and 14 in the other 12.

7. Gain law at tt
=================

The table gives S21 at 2.44 GHz for every code from the nominal tt run of
section 6, and each code's error against 20·log10((code + 1)/16) relative
to code 15, with its spread over the 200 samples.

====  =====  ====================  ==========  ==========  =======================
Code  Units  S21 at 2.44 GHz (dB)  Ideal (dB)  Error (dB)  Error, 200 samples (dB)
====  =====  ====================  ==========  ==========  =======================
0     1      -9.22                 -24.08      -1.40       -1.87 to -0.99
1     2      -2.16                 -18.06      -0.36       -0.69 to -0.05
2     3      1.67                  -14.54      -0.06       -0.28 to 0.23
3     4      4.32                  -12.04      0.10        -0.12 to 0.31
4     5      6.30                  -10.10      0.14        -0.02 to 0.28
5     6      7.94                  -8.52       0.19        0.04 to 0.30
6     7      9.30                  -7.18       0.22        0.09 to 0.32
7     8      10.48                 -6.02       0.24        0.12 to 0.33
8     9      11.38                 -5.00       0.11        0.02 to 0.21
9     10     12.30                 -4.08       0.12        0.02 to 0.21
10    11     13.12                 -3.25       0.11        0.04 to 0.19
11    12     13.86                 -2.50       0.10        0.04 to 0.16
12    13     14.52                 -1.80       0.06        0.00 to 0.11
13    14     15.15                 -1.16       0.04        0.01 to 0.08
14    15     15.72                 -0.56       0.02        0.00 to 0.05
15    16     16.26                 0.00        0           0 (reference)
====  =====  ====================  ==========  ==========  =======================

Code 0 lies 1.4 dB under the ideal law, where the undamped tank of the
first cut left it 0.5 dB under in a steps run made at the same time. No run
has isolated the cause. The likely one is the feedthrough of the 15 dumping
units through VDDA, which the damping does not lower while it lowers the
single unit's signal by about 2 dB. Codes 3 to 14 lie
within 0.25 dB of the ideal law at tt and within 0.35 dB in every sample.
