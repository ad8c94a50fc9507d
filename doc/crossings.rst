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

The sparam and noise figures below come from a run of ``python3
benches/crossings.py --benches sparam,noise --jobs 6`` on the design as
committed with this document. The steps, standby and macro figures come from
a run with ``--jobs 5`` a few minutes earlier, whose only difference was the
SRC snubber (50 Ohm and 0.2 pF instead of 25 Ohm and 0.4 pF). In both runs
scull_core is its extraction from the drawn layout with the fingers folded
back, as in signoff/scull.toml, and every other block is its schematic, with
the sequencer as its kit-cell netlist. The limit column gives the
specification's row on that figure. The rows bind at the five sign-off
corners only, so at a crossing the limit is a reference and no sign-off.
Figures with no limit are printed for the record.

Runs of the same script on the earlier designs also met every limit at
every crossing. Their figures are not kept.

3. AC benches
=============

The sparam bench gives the following figures. s22_max_db is the highest S22
in band over every code, delta_max the highest magnitude of
S11·S22 - S12·S21 and mu_min the least Edwards-Sinsky mu, both from 0.1 to
10 GHz over every code. k_min_20g and mu_min_20g run from 1 to 20 GHz,
s22_max_mag_20g and g_tank_min_ms (the conductance of the core at TANK,
tank and match removed) from 0.1 to 20 GHz.

====================  =====  ============  ===========  =======  =======  ========  ========  =============  ===============
Figure                Limit  ss_cold_1v98  ff_hot_1v62  tt_1v62  tt_1v98  tt_cold   tt_hot    ss_hot_low_rc  ff_cold_high_rc
====================  =====  ============  ===========  =======  =======  ========  ========  =============  ===============
coil_srf_scale               1             1            1        1        1         1         1              1
s21_min_db            ≥ 10   17.67         16.27        16.9     17.14    17.71     16.54     16.11          17.9
s11_max_db            ≤ -7   -17.09        -14.38       -15.63   -15.66   -16.46    -15.1     -14.49         -16.76
s11_worst_code               2             9            8        8        3         8         3              8
s22_max_db                   -10.58        -11.81       -16.56   -17.42   -17.14    -16.93    -15.34         -11.61
s22_worst_code               0             7            0        0        0         0         7              0
k_min                 ≥ 1    9.601         9.568        9.611    9.7      9.126     10.07     10.92          8.348
k_worst_code                 15            15           15       15       15        15        15             15
k_worst_ghz                  2.371         2.371        2.371    2.371    2.371     2.371     2.239          10
delta_max                    0.9762        0.9731       0.9749   0.9749   0.9743    0.9756    0.9726         0.9766
delta_worst_code             15            15           15       15       15        15        15             15
mu_min                       1.0001        1.00006      1.00008  1.00008  1.00008   1.00008   1.00006        1.0001
mu_worst_code                15            15           15       15       15        15        15             15
mu_worst_ghz                 0.1           0.1          0.1      0.1      0.1       0.1       0.1            0.1
s21_code0_db                 -6.242        -7.616       -6.941   -6.739   -6.119    -7.348    -7.776         -5.932
k_min_20g                    6.9           9.465        9.206    8.233    6.578     10.07     10.92          6.391
k_min_20g_code               15            15           15       15       15        15        15             15
k_min_20g_ghz                17.28         16.79        16.79    16.79    16.79     2.371     2.304          16.31
mu_min_20g                   1.01898       1.01172      1.01514  1.01507  1.01509   1.0151    1.01189        1.01875
mu_min_20g_code              15            15           15       15       15        15        15             15
mu_min_20g_ghz               1             1            1        1        1         1         1              1
s22_max_mag_20g              0.9999        0.9999       0.9999   0.9999   0.9999    0.9999    0.9999         0.9999
s22_max_mag_20g_code         15            15           15       15       15        15        15             15
s22_max_mag_20g_ghz          0.1           0.1          0.1      0.1      0.1       0.1       0.1            0.1
g_tank_min_ms                0.004887      0.005541     0.00525  0.00503  0.005695  0.004506  0.004108       0.006604
g_tank_min_code              0             0            0        0        0         0         0              0
g_tank_min_ghz               0.1           0.1          0.1      0.1      0.1       0.1       0.1            0.1
g_core_code0_ms              0.2903        0.2597       0.2881   0.2737   0.2551    0.303     0.3036         0.2531
g_core_code15_ms             0.3896        0.4114       0.4175   0.3852   0.4018    0.399     0.4113         0.4031
g_tank_own_ms                5.83          4.796        5.267    5.267    5.288     5.243     4.811          5.818
code_share_pct               1.622         3.001        2.328    2.014    2.646     1.731     2.105          2.472
====================  =====  ============  ===========  =======  =======  ========  ========  =============  ===============

