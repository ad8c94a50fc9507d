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
two runs at a time unless ``--jobs`` asks for more. The steps bench runs
without mismatch samples. The tables are written to
build/crossings/figures.rst, and ``benches/crossings.py --record-only``
writes them again from the runs already made.

The figures below come from one run of ``python3 benches/crossings.py
--jobs 3`` and one of ``make crossings_srf`` on the design as committed with
this document. In both runs scull_core is its extraction from the drawn
layout with the fingers folded back, as in signoff/scull.toml, and every
other block is its schematic, with the sequencer as its kit-cell netlist.
The limit column gives the specification's row on that figure. The rows
bind at the five sign-off corners only, so at a crossing the limit is a
reference and no sign-off. Figures with no limit are printed for the
record.

3. AC benches
=============

The sparam bench gives the following figures. s22_max_db is the highest S22
in band over every code, delta_max the highest magnitude of
S11·S22 - S12·S21 and mu_min the least Edwards-Sinsky mu, both from 0.1 to
10 GHz over every code. k_min_20g and mu_min_20g run from 1 to 20 GHz,
mu_min_hf from 3 to 20 GHz, s22_max_mag_20g and g_tank_min_ms (the
conductance of the core at TANK, tank and match removed) from 0.1 to
20 GHz, and g_tank_min_hf_ms from 5 to 20 GHz.

====================  =====  ============  ===========  ========  ========  ========  =======  =============  ===============
Figure                Limit  ss_cold_1v98  ff_hot_1v62  tt_1v62   tt_1v98   tt_cold   tt_hot   ss_hot_low_rc  ff_cold_high_rc
====================  =====  ============  ===========  ========  ========  ========  =======  =============  ===============
coil_srf_scale               1             1            1         1         1         1        1              1
s21_min_db            ≥ 10   17.44         15.93        16.66     16.88     17.43     16.32    15.8           17.7
s11_max_db            ≤ -7   -17.56        -15.47       -16.5     -16.45    -17.17    -15.95   -15.17         -17.73
s11_worst_code               1             8            3         3         2         3        2              3
s22_max_db                   -11.09        -11.17       -17.77    -18.46    -18.92    -18.15   -15.62         -12.67
s22_worst_code               0             3            0         3         0         0        3              0
k_min                 ≥ 1    11.7          11.99        11.83     12.04     11.19     12.51    13.73          10.26
k_worst_code                 15            15           15        15        15        15       15             15
k_worst_ghz                  2.371         2.239        2.371     2.371     2.371     2.371    2.239          2.371
delta_max                    0.9761        0.9731       0.9748    0.9748    0.9742    0.9755   0.9725         0.9766
delta_worst_code             15            15           15        15        15        15       15             15
mu_min                       1.0001        1.00006      1.00008   1.00008   1.00008   1.00008  1.00006        1.0001
mu_worst_code                15            15           15        15        15        15       15             15
mu_worst_ghz                 0.1           0.1          0.1       0.1       0.1       0.1      0.1            0.1
s21_code0_db                 -6.396        -7.965       -7.135    -6.946    -6.352    -7.52    -8.047         -6.07
k_min_20g                    11.7          11.98        11.83     12.04     11.19     12.51    13.73          10.25
k_min_20g_code               15            15           15        15        15        15       15             15
k_min_20g_ghz                2.441         2.304        2.371     2.371     2.371     2.304    2.239          2.441
mu_min_20g                   1.01878       1.01162      1.01499   1.01492   1.01495   1.01495  1.01182        1.01848
mu_min_20g_code              15            15           15        15        15        15       3              15
mu_min_20g_ghz               1             1            1         1         1         1        1              1
mu_min_hf                    1.03902       1.03713      1.03927   1.03827   1.03533   1.04138  1.03948        1.03648
mu_min_hf_code               15            15           15        15        15        15       15             15
mu_min_hf_ghz                9.17276       9.71628      9.17276   9.44061   9.44061   9.17276  9.17276        9.71628
s22_max_mag_20g              0.9999        0.9999       0.9999    0.9999    0.9999    0.9999   0.9999         0.9999
s22_max_mag_20g_code         15            15           15        15        15        15       15             15
s22_max_mag_20g_ghz          0.1           0.1          0.1       0.1       0.1       0.1      0.1            0.1
g_tank_min_ms                0.004608      0.005225     0.004944  0.004745  0.005409  0.0042   0.0038         0.006326
g_tank_min_code              0             0            0         0         0         0        0              0
g_tank_min_ghz               0.1           0.1          0.1       0.1       0.1       0.1      0.1            0.1
g_tank_min_hf_ms             0.5755        0.549        0.5967    0.5495    0.5313    0.6052   0.6358         0.5307
g_tank_min_hf_code           15            15           15        15        15        15       15             15
g_tank_min_hf_ghz            5.021         5.021        5.021     5.021     5.021     5.021    5.021          5.021
g_core_code0_ms              0.1588        0.1394       0.1568    0.148     0.1392    0.1634   0.1672         0.1357
g_core_code15_ms             0.3162        0.3346       0.3367    0.314     0.3332    0.3155   0.3269         0.3363
g_tank_own_ms                5.891         4.906        5.35      5.35      5.373     5.323    4.924          5.877
code_share_pct               2.602         3.869        3.267     3.018     3.52      2.772    3.136          3.337
====================  =====  ============  ===========  ========  ========  ========  =======  =============  ===============

