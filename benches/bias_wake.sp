* bias_wake: SCULL woken, put in standby and woken again at code 15

.include ../spice/scull.spice
.include macro_fixture.spice

* EN rises at 200 ns, falls at 2.6 us and rises again at 4.6 us. Each final
* current is the mean from 2.0 to 2.3 us after its rising edge.
Vclk   clk_in   0  pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
Ven    en_in    0  pwl(0 0 200n 0 201n {vdd} 2.6u {vdd} 2.601u 0 4.6u 0 4.601u {vdd})
Vgain0 gain0_in 0  {vdd}
Vgain1 gain1_in 0  {vdd}
Vgain2 gain2_in 0  {vdd}
Vgain3 gain3_in 0  {vdd}

* 50 Ohm source and load
Rsource rfin  0  50
Rload   rfout 0  50

* The default trapezoidal rule can flip a sequencer flop on a CLK edge.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 6.95u 0 10n
wrdata bias_wake.txt v(en) v(ready) i(vmeter_a) i(vmeter_r) v(iref)
.endc

.end
