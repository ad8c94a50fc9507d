* bias_vdda: mirror ratio of scull_analog at five VDDA levels

.include ../spice/scull_analog.spice
.include analog_fixture.spice

* 50 Ohm source and load
Rsource rfin  0  50
Rload   rfout 0  50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* VDDA held 3 us at each of 1.62, 1.71, 1.80, 1.89 and 1.98 V, 100 ns
* ramps between; the IREF reference stays on the corner's vdd
alter vsupply dc = 1.62
alter @vsupply[pwl] = [ 0 1.62 3u 1.62 3.1u 1.71 6.1u 1.71 6.2u 1.80 9.2u 1.80 9.3u 1.89 12.3u 1.89 12.4u 1.98 15.4u 1.98 ]

tran 5n 15.4u 0 20n
wrdata bias_vdda.txt v(supply) i(vmeter_r) i(l.xdut.xinput.xls.l1)
.endc

.end