The steps bench gives the following figures.

====================  =====  ============  ===========  =======  =======  =======  =======  =============  ===============
Figure                Limit  ss_cold_1v98  ff_hot_1v62  tt_1v62  tt_1v98  tt_cold  tt_hot   ss_hot_low_rc  ff_cold_high_rc
====================  =====  ============  ===========  =======  =======  =======  =======  =============  ===============
range_db              ≥ 18   23.84         23.8         23.79    23.82    23.78    23.84    23.85          23.77
step_min_db           ≥ 0    0.5387        0.533        0.5351   0.5367   0.5334   0.5384   0.5366         0.5345
step_worst_code              14            14           14       14       14       14       14             14
code0_error_db               0.2271        0.2386       0.2602   0.2307   0.2732   0.2158   0.1936         0.2939
code1_error_db               0.222         0.2578       0.2617   0.2323   0.2775   0.2164   0.2158         0.2827
code2_error_db               0.2171        0.2585       0.2572   0.2295   0.2725   0.2143   0.221          0.2722
code3_error_db               0.218         0.2634       0.2594   0.2323   0.2729   0.2188   0.23           0.2689
code4_error_db               0.1889        0.2264       0.2232   0.2001   0.2371   0.1864   0.1965         0.2334
code5_error_db               0.186         0.2242       0.2203   0.1978   0.2323   0.186    0.1978         0.2268
code6_error_db               0.1741        0.2096       0.2061   0.1852   0.2167   0.1746   0.1865         0.2108
code7_error_db               0.1669        0.2009       0.1977   0.1777   0.2066   0.1688   0.1813         0.1998
code8_error_db               0.1627        0.1943       0.187    0.1741   0.1961   0.1649   0.1761         0.1887
code9_error_db               0.1503        0.1799       0.1731   0.1612   0.1806   0.1536   0.1645         0.1731
code10_error_db              0.1292        0.1547       0.1487   0.1387   0.155    0.1323   0.1418         0.1484
code11_error_db              0.1139        0.1365       0.1312   0.1225   0.1361   0.1176   0.1263         0.1296
code12_error_db              0.06795       0.08105      0.07763  0.0726   0.0819   0.0683   0.07298        0.07888
code13_error_db              0.04943       0.05907      0.05663  0.05297  0.05935  0.05017  0.0538         0.05684
code14_error_db              0.02121       0.0253       0.0242   0.02262  0.02566  0.02114  0.0225         0.02488
law_error_max_db             0.2271        0.2634       0.2617   0.2323   0.2775   0.2188   0.23           0.2939
law_error_worst_code         0             3            1        1        1        3        3              0
s21_2g44_code0_db            -6.159        -7.846       -6.981   -6.821   -6.222   -7.376   -7.97          -5.892
s21_2g44_code1_db            -0.1435       -1.806       -0.9591  -0.7986  -0.1971  -1.355   -1.927         0.1173
s21_2g44_code2_db            3.373         1.717        2.558    2.72     3.32     2.165    1.6            3.629
s21_2g44_code3_db            5.873         4.22         5.059    5.222    5.819    4.668    4.108          6.124
s21_2g44_code4_db            7.782         6.122        6.961    7.128    7.721    6.574    6.013          8.027
s21_2g44_code5_db            9.363         7.703        8.542    8.709    9.3      8.157    7.597          9.604
s21_2g44_code6_db            10.69         9.027        9.867    10.04    10.62    9.485    8.925          10.93
s21_2g44_code7_db            11.84         10.18        11.02    11.19    11.77    10.64    10.08          12.08
s21_2g44_code8_db            12.86         11.2         12.03    12.21    12.79    11.66    11.1           13.09
s21_2g44_code9_db            13.76         12.1         12.93    13.11    13.69    12.56    12             13.99
s21_2g44_code10_db           14.57         12.9         13.74    13.92    14.49    13.37    12.81          14.79
s21_2g44_code11_db           15.31         13.64        14.47    14.65    15.22    14.11    13.55          15.53
s21_2g44_code12_db           15.96         14.28        15.12    15.3     15.87    14.76    14.19          16.17
s21_2g44_code13_db           16.59         14.9         15.74    15.92    16.49    15.38    14.81          16.79
s21_2g44_code14_db           17.16         15.46        16.3     16.49    17.05    15.95    15.38          17.36
s21_2g44_code15_db           17.7          16           16.84    17.03    17.59    16.49    15.92          17.9
====================  =====  ============  ===========  =======  =======  =======  =======  =============  ===============

