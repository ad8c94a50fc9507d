* bias_noise: share of the poly resistors in the noise figure at code 15

.include ../spice/scull_analog.spice
.include analog_fixture.spice

* source at 290 K and a noiseless load
Vsource source 0 dc 0 ac 1
Rsource source rfin  50
Rload   rfout  0     50 noisy=0

* lone res_high_po of about 2 kOhm into a noiseless 2 kOhm, to show that
* the kit's poly resistor makes thermal noise in .noise
Vcheck  check_in 0  dc 1 ac 1
Xcheck  check_in check 0 sky130_fd_pr__res_high_po w=1.41 l=7.47
Rcheck  check    0  2k noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hold the source resistor at 290 K whatever the corner's temperature
op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = source_dtemp
wrdata check_op.txt v(check)

* poly resistor check
noise v(check) vcheck lin 3 1meg 3meg
setplot noise1
wrdata noise_check.txt onoise_spectrum
destroy all

* code 15
alter vsteer1 dc = vsup
alter vsteer2 dc = vsup
alter vsteer3 dc = vsup
alter vsteer4 dc = vsup

* every resistor noisy
noise v(rfout) vsource lin 10 2.4g 2.4835g
setplot noise1
wrdata noise_all.txt inoise_spectrum
destroy all

* gate feed Rf and Rfeed quiet
foreach name xinput.xbias.xrf xinput.xbias.xrfd
  alter @r.xdut.{$name}.rhead[noisy] = 0
  alter @r.xdut.{$name}.rbody[noisy] = 0
end
noise v(rfout) vsource lin 10 2.4g 2.4835g
setplot noise1
wrdata noise_feed.txt inoise_spectrum
destroy all

* every poly resistor quiet: gate lines and VDDA damping too
foreach name xinput.xcore.xline_signal0 xinput.xcore.xline_signal1 xinput.xcore.xline_signal2 xinput.xcore.xline_signal3 xinput.xcore.xline_signal4 xinput.xcore.xline_dump1 xinput.xcore.xline_dump2 xinput.xcore.xline_dump3 xinput.xcore.xline_dump4 xinput.xdecap.xrd1 xinput.xdecap.xrd2 xinput.xdecap.xrd3 xinput.xdecap.xrd4 xinput.xdecap.xrd5 xinput.xdecap.xrd6 xinput.xdecap.xrd7 xinput.xdecap.xrd8 xinput.xdecap.xrd9
  alter @r.xdut.{$name}.rhead[noisy] = 0
  alter @r.xdut.{$name}.rbody[noisy] = 0
end
noise v(rfout) vsource lin 10 2.4g 2.4835g
setplot noise1
wrdata noise_quiet.txt inoise_spectrum
destroy all
.endc

.end
