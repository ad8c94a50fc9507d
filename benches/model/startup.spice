* ============================================================================
* startup.spice    Bias start-up of scull_analog after BIAS_EN
* ============================================================================

.include ../../spice/scull_analog.spice
.include ../analog_fixture.spice

* 50 Ohm source and load
Rsource rfin  0  50
Rload   rfout 0  50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every switchable slice dumps, as while the sequencer counts
let high = vsup
alter vbiasen dc = 0
alter @vbiasen[pwl] = [ 0 0 100n 0 101n $&high ]

tran 1n 2.1u 0 5n
wrdata startup.txt v(bias_en) i(lfeed) i(vmeter_r)
.endc