The noise bench gives the following figures.

===========  ======================  ============  ===========  =======  =======  =======  ======  =============  ===============
Figure       Limit                   ss_cold_1v98  ff_hot_1v62  tt_1v62  tt_1v98  tt_cold  tt_hot  ss_hot_low_rc  ff_cold_high_rc
===========  ======================  ============  ===========  =======  =======  =======  ======  =============  ===============
nf_max_db    ≤ 4.5                   1.693         2.7          2.251    2.214    1.685    2.708   2.796          1.636
nf_rise_db   ≤ 6.5, ≤ 4.5 (stretch)  2.081         2.716        2.472    2.446    2.041    2.76    2.851          1.945
nf_code5_db                          3.774         5.416        4.723    4.66     3.726    5.468   5.647          3.582
===========  ======================  ============  ===========  =======  =======  =======  ======  =============  ===============

The sparam bench was run once more at every crossing with every coil's
self-resonance 30% lower (``make crossings_srf``, coil_srf_scale = 0.7).

====================  =====  ============  ===========  ========  ========  ========  ========  =============  ===============
Figure                Limit  ss_cold_1v98  ff_hot_1v62  tt_1v62   tt_1v98   tt_cold   tt_hot    ss_hot_low_rc  ff_cold_high_rc
====================  =====  ============  ===========  ========  ========  ========  ========  =============  ===============
coil_srf_scale               0.7           0.7          0.7       0.7       0.7       0.7       0.7            0.7
s21_min_db            ≥ 10   17.32         15.87        16.54     16.77     17.31     16.2      15.7           17.57
s11_max_db            ≤ -7   -15.75        -14.21       -14.99    -14.91    -15.47    -14.54    -13.79         -16.02
s11_worst_code               1             8            2         2         1         3         1              2
s22_max_db                   -10.75        -10.66       -16.88    -17.34    -17.95    -17.29    -14.82         -12.41
s22_worst_code               0             3            0         3         3         0         3              0
k_min                 ≥ 1    8.411         7.693        8.405     8.147     7.081     9.298     11.06          6.259
k_worst_code                 15            15           15        15        15        15        15             15
k_worst_ghz                  7.079         8.414        7.499     7.499     7.943     7.079     7.499          7.943
delta_max                    0.9762        0.9731       0.9749    0.9749    0.9743    0.9756    0.9726         0.9767
delta_worst_code             15            15           15        15        15        15        7              15
mu_min                       1.00007       1.00004      1.00006   1.00006   1.00006   1.00006   1.00004        1.00007
mu_worst_code                15            15           15        15        15        15        15             15
mu_worst_ghz                 0.1           0.1          0.1       0.1       0.1       0.1       0.1            0.1
s21_code0_db                 -6.509        -7.982       -7.243    -7.046    -6.451    -7.626    -8.137         -6.179
k_min_20g                    8.411         7.693        8.405     8.147     7.081     9.29      11.06          6.253
k_min_20g_code               15            15           15        15        15        15        15             15
k_min_20g_ghz                7.079         8.414        7.499     7.499     7.943     7.286     7.499          7.718
mu_min_20g                   1.01403       1.00885      1.01132   1.01128   1.01129   1.01131   1.00898        1.01384
mu_min_20g_code              15            15           15        15        15        15        15             15
mu_min_20g_ghz               1             1            1         1         1         1         1              1
mu_min_hf                    1.02479       1.02289      1.02475   1.02393   1.02209   1.02603   1.02512        1.02244
mu_min_hf_code               15            15           15        15        15        15        15             15
mu_min_hf_ghz                9.17276       9.71628      9.44061   9.44061   9.71628   9.17276   9.44061        9.44061
s22_max_mag_20g              0.9999        1            0.9999    0.9999    0.9999    0.9999    1              0.9999
s22_max_mag_20g_code         15            15           15        15        15        15        15             15
s22_max_mag_20g_ghz          0.1           0.1          0.1       0.1       0.1       0.1       0.1            0.1
g_tank_min_ms                0.00461       0.005227     0.004946  0.004747  0.005411  0.004202  0.003802       0.006329
g_tank_min_code              0             0            0         0         0         0         0              0
g_tank_min_ghz               0.1           0.1          0.1       0.1       0.1       0.1       0.1            0.1
g_tank_min_hf_ms             0.5075        0.4814       0.5307    0.4834    0.4574    0.5449    0.5837         0.4482
g_tank_min_hf_code           15            15           15        15        15        15        15             15
g_tank_min_hf_ghz            5.021         5.021        5.021     5.021     5.021     5.021     5.021          5.021
g_core_code0_ms              0.1588        0.1394       0.1568    0.148     0.1392    0.1634    0.1672         0.1357
g_core_code15_ms             0.3163        0.3347       0.3368    0.314     0.3333    0.3156    0.3269         0.3364
g_tank_own_ms                5.891         4.906        5.35      5.35      5.373     5.323     4.924          5.877
code_share_pct               2.603         3.87         3.268     3.019     3.521     2.773     3.137          3.338
====================  =====  ============  ===========  ========  ========  ========  ========  =============  ===============

