* macro: SCULL woken to code 15, then a 2.44 GHz tone

.include ../spice/scull.spice
.include macro_fixture.spice

* EN rises at 200 ns. The final current is the mean from 2.0 to 2.3 us after
* it, and the tone starts at 2.5 us.
.param period = {1/2.44g}
.param phase = {2*3.14159265358979/64}
.param tone_amp = 1m

Vclk   clk_in   0  pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
Ven    en_in    0  pwl(0 0 200n 0 201n {vdd})
Vgain0 gain0_in 0  {vdd}
Vgain1 gain1_in 0  {vdd}
Vgain2 gain2_in 0  {vdd}
Vgain3 gain3_in 0  {vdd}

* tone as a 64-point sine
* Its breakpoints set the step over the tone alone. Gear integration damps
* the tanks at a coarse step: at 8 points a period the tone gain read 0.33
* to 0.47 dB under the AC figure, and at 32 points still 0.10 dB at tt.
Vtone  tone     0  pwl(
+ {0*period/64} {tone_amp*sin(0*phase)}  {1*period/64} {tone_amp*sin(1*phase)}  {2*period/64} {tone_amp*sin(2*phase)}  {3*period/64} {tone_amp*sin(3*phase)}
+ {4*period/64} {tone_amp*sin(4*phase)}  {5*period/64} {tone_amp*sin(5*phase)}  {6*period/64} {tone_amp*sin(6*phase)}  {7*period/64} {tone_amp*sin(7*phase)}
+ {8*period/64} {tone_amp*sin(8*phase)}  {9*period/64} {tone_amp*sin(9*phase)}  {10*period/64} {tone_amp*sin(10*phase)}  {11*period/64} {tone_amp*sin(11*phase)}
+ {12*period/64} {tone_amp*sin(12*phase)}  {13*period/64} {tone_amp*sin(13*phase)}  {14*period/64} {tone_amp*sin(14*phase)}  {15*period/64} {tone_amp*sin(15*phase)}
+ {16*period/64} {tone_amp*sin(16*phase)}  {17*period/64} {tone_amp*sin(17*phase)}  {18*period/64} {tone_amp*sin(18*phase)}  {19*period/64} {tone_amp*sin(19*phase)}
+ {20*period/64} {tone_amp*sin(20*phase)}  {21*period/64} {tone_amp*sin(21*phase)}  {22*period/64} {tone_amp*sin(22*phase)}  {23*period/64} {tone_amp*sin(23*phase)}
+ {24*period/64} {tone_amp*sin(24*phase)}  {25*period/64} {tone_amp*sin(25*phase)}  {26*period/64} {tone_amp*sin(26*phase)}  {27*period/64} {tone_amp*sin(27*phase)}
+ {28*period/64} {tone_amp*sin(28*phase)}  {29*period/64} {tone_amp*sin(29*phase)}  {30*period/64} {tone_amp*sin(30*phase)}  {31*period/64} {tone_amp*sin(31*phase)}
+ {32*period/64} {tone_amp*sin(32*phase)}  {33*period/64} {tone_amp*sin(33*phase)}  {34*period/64} {tone_amp*sin(34*phase)}  {35*period/64} {tone_amp*sin(35*phase)}
+ {36*period/64} {tone_amp*sin(36*phase)}  {37*period/64} {tone_amp*sin(37*phase)}  {38*period/64} {tone_amp*sin(38*phase)}  {39*period/64} {tone_amp*sin(39*phase)}
+ {40*period/64} {tone_amp*sin(40*phase)}  {41*period/64} {tone_amp*sin(41*phase)}  {42*period/64} {tone_amp*sin(42*phase)}  {43*period/64} {tone_amp*sin(43*phase)}
+ {44*period/64} {tone_amp*sin(44*phase)}  {45*period/64} {tone_amp*sin(45*phase)}  {46*period/64} {tone_amp*sin(46*phase)}  {47*period/64} {tone_amp*sin(47*phase)}
+ {48*period/64} {tone_amp*sin(48*phase)}  {49*period/64} {tone_amp*sin(49*phase)}  {50*period/64} {tone_amp*sin(50*phase)}  {51*period/64} {tone_amp*sin(51*phase)}
+ {52*period/64} {tone_amp*sin(52*phase)}  {53*period/64} {tone_amp*sin(53*phase)}  {54*period/64} {tone_amp*sin(54*phase)}  {55*period/64} {tone_amp*sin(55*phase)}
+ {56*period/64} {tone_amp*sin(56*phase)}  {57*period/64} {tone_amp*sin(57*phase)}  {58*period/64} {tone_amp*sin(58*phase)}  {59*period/64} {tone_amp*sin(59*phase)}
+ {60*period/64} {tone_amp*sin(60*phase)}  {61*period/64} {tone_amp*sin(61*phase)}  {62*period/64} {tone_amp*sin(62*phase)}  {63*period/64} {tone_amp*sin(63*phase)}
+ {64*period/64} {tone_amp*sin(64*phase)}
+ ) r=0 td=2.5u
Rsource tone  rfin  50
Rload   rfout 0     50

* The default trapezoidal rule can step 0.6 ns across a CLK edge and flip a
* flop of the sequencer whose D is steady. Gear integration resolves the
* edges at about the same run time.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2.507u 0 10n
wrdata macro.txt v(en) v(clk) v(ready) i(vmeter_a) i(vmeter_d) i(vmeter_r) v(tone) v(rfout)
+ i(l.xdut.xanalog.xtank.xld.l1) v(xdut.xanalog.xinput.cgs0)
rusage time
.endc

.end
