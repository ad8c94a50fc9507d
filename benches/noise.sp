* noise: noise figure of scull_analog at codes 15 and 5

.include ../spice/scull_analog.spice
.include analog_fixture.spice

* source at 290 K and a noiseless load
Vsource source 0 dc 0 ac 1
Rsource source rfin  50
Rload   rfout  0     50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hold the source resistor at 290 K whatever the corner's temperature
op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = source_dtemp

* code 15
alter vsteer1 dc = vsup
alter vsteer2 dc = vsup
alter vsteer3 dc = vsup
alter vsteer4 dc = vsup
noise v(rfout) vsource lin 10 2.4g 2.4835g
setplot noise1
wrdata noise_15.txt inoise_spectrum onoise_spectrum
destroy all

* code 5: slices 1 and 3, six units
alter vsteer2 dc = 0
alter vsteer4 dc = 0
noise v(rfout) vsource lin 10 2.4g 2.4835g
setplot noise1
wrdata noise_5.txt inoise_spectrum onoise_spectrum
destroy all
.endc

.end