4. Transient benches
====================

The standby and macro benches give the following figures.

=======  =============  ============  ===========  =========  =========  =========  =========  =============  ===============
Figure   Limit          ss_cold_1v98  ff_hot_1v62  tt_1v62    tt_1v98    tt_cold    tt_hot     ss_hot_low_rc  ff_cold_high_rc
=======  =============  ============  ===========  =========  =========  =========  =========  =============  ===============
idd_ua   ≤ 1 (stretch)  0.002146      0.1454       0.001422   0.003117   0.001178   0.0282     0.005446       0.002541
vdda_ua                 0.001084      0.004135     0.0002458  0.001268   0.0004899  0.002593   0.001204       0.001375
vddd_ua                 0.00106       0.004104     0.000511   0.001109   0.0006848  0.0009648  0.0005359      0.00114
iref_ua                 2.045e-06     0.1371       0.0006653  0.0007399  2.953e-06  0.02465    0.003706       2.505e-05
=======  =============  ============  ===========  =========  =========  =========  =========  =============  ===============

======================  =====  ============  ===========  =======  ========  =======  ========  =============  ===============
Figure                  Limit  ss_cold_1v98  ff_hot_1v62  tt_1v62  tt_1v98   tt_cold  tt_hot    ss_hot_low_rc  ff_cold_high_rc
======================  =====  ============  ===========  =======  ========  =======  ========  =============  ===============
wake_us                 ≤ 1    0.6754        0.6754       0.6755   0.6753    0.6754   0.6754    0.6756         0.6753
gain_db                 ≥ 10   17.64         15.94        16.78    16.97     17.53    16.43     15.85          17.84
ready_us                       0.6754        0.6754       0.6755   0.6753    0.6754   0.6754    0.6756         0.6753
ready_rises                    1             1            1        1         1        1         1              1
idda_final_ma                  5.367         5.324        5.261    5.44      5.313    5.38      5.274          5.474
code_dip_share                 0.9823        0.9113       0.9592   0.9842    0.9846   0.962     0.9158         0.9747
gain_short_at_ready_db         0.08302       -0.01172     0.01047  0.005433  0.02826  0.005164  -0.01286       0.05045
cgs0_dip_mv                    0.1673        0.283        0.2648   0.3079    0.3487   0.2348    0.2703         0.2353
======================  =====  ============  ===========  =======  ========  =======  ========  =============  ===============

