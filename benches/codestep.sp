* codestep: scull_analog stepped from code 0 to code 15 with the bias on

.include ../spice/scull_analog.spice
.include analog_fixture.spice

* 50 Ohm source and load
Rsource rfin  0  50
Rload   rfout 0  50

* Gear integration, as in the benches that run the sequencer
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every STEER rises at 1 us, once the bias has settled
let high = vsup
alter @vsteer1[pwl] = [ 0 0 1u 0 1.001u $&high ]
alter @vsteer2[pwl] = [ 0 0 1u 0 1.001u $&high ]
alter @vsteer3[pwl] = [ 0 0 1u 0 1.001u $&high ]
alter @vsteer4[pwl] = [ 0 0 1u 0 1.001u $&high ]

tran 1n 1.4u 0 2n
wrdata codestep.txt v(steer4) i(lfeed) i(l.xdut.xtank.xld.l1)
.endc

.end
