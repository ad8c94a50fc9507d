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

Every figure below comes from one run of ``python3 benches/crossings.py
--jobs 6`` on the design as committed with this document: scull_core is its
extraction from the drawn layout with the fingers folded back, as in
signoff/scull.toml, and every other block is its schematic, with the
sequencer as its kit-cell netlist. The limit column gives the
specification's row on that figure. The rows bind at the five sign-off
corners only, so at a crossing the limit is a reference and no sign-off.
Figures with no limit are printed for the record.

An earlier run of the same script on the schematic core, before the core
was drawn, also met every limit at every crossing. Its figures are not kept.

3. AC benches
=============

The sparam bench gives the following figures. s22_max_db is the highest S22
in band over every code, delta_max the highest magnitude of
S11·S22 - S12·S21 and mu_min the least Edwards-Sinsky mu, both from 0.1 to
10 GHz over every code.

================  =====  ============  ===========  =======  =======  =======  =======  =============  ===============
Figure            Limit  ss_cold_1v98  ff_hot_1v62  tt_1v62  tt_1v98  tt_cold  tt_hot   ss_hot_low_rc  ff_cold_high_rc
================  =====  ============  ===========  =======  =======  =======  =======  =============  ===============
s21_min_db        ≥ 10   16.1          14.49        15.3     15.47    15.94    15       14.45          16.22
s11_max_db        ≤ -7   -18.41        -15.64       -16.75   -17.31   -17.71   -16.62   -18.36         -16.55
s11_worst_code           15            15           15       15       15       15       15             15
s22_max_db               -11.01        -11.21       -17.04   -16.13   -16.67   -16.32   -13.06         -11.46
s22_worst_code           0             15           7        7        7        7        15             0
k_min             ≥ 1    5.747         7.611        6.637    6.562    6.706    6.415    9.421          2.223
k_worst_code             15            15           15       15       15       15       15             15
delta_max                0.9759        0.9729       0.9746   0.9746   0.974    0.9753   0.9723         0.9763
delta_worst_code         15            15           15       15       15       15       15             15
mu_min                   1.00015       1.00009      1.00012  1.00012  1.00012  1.00012  1.00009        1.00015
mu_worst_code            15            15           15       15       15       15       15             15
mu_worst_ghz             0.1           0.1          0.1      0.1      0.1      0.1      0.1            0.1
s21_code0_db             -9.438        -11.36       -10.3    -10.16   -9.637   -10.64   -11.45         -9.229
================  =====  ============  ===========  =======  =======  =======  =======  =============  ===============

mu is least at 0.1 GHz, the lowest point of the sweep, where both ports
reflect nearly all the power and the two-port is nearly lossless. It stays
above 1 there at every crossing, with the magnitude of Delta under 1. K is
least at ff_cold_high_rc (2.2), where the high MIM corner adds to the
capacitance of the unit drains and so to the cascodes' negative conductance
at high frequency (doc/failures.rst, note 5.8). It is 5.7 or more at the
five sign-off corners.

The steps bench gives the following figures. The code errors are the mean
in-band gain of each code, relative to code 15, less the ideal
20·log10((code + 1)/16). The S21 at 2.44 GHz is interpolated in decibels
between the two band points around it (2.4371 and 2.4464 GHz).