The steps bench gives the following figures.

====================  =====  ============  ===========  =======  =======  =======  =======  =============  ===============
Figure                Limit  ss_cold_1v98  ff_hot_1v62  tt_1v62  tt_1v98  tt_cold  tt_hot   ss_hot_low_rc  ff_cold_high_rc
====================  =====  ============  ===========  =======  =======  =======  =======  =============  ===============
range_db              ≥ 18   23.91         23.81        23.84    23.88    23.83    23.89    23.88          23.83
step_min_db           ≥ 0    0.5458        0.538        0.5417   0.5436   0.5395   0.5456   0.5436         0.5407
step_worst_code              14            14           14       14       14       14       14             14
code0_error_db               0.16          0.2376       0.2217   0.1878   0.2337   0.1735   0.1682         0.2428
code1_error_db               0.137         0.2237       0.1969   0.1631   0.2192   0.1427   0.1495         0.2183
code2_error_db               0.1355        0.2228       0.1936   0.1616   0.216    0.1416   0.153          0.2114
code3_error_db               0.1444        0.2335       0.2032   0.1718   0.2234   0.1538   0.1687         0.2158
code4_error_db               0.1161        0.1883       0.1635   0.137    0.184    0.1188   0.1304         0.1785
code5_error_db               0.1215        0.1929       0.1687   0.1429   0.1866   0.127    0.1401         0.1796
code6_error_db               0.1156        0.1812       0.1594   0.1352   0.1753   0.1212   0.1338         0.1683
code7_error_db               0.1165        0.1786       0.1587   0.1355   0.1722   0.1236   0.1364         0.1645
code8_error_db               0.1322        0.1892       0.1661   0.1514   0.1796   0.1392   0.1548         0.1681
code9_error_db               0.1269        0.1798       0.1587   0.1452   0.1701   0.135    0.15           0.1586
code10_error_db              0.1098        0.1552       0.1371   0.1255   0.1465   0.1171   0.13           0.1366
code11_error_db              0.1016        0.1417       0.126    0.1159   0.1334   0.1094   0.1212         0.1239
code12_error_db              0.05201       0.07414      0.06483  0.05912  0.071    0.05351  0.05952        0.06682
code13_error_db              0.04021       0.05639      0.04972  0.04562  0.05378  0.04195  0.0466         0.05034
code14_error_db              0.01469       0.02137      0.01851  0.01669  0.02056  0.0148   0.01646        0.01957
law_error_max_db             0.16          0.2376       0.2217   0.1878   0.2337   0.1735   0.1687         0.2428
law_error_worst_code         0             0            0        0        0        0        3              0
s21_2g44_code0_db            -5.91         -7.482       -6.706   -6.526   -5.896   -7.124   -7.649         -5.64
s21_2g44_code1_db            0.08811       -1.475       -0.7099  -0.5297  0.1099   -1.134   -1.647         0.3567
s21_2g44_code2_db            3.608         2.046        2.809    2.991    3.629    2.387    1.878          3.872
s21_2g44_code3_db            6.116         4.555        5.317    5.5      6.135    4.898    4.393          6.375
s21_2g44_code4_db            8.026         6.448        7.216    7.403    8.034    6.801    6.293          8.276
s21_2g44_code5_db            9.615         8.036        8.804    8.992    9.62     8.393    7.886          9.86
s21_2g44_code6_db            10.95         9.364        10.13    10.32    10.95    9.726    9.219          11.19
s21_2g44_code7_db            12.11         10.52        11.29    11.48    12.1     10.89    10.38          12.34
s21_2g44_code8_db            13.15         11.55        12.32    12.52    13.13    11.93    11.42          13.37
s21_2g44_code9_db            14.06         12.46        13.23    13.43    14.04    12.84    12.33          14.28
s21_2g44_code10_db           14.87         13.26        14.04    14.24    14.84    13.65    13.14          15.08
s21_2g44_code11_db           15.62         14.01        14.78    14.99    15.59    14.4     13.89          15.83
s21_2g44_code12_db           16.26         14.63        15.42    15.62    16.22    15.04    14.52          16.46
s21_2g44_code13_db           16.89         15.26        16.04    16.25    16.85    15.67    15.15          17.09
s21_2g44_code14_db           17.47         15.82        16.61    16.82    17.41    16.24    15.72          17.66
s21_2g44_code15_db           18.01         16.36        17.15    17.37    17.95    16.78    16.27          18.2
====================  =====  ============  ===========  =======  =======  =======  =======  =============  ===============

