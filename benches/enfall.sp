* enfall: SCULL woken to code 15, then EN dropped with READY high

.include ../spice/scull.spice
.include macro_fixture.spice

* EN rises at 50 ns and READY follows about 575 ns later. EN falls at 726 ns,
* 7.25 ns after a rising CLK edge and 8.4 ns before a falling one, so no
* clock edge lies within the fall.
Vclk   clk_in   0  pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
Ven    en_in    0  pwl(0 0 50n 0 51n {vdd} 726n {vdd} 727n 0)
Vgain0 gain0_in 0  {vdd}
Vgain1 gain1_in 0  {vdd}
Vgain2 gain2_in 0  {vdd}
Vgain3 gain3_in 0  {vdd}

* 50 Ohm source and load
Rsource rfin  0  50
Rload   rfout 0  50

* Gear integration, as in the benches that run the sequencer
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(supply) v(en) v(ready) v(xdut.bias_en)
tran 1n 760n 0 10n
wrdata enfall.txt v(supply) v(en) v(ready) v(xdut.bias_en)
rusage time
.endc

.end
