* bias: scull_analog bias settling after BIAS_EN rises

.include ../spice/scull_analog.spice
.include analog_fixture.spice

* 50 Ohm source and load
Rsource rfin  0  50
Rload   rfout 0  50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BIAS_EN low through the operating point, rising at 100 ns
let high = vsup
alter vbiasen dc = 0
alter @vbiasen[pwl] = [ 0 0 100n 0 101n $&high ]

tran 1n 2.1u 0 5n
wrdata bias.txt v(bias_en) v(iref) v(xdut.xinput.xbias.mg) v(xdut.xinput.vb) i(vmeter_r) i(l.xdut.xinput.xls.l1)
+ v(xdut.xinput.xbias.vcref) v(xdut.xinput.vcas) v(xdut.xinput.vcasw)
.endc

.end
