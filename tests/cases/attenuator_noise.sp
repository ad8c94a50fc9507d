* attenuator_noise: noise figure method on a matched 6.02 dB pad at 85 C

.temp 85
Vsource source 0 dc 0 ac 1
Rsource source in  50
Rshunt1 in     0   150
Rseries in     out 37.5
Rshunt2 out    0   150
Rload   out    0   50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* same steps as benches/noise.sp
op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = source_dtemp
noise v(out) vsource lin 3 2.4g 2.48g
setplot noise1
wrdata noise_pad.txt inoise_spectrum onoise_spectrum
.endc

.end