The noise bench gives the following figures.

===========  ======================  ============  ===========  =======  =======  =======  ======  =============  ===============
Figure       Limit                   ss_cold_1v98  ff_hot_1v62  tt_1v62  tt_1v98  tt_cold  tt_hot  ss_hot_low_rc  ff_cold_high_rc
===========  ======================  ============  ===========  =======  =======  =======  ======  =============  ===============
nf_max_db    ≤ 4.5                   1.649         2.661        2.209    2.171    1.648    2.662   2.756          1.594
nf_rise_db   ≤ 6.5, ≤ 4.5 (stretch)  2.036         2.665        2.425    2.398    1.991    2.716   2.798          1.905
nf_code5_db                          3.686         5.326        4.634    4.57     3.639    5.378   5.553          3.498
===========  ======================  ============  ===========  =======  =======  =======  ======  =============  ===============

The sparam bench was run once more at every crossing with every coil's
self-resonance 30% lower (``make crossings_srf``, coil_srf_scale = 0.7).

====================  =====  ============  ===========  ========  ========  ========  ========  =============  ===============
Figure                Limit  ss_cold_1v98  ff_hot_1v62  tt_1v62   tt_1v98   tt_cold   tt_hot    ss_hot_low_rc  ff_cold_high_rc
====================  =====  ============  ===========  ========  ========  ========  ========  =============  ===============
coil_srf_scale               0.7           0.7          0.7       0.7       0.7       0.7       0.7            0.7
s21_min_db            ≥ 10   17.55         16.18        16.79     17.03     17.6      16.43     16.02          17.78
s11_max_db            ≤ -7   -15.65        -13.47       -14.52    -14.5     -15.15    -14.06    -13.38         -15.6
s11_worst_code               1             8            3         3         3         3         3              8
s22_max_db                   -10.26        -11.25       -15.79    -16.66    -16.38    -16.16    -14.52         -11.32
s22_worst_code               0             7            0         0         0         0         7              0
k_min                 ≥ 1    4.907         5.917        5.88      5.394     4.604     6.438     6.672          4.276
k_worst_code                 15            15           15        15        15        15        15             15
k_worst_ghz                  10            10           10        10        10        10        10             10
delta_max                    0.9763        0.9732       0.975     0.9749    0.9744    0.9756    0.9726         0.9767
delta_worst_code             15            15           15        15        15        15        7              15
mu_min                       1.0001        1            1.0001    1.0001    1.0001    1.0001    1              1.0001
mu_worst_code                15            15           15        15        15        15        15             15
mu_worst_ghz                 0.1           0.1          0.1       0.1       0.1       0.1       0.1            0.1
s21_code0_db                 -6.353        -7.63        -7.045    -6.837    -6.216    -7.45     -7.858         -6.042
k_min_20g                    -62.17        1.774        1.654     -7.517    -17.28    1.663     -145.1         2.392
k_min_20g_code               0             15           15        0         0         15        0              15
k_min_20g_ghz                19.39         16.31        16.79     17.78     18.3      16.79     19.39          16.31
mu_min_20g                   -1.052        1.0089       1.0114    -1.0402   -1.0432   1.0114    -1.0496        1.014
mu_min_20g_code              0             15           15        0         0         15        0              15
mu_min_20g_ghz               19.953        1            1         17.783    18.302    1         19.953         1
s22_max_mag_20g              0.9999        1            0.9999    0.9999    0.9999    0.9999    1              0.9999
s22_max_mag_20g_code         15            15           15        15        15        15        15             15
s22_max_mag_20g_ghz          0.1           0.1          0.1       0.1       0.1       0.1       0.1            0.1
g_tank_min_ms                0.004888      0.005542     0.005251  0.005032  0.005697  0.004507  0.00411        0.006607
g_tank_min_code              0             0            0         0         0         0         0              0
g_tank_min_ghz               0.1           0.1          0.1       0.1       0.1       0.1       0.1            0.1
g_core_code0_ms              0.2903        0.2597       0.2881    0.2737    0.2551    0.303     0.3036         0.2531
g_core_code15_ms             0.3897        0.4114       0.4175    0.3853    0.4019    0.399     0.4113         0.4032
g_tank_own_ms                5.83          4.796        5.267     5.267     5.288     5.243     4.811          5.818
====================  =====  ============  ===========  ========  ========  ========  ========  =============  ===============