5. Findings
===========

Every figure of a row of the specification meets that row's limit at every
crossing. The lowest S21 is 15.80 dB (ss_hot_low_rc), the highest noise
figure 2.80 dB (ss_hot_low_rc), the highest S11 -15.17 dB (ss_hot_low_rc),
the least K to 10 GHz 10.26 (ff_cold_high_rc) and the slowest wake-up 0.6756
us. K and mu stay above 1 from 1 to 20 GHz at every crossing and every code
with the fitted self-resonances and with all of them 30% lower (least mu
from 3 to 20 GHz 1.022, tt_cold), and the core's conductance at TANK from 5
to 20 GHz stays at 0.44 mS or more. Every code lies within 0.30 dB of the
gain law, and the tank's DC current is at most 0.083 dB short of final when
READY rises (ss_cold_1v98). The design margins of signoff/pending are missed
at the crossings as at the corners, and S22 at ff_hot_1v62 with the lower
self-resonance is -10.66 dB.

6. Mismatch
===========

``make mismatch`` runs 200 mismatch samples of the steps bench at tt with

``signoff sim signoff/scull.toml steps --corner tt --samples 200 -j 2 --out build/mismatch/run``

and keeps its output in build/mismatch/mismatch.log. No seed is given, so the
samples are signoff's own fixed-seed draws. The figures below come from one
such run on the design as committed with this document (the redrawn core
with its local gate decaps and 5.7 Ohm Rs, the RFIN snubber, Lg 7.65 nH and
Ls 0.5 nH), with the extracted core folded as in signoff/scull.toml.

The results are summarised below, with the nominal tt run beside them.

==================  =====  =======  ==============  =====  ============
Figure              Limit  Nominal  200 samples     Sigma  Worst sample
==================  =====  =======  ==============  =====  ============
range_db            ≥ 18   23.81    23.23 to 24.53  0.26   23.23 (81)
step_min_db         ≥ 0    0.536    0.506 to 0.554  0.009  0.506 (74)
law_error_max_db    ≤ 0.5  0.242    0.173 to 0.830  0.14   0.830 (81)
s21_2g44_code15_db         16.95    16.02 to 17.61  0.28
code0_error_db             0.24     -0.48 to 0.83   0.26
==================  =====  =======  ==============  =====  ============

Every one of the 200 samples ran, and each met both mismatch rows
(gain_range_mismatch and gain_steps_mismatch). The smallest step lay
between codes 14 and 15 in 171 samples, between 13 and 14 in 27 and between
11 and 12 in two. The gain law binds at the five corners only (row
gain_law). Under mismatch, 31 of the 200 samples put a code more than
0.5 dB off the law, 30 of them at code 0 and one at code 1, the worst
0.83 dB at code 0 (sample 81). Code 0 is one unit against sixteen, so its
error carries that unit's own mismatch, with a sigma of 0.26 dB, on a
nominal error of 0.24 dB.

7. Gain law at tt
=================

The table gives S21 at 2.44 GHz for every code from the nominal tt run of
section 6, and each code's error against 20·log10((code + 1)/16) relative
to code 15 (the in-band mean), with its spread over the 200 samples.

====  =====  ====================  ==========  ==========  =======================
Code  Units  S21 at 2.44 GHz (dB)  Ideal (dB)  Error (dB)  Error, 200 samples (dB)
====  =====  ====================  ==========  ==========  =======================
0     1      -6.89                 -24.08      0.24        -0.48 to 0.83
1     2      -0.87                 -18.06      0.24        -0.26 to 0.59
2     3      2.65                  -14.54      0.24        -0.17 to 0.52
3     4      5.15                  -12.04      0.24        -0.02 to 0.47
4     5      7.06                  -10.10      0.21        0.01 to 0.38
5     6      8.64                  -8.52       0.21        0.08 to 0.35
6     7      9.97                  -7.18       0.19        0.06 to 0.34
7     8      11.12                 -6.02       0.19        0.08 to 0.31
8     9      12.14                 -5.00       0.18        0.07 to 0.26
9     10     13.04                 -4.08       0.17        0.06 to 0.27
10    11     13.84                 -3.25       0.14        0.07 to 0.20
11    12     14.58                 -2.50       0.13        0.05 to 0.20
12    13     15.23                 -1.80       0.07        -0.01 to 0.11
13    14     15.85                 -1.16       0.05        -0.00 to 0.10
14    15     16.42                 -0.56       0.02        -0.02 to 0.05
15    16     16.95                 0.00        0           0 (reference)
====  =====  ====================  ==========  ==========  =======================