==================  =====  ============  ===========  ========  ========  =======  ========  =============  ===============
Figure              Limit  ss_cold_1v98  ff_hot_1v62  tt_1v62   tt_1v98   tt_cold  tt_hot    ss_hot_low_rc  ff_cold_high_rc
==================  =====  ============  ===========  ========  ========  =======  ========  =============  ===============
range_db            ≥ 18   25.54         25.64        25.59     25.62     25.57    25.64     25.73          25.44
step_min_db         ≥ 0    0.5548        0.5465       0.5513    0.5516    0.5482   0.5543    0.553          0.5491
step_worst_code            14            14           14        14        14       14        14             14
code0_error_db             -1.531        -1.658       -1.599    -1.622    -1.576   -1.644    -1.749         -1.439
code1_error_db             -0.4875       -0.4149      -0.4543   -0.4763   -0.4189  -0.507    -0.5138        -0.3946
code2_error_db             -0.1646       -0.04791     -0.1072   -0.1277   -0.0729  -0.157    -0.1422        -0.07643
code3_error_db             0.004731      0.1403       0.07379   0.05345   0.105    0.02705   0.05174        0.08819
code4_error_db             0.05898       0.1862       0.123     0.1064    0.1541   0.08029   0.1046         0.1349
code5_error_db             0.1301        0.2604       0.1973    0.1807    0.225    0.1576    0.1851         0.201
code6_error_db             0.1695        0.2956       0.2357    0.2197    0.2606   0.199     0.227          0.2346
code7_error_db             0.2065        0.3295       0.2724    0.2566    0.2942   0.2386    0.2672         0.2663
code8_error_db             0.02688       0.09762      0.05737   0.05392   0.08149  0.03332   0.04577        0.07195
code9_error_db             0.04729       0.1133       0.07675   0.07309   0.09707  0.05575   0.06841        0.08672
code10_error_db            0.05031       0.1073       0.07612   0.07281   0.09286  0.05851   0.06985        0.08342
code11_error_db            0.05934       0.1093       0.08275   0.07947   0.09596  0.06821   0.07881        0.08664
code12_error_db            0.01837       0.04787      0.03083   0.02983   0.04114  0.02094   0.02639        0.03707
code13_error_db            0.01952       0.04081      0.02883   0.02797   0.03566  0.02208   0.02634        0.03225
code14_error_db            0.004789      0.01396      0.008588  0.008298  0.01194  0.005386  0.007003       0.01087
s21_2g44_code0_db          -9.329        -11.22       -10.26    -10.13    -9.604   -10.6     -11.33         -9.135
s21_2g44_code1_db          -2.264        -3.957       -3.092    -2.957    -2.424   -3.444    -4.076         -2.069
s21_2g44_code2_db          1.582         -0.06741     0.7775    0.9139    1.444    0.428     -0.1825        1.772
s21_2g44_code3_db          4.25          2.62         3.457     3.594     4.121    3.111     2.51           4.435
s21_2g44_code4_db          6.242         4.604        5.445     5.585     6.108    5.103     4.502          6.42
s21_2g44_code5_db          7.897         6.262        7.103     7.243     7.763    6.763     6.166          8.07
s21_2g44_code6_db          9.276         7.636        8.48      8.621     9.137    8.144     7.546          9.442
s21_2g44_code7_db          10.47         8.829        9.677     9.818     10.33    9.343     8.746          10.63
s21_2g44_code8_db          11.32         9.621        10.48     10.64     11.14    10.16     9.548          11.46
s21_2g44_code9_db          12.25         10.55        11.42     11.57     12.07    11.1      10.49          12.39
s21_2g44_code10_db         13.08         11.37        12.25     12.4      12.9     11.93     11.32          13.22
s21_2g44_code11_db         13.85         12.13        13.01     13.16     13.65    12.69     12.08          13.98
s21_2g44_code12_db         14.5          12.77        13.65     13.81     14.29    13.34     12.72          14.62
s21_2g44_code13_db         15.15         13.4         14.29     14.45     14.93    13.99     13.37          15.26
s21_2g44_code14_db         15.73         13.97        14.87     15.03     15.51    14.57     13.95          15.84
s21_2g44_code15_db         16.29         14.52        15.42     15.58     16.06    15.12     14.5           16.39
==================  =====  ============  ===========  ========  ========  =======  ========  =============  ===============

The noise bench gives the following figures.

===========  ======================  ============  ===========  =======  =======  =======  ======  =============  ===============
Figure       Limit                   ss_cold_1v98  ff_hot_1v62  tt_1v62  tt_1v98  tt_cold  tt_hot  ss_hot_low_rc  ff_cold_high_rc
===========  ======================  ============  ===========  =======  =======  =======  ======  =============  ===============
nf_max_db    ≤ 4.5                   1.828         2.91         2.429    2.388    1.825    2.912   3.014          1.763
nf_rise_db   ≤ 6.5, ≤ 4.5 (stretch)  2.631         3.306        3.052    3.029    2.588    3.355   3.454          2.47
nf_code5_db                          4.459         6.216        5.481    5.417    4.414    6.267   6.468          4.233
===========  ======================  ============  ===========  =======  =======  =======  ======  =============  ===============

4. Transient benches
====================

The standby bench gives the following figures, with EN low and CLK stopped.

=======  =============  ============  ===========  =========  =========  =========  =========  =============  ===============
Figure   Limit          ss_cold_1v98  ff_hot_1v62  tt_1v62    tt_1v98    tt_cold    tt_hot     ss_hot_low_rc  ff_cold_high_rc
=======  =============  ============  ===========  =========  =========  =========  =========  =============  ===============
idd_ua   ≤ 1 (stretch)  0.00269       0.1426       0.001381   0.003802   0.001342   0.02717    0.005006       0.003391
vdda_ua                 0.001834      0.002068     0.000299   0.002168   0.0007837  0.001751   0.0008678      0.002448
vddd_ua                 0.000854      0.003397     0.0004164  0.000894   0.0005551  0.0007743  0.0004319      0.0009183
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
wake_us         ≤ 1    0.6473        0.5854       0.5857   0.585    0.5855   0.5851  0.5858         0.6472
gain_db         ≥ 10   15.83         14.13        15       15.16    15.64    14.71   14.13          15.96
ready_us               0.5816        0.5816       0.5817   0.5816   0.5816   0.5816  0.5819         0.5815
ready_rises            1             1            1        1        1        1       1              1
idda_final_ma          5.207         5.181        5.118    5.283    5.153    5.235   5.142          5.298
code_dip_share         0.8971        0.9324       0.9235   0.9098   0.9009   0.9206  0.9448         0.9006
==============  =====  ============  ===========  =======  =======  =======  ======  =============  ===============

At the two cold crossings at 1.98 V the VDDA current dips to 97.4 to 97.6%
of final some 52 ns after READY, as the dump and signal lines cross, so
wake_us ends about 65 ns after READY instead of within a few ns of it
(tt_cold dips to 98.5%). code_dip_share holds the steering drivers' own
switching spike of less than 1 ns at the code edge.

5. Findings
===========

Every block worked at every crossing, and every figure with a row met its
limit there. The lowest S21 is 14.45 dB (ss_hot_low_rc), the highest noise
figure 3.01 dB (ss_hot_low_rc), the least K 2.22 (ff_cold_high_rc) and the
slowest wake-up 0.647 us (ss_cold_1v98). No case needed a new row.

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
