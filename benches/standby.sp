* standby: supply current of SCULL with EN low and CLK stopped

.include ../spice/scull.spice
.include macro_fixture.spice

Vclk   clk_in   0  0
Ven    en_in    0  0
Vgain0 gain0_in 0  {vdd}
Vgain1 gain1_in 0  {vdd}
Vgain2 gain2_in 0  {vdd}
Vgain3 gain3_in 0  {vdd}

* 50 Ohm source and load
Rsource rfin  0  50
Rload   rfout 0  50

* EN is low and CLK stopped, yet the run starts the sequencer's flops from
* their operating point, so it takes the same Gear integration as the
* benches that clock them.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2u 0 50n
wrdata standby.txt v(supply) i(vmeter_a) i(vmeter_d) i(vmeter_r)
.endc

.end