Every code lies within 0.25 dB of the law at tt. The dump current returns on
VDUMP, which is decoupled at the core, so it stays out of Ld. The feed
record below gives the gain law with the bench's supply feed at 0.5, 1 and
2 nH, from one run of ``make feed`` (benches/feed_record.py, the feed bench
through ``signoff sim --at lfeed_nh``) on the design as committed with this
document, with the extracted core folded and every other block its
schematic. Errors are against 20·log10((code + 1)/16) as the in-band mean
of S21(code) - S21(15), the impedances are at code 0, and the VDUMP rise is
its largest impedance over its impedance at 10 MHz.

======  =========  ============  ============  ============  ===========  ============  ========  ============  =============
Corner  Feed (nH)  Code 0 error  Code 0 move   Largest move  Law error    |Z(VDUMP)|    VDUMP     |Z(VDDA)|     VDDA peak
                   (dB)          (dB)          (dB)          max (dB)     (Ohm)         rise      (Ohm)         (Ohm at MHz)
======  =========  ============  ============  ============  ===========  ============  ========  ============  =============
ss_hot  0.5        +0.201        -0.007        0.007         0.201        2.30          1.000     1.26          5.16 at 832
ss_hot  1          +0.207        +0.000        0.000         0.207        2.30          1.000     1.17          6.49 at 525
ss_hot  2          +0.210        +0.003        0.003         0.210        2.30          1.000     1.13          9.21 at 331
tt      0.5        +0.229        -0.012        0.012         0.238        2.57          1.000     1.36          4.95 at 832
tt      1          +0.240        +0.000        0.000         0.242        2.57          1.000     1.26          6.68 at 525
tt      2          +0.245        +0.005        0.005         0.245        2.57          1.000     1.21          10.16 at 347
======  =========  ============  ============  ============  ===========  ============  ========  ============  =============

Code 0 moves by at most 0.012 dB from the 1 nH feed, against the record's
check of 0.2 dB.

8. Model at the crossings
=========================

This section was made on the earlier design, with the dump drains on VDDA,
and has not been run again. The model bench (section 5 of the datasheet)
was run once at each crossing
with ``signoff sim build/model/cross/cross.toml model --corner NAME -j 1``,
where cross.toml is the crossings configuration of section 2 with the model
bench of signoff/scull.toml added. The core is its folded extraction. The
table lists the model's errors against the whole analog level at the same
crossing, and the model's own S21 at 2.44 GHz and wake-up.

=================  =========  =========  ============  ===========  ==========  ==========  =========
Crossing           S21 error  S21 error  Worst S11     NF error     NF error    Model S21   Model
                   code 15    code 0     error (dB)    code 15      code 5      code 15     wake-up
                   (dB)       (dB)                     (dB)         (dB)        (dB)        (us)
=================  =========  =========  ============  ===========  ==========  ==========  =========
ss_cold_1v98       0.006      2.14       0.003         0.0001       0.14        16.28       0.590
ff_hot_1v62        0.019      2.53       0.004         0.0003       0.19        14.50       0.590
tt_1v62            0.012      2.35       0.006         0.0002       0.17        15.41       0.590
tt_1v98            0.012      2.35       0.005         0.0002       0.17        15.57       0.590
tt_cold            0.012      2.33       0.001         0.0001       0.15        16.05       0.590
tt_hot             0.011      2.37       0.008         0.0002       0.18        15.12       0.590
ss_hot_low_rc      0.018      2.54       0.006         0.0003       0.19        14.48       0.590
ff_cold_high_rc    0.007      2.14       0.004         0.0001       0.13        16.38       0.590
=================  =========  =========  ============  ===========  ==========  ==========  =========

The model holds code 15 within 0.02 dB at every crossing, against the
specification's 0.7 dB. Its code-0 and code-5 errors are those of the dump
current through VDDA, described in section 7.