4. Transient benches
====================

The standby and macro benches give the following figures.

=======  =============  ============  ===========  =========  =========  =========  =========  =============  ===============
Figure   Limit          ss_cold_1v98  ff_hot_1v62  tt_1v62    tt_1v98    tt_cold    tt_hot     ss_hot_low_rc  ff_cold_high_rc
=======  =============  ============  ===========  =========  =========  =========  =========  =============  ===============
idd_ua   ≤ 1 (stretch)  0.002206      0.1456       0.001422   0.003187   0.001193   0.02829    0.005429       0.002611
vdda_ua                 0.001145      0.004423     0.0002461  0.001338   0.0005048  0.002676   0.001188       0.001446
vddd_ua                 0.00106       0.004104     0.000511   0.001109   0.0006848  0.0009648  0.0005359      0.00114
iref_ua                 2.045e-06     0.1371       0.0006653  0.0007399  2.953e-06  0.02465    0.003706       2.505e-05
=======  =============  ============  ===========  =========  =========  =========  =========  =============  ===============

======================  =====  ============  ===========  =======  ========  =======  =======  =============  ===============
Figure                  Limit  ss_cold_1v98  ff_hot_1v62  tt_1v62  tt_1v98   tt_cold  tt_hot   ss_hot_low_rc  ff_cold_high_rc
======================  =====  ============  ===========  =======  ========  =======  =======  =============  ===============
wake_us                 ≤ 1    0.6754        0.6754       0.6755   0.6753    0.6754   0.6754   0.6756         0.6753
gain_db                 ≥ 10   17.95         16.3         17.09    17.31     17.89    16.72    16.2           18.14
ready_us                       0.6754        0.6754       0.6755   0.6753    0.6754   0.6754   0.6756         0.6753
ready_rises                    1             1            1        1         1        1        1              1
idda_final_ma                  5.923         5.901        5.767    6.072     5.875    5.958    5.74           6.193
code_dip_share                 0.9103        0.9406       0.932    0.9214    0.9141   0.9313   0.9493         0.915
gain_short_at_ready_db         0.07292       0.001354     0.0188   0.009375  0.02438  0.01434  0.002136       0.05808
cgs0_dip_mv                    0.1361        0.1361       0.1459   0.1831    0.2026   0.1167   0.167          0.1368
======================  =====  ============  ===========  =======  ========  =======  =======  =============  ===============

5. Findings
===========

Every figure of a row of the specification meets that row's limit at every
crossing. The lowest S21 is 16.11 dB (ss_hot_low_rc), the highest noise
figure 2.76 dB (ss_hot_low_rc), the highest S11 -14.38 dB (ff_hot_1v62),
the least K to 10 GHz 8.35 (ff_cold_high_rc) and the slowest wake-up
0.6756 us. The core's conductance at TANK stays positive from 0.1 to 20 GHz
at every crossing, with and without the lower self-resonance, and so does
every code's gain law within 0.25 dB.

