* macro: SCULL woken to code 15, then a 2.44 GHz tone

.include ../spice/scull.spice
.include macro_fixture.spice

* EN rises at 200 ns. The final current is the mean from 2.0 to 2.3 us after
* it, and the tone starts at 2.3 us, so no global step limit is needed.
.param period = {1/2.44g}
.param tone_amp = 1m

Vclk   clk_in   0  pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
Ven    en_in    0  pwl(0 0 200n 0 201n {vdd})
Vgain0 gain0_in 0  {vdd}
Vgain1 gain1_in 0  {vdd}
Vgain2 gain2_in 0  {vdd}
Vgain3 gain3_in 0  {vdd}

* tone as an 8-point sine, so that its breakpoints set the step
Vtone  tone     0  pwl(
+ {0*period/8} {+0.00000*tone_amp}
+ {1*period/8} {+0.70711*tone_amp}
+ {2*period/8} {+1.00000*tone_amp}
+ {3*period/8} {+0.70711*tone_amp}
+ {4*period/8} {+0.00000*tone_amp}
+ {5*period/8} {-0.70711*tone_amp}
+ {6*period/8} {-1.00000*tone_amp}
+ {7*period/8} {-0.70711*tone_amp}
+ {8*period/8} {-0.00000*tone_amp}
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
tran 1n 2.526u 0 10n
wrdata macro.txt v(en) v(ready) i(vmeter_a) i(vmeter_d) i(vmeter_r) v(tone) v(rfout)
rusage time
.endc

.end
