* codestep: scull_analog stepped 0 to 15, 15 to 0, 7 to 8 and 8 to 7 with the bias on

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

* codes 0, 15, 0, 7, 8 and 7 from 0.6 us on, 400 ns apart
* The step from 0 to 7 only sets up the step to 8.
let high = vsup
alter @vsteer1[pwl] = [ 0 0 0.6u 0 0.601u $&high 1.0u $&high 1.001u 0 1.4u 0 1.401u $&high 1.8u $&high 1.801u 0 2.2u 0 2.201u $&high ]
alter @vsteer2[pwl] = [ 0 0 0.6u 0 0.601u $&high 1.0u $&high 1.001u 0 1.4u 0 1.401u $&high 1.8u $&high 1.801u 0 2.2u 0 2.201u $&high ]
alter @vsteer3[pwl] = [ 0 0 0.6u 0 0.601u $&high 1.0u $&high 1.001u 0 1.4u 0 1.401u $&high 1.8u $&high 1.801u 0 2.2u 0 2.201u $&high ]
alter @vsteer4[pwl] = [ 0 0 0.6u 0 0.601u $&high 1.0u $&high 1.001u 0 1.8u 0 1.801u $&high 2.2u $&high 2.201u 0 ]

tran 1n 2.6u 0 2n
wrdata codestep.txt v(steer1) v(steer2) v(steer3) v(steer4) i(lfeed) i(l.xdut.xtank.xld.l1)
.endc

.end