With every coil's self-resonance 30% lower, K and mu fall below 1 near
20 GHz at four crossings (ss_cold_1v98, tt_1v98, tt_cold and ss_hot_low_rc).
Ls then resonates lower, and the source degeneration turns capacitive within
the sweep, so the input port is active there. The SRC snubber of 25 Ohm and
0.4 pF holds the other four crossings and the nominal coils. A larger
snubber costs noise figure in band (0.8 pF gave 2.737 dB at ss_hot against
2.716), and this case is left open. The design margins of signoff/pending
are missed at the crossings as at the corners.

6. Mismatch
===========

``make mismatch`` runs 200 mismatch samples of the steps bench at tt with

``signoff sim signoff/scull.toml steps --corner tt --samples 200 -j 2 --out build/mismatch/run``

and keeps its output in build/mismatch/mismatch.log. No seed is given, so the
samples are signoff's own fixed-seed draws. The figures below come from one
such run with ``-j 3`` on the revised design (dump drains on VDUMP, the TANK
series resistor, slice 4's 4 pF line), with the extracted core folded as in
signoff/scull.toml.

The results are summarised below, with the nominal tt run beside them.

==================  =====  =======  ==============  =====  ============
Figure              Limit  Nominal  200 samples     Sigma  Worst sample
==================  =====  =======  ==============  =====  ============
range_db            ≥ 18   23.86    23.39 to 24.34  0.18   23.39 (67)
step_min_db         ≥ 0    0.543    0.508 to 0.561  0.009  0.508 (150)
law_error_max_db    ≤ 0.5  0.199    0.149 to 0.669  0.11   0.669 (67)
s21_2g44_code15_db         17.28    16.24 to 17.85  0.27
code0_error_db             0.20     -0.28 to 0.67   0.18
==================  =====  =======  ==============  =====  ============

Every one of the 200 samples ran, and each met both mismatch rows
(gain_range_mismatch and gain_steps_mismatch). The smallest step lay
between codes 14 and 15 in 164 samples, between 13 and 14 in 35 and between
11 and 12 in one. The gain law binds at the five corners only (row
gain_law). Under mismatch, 13 of the 200 samples put a code more than
0.5 dB off the law, the worst 0.67 dB at code 0 (sample 67). Code 0 is one
unit against sixteen, so its error carries that unit's own mismatch, with
a sigma of 0.18 dB.

7. Gain law at tt
=================

The table gives S21 at 2.44 GHz for every code from the nominal tt run of
section 6, and each code's error against 20·log10((code + 1)/16) relative
to code 15 (the in-band mean), with its spread over the 200 samples.

====  =====  ====================  ==========  ==========  =======================
Code  Units  S21 at 2.44 GHz (dB)  Ideal (dB)  Error (dB)  Error, 200 samples (dB)
====  =====  ====================  ==========  ==========  =======================
0     1      -6.60                 -24.08      0.20        -0.28 to 0.67
1     2      -0.61                 -18.06      0.17        -0.12 to 0.45
2     3      2.91                  -14.54      0.17        -0.07 to 0.40
3     4      5.42                  -12.04      0.18        -0.03 to 0.36
4     5      7.32                  -10.10      0.15        -0.06 to 0.32
5     6      8.91                  -8.52       0.15        -0.02 to 0.29
6     7      10.24                 -7.18       0.14        -0.00 to 0.27
7     8      11.40                 -6.02       0.14        0.02 to 0.24
8     9      12.44                 -5.00       0.16        0.04 to 0.25
9     10     13.35                 -4.08       0.15        0.03 to 0.23
10    11     14.16                 -3.25       0.13        0.05 to 0.20
11    12     14.90                 -2.50       0.12        0.04 to 0.17
12    13     15.54                 -1.80       0.06        0.01 to 0.12
13    14     16.17                 -1.16       0.05        0.00 to 0.09
14    15     16.74                 -0.56       0.02        -0.01 to 0.05
15    16     17.28                 0.00        0           0 (reference)
====  =====  ====================  ==========  ==========  =======================

Every code lies within 0.20 dB of the law at tt. With the dump drains on
VDDA, code 0 lay 1.62 dB under it, because the current of the 15 dumping
units returned through VDDA and Ld in antiphase with the single unit's
signal. On VDUMP that current stays at the core, and the feed record
(``make feed``, extracted core) moves code 0 by at most 0.011 dB when the
bench's supply feed goes from 1 nH to 0.5 or 2 nH, at tt and ss_hot.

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
