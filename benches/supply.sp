* supply: power of the whole SCULL macro, woken at one gain code

.include ../spice/scull.spice
.include macro_fixture.spice

* reference current into the fixture's mirror, 100 uA unless a run sets iref_ua
.param iref_ua = 100
.csparam iref_set = {iref_ua*1e-6}

* EN rises at 100 ns. Power is the mean from 0.75 to 0.95 us after it, once
* READY is high and the current has settled.
Vclk   clk_in   0  pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
Ven    en_in    0  pwl(0 0 100n 0 101n {vdd})
Vgain0 gain0_in 0  {vdd*(code - 2*floor(code/2))}
Vgain1 gain1_in 0  {vdd*(floor(code/2) - 2*floor(code/4))}
Vgain2 gain2_in 0  {vdd*(floor(code/4) - 2*floor(code/8))}
Vgain3 gain3_in 0  {vdd*floor(code/8)}

* 50 Ohm source and load
Rsource rfin  0  50
Rload   rfout 0  50

* The default trapezoidal rule can step 0.6 ns across a CLK edge and flip a
* flop of the sequencer whose D is steady. Gear integration resolves the
* edges at about the same run time.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter iref dc = $&iref_set
tran 1n 1.1u 0 10n
wrdata supply.txt v(supply) v(en) v(clk) v(ready) i(vmeter_a) i(vmeter_d) i(vmeter_r)
+ i(l.xdut.xanalog.xtank.xld.l1)
.endc

.end
