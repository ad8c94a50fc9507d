* ============================================================================
* whole_noise.spice    scull_analog noise figure at codes 15 and 5
* ============================================================================

.include ../../spice/scull_analog.spice
.include ../analog_fixture.spice

* source at 290 K and a noiseless load, as the noise bench has them
Vsource source 0 dc 0 ac 1
Rsource source rfin  50
Rload   rfout  0     50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = source_dtemp

foreach code 15 5
  let bit1 = $code - 2*floor($code/2)
  let bit2 = floor($code/2) - 2*floor($code/4)
  let bit3 = floor($code/4) - 2*floor($code/8)
  let bit4 = floor($code/8)
  alter vsteer1 dc = bit1*vsup
  alter vsteer2 dc = bit2*vsup
  alter vsteer3 dc = bit3*vsup
  alter vsteer4 dc = bit4*vsup

  noise v(rfout) vsource lin 10 2.4g 2.4835g
  setplot noise1
  wrdata whole_noise_band_{$code}.txt inoise_spectrum
  destroy all
  noise v(rfout) vsource lin 1 2.44g 2.44g
  setplot noise1
  wrdata whole_noise_centre_{$code}.txt inoise_spectrum
  destroy all
end
.endc
