* iip3: two-tone intermodulation of scull_analog at one gain code

.include ../spice/scull_analog.spice
.include analog_fixture.spice

* Two equal tones at 2.44 and 2.46 GHz through 50 Ohm, each of pin_dbm
* available power. The window from 20 to 120 ns holds whole periods of both
* tones, of their 20 MHz spacing and of the products at 2.42 and 2.48 GHz.
.param pin_level = {pin_dbm}
.param tone_amp  = {2*sqrt(2*50*1m*pwr(10, pin_level/10))}

Vtone1  tone   mid   dc 0 sin(0 {tone_amp} 2.44g)
Vtone2  mid    0     dc 0 sin(0 {tone_amp} 2.46g)
Rsource tone   rfin  50
Rload   rfout  0     50

* At the default reltol of 1e-3 a run at code 15 left a floor near -90 dBm
* between the tones, and with a 2.5 ps step it moved the lower product by
* 0.5 dB. At 1e-5 the floor fell to -109 dBm.
.options reltol=1e-5 abstol=1e-14 vntol=1e-8

.csparam gain_code = {code}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* static gain code
let bit1 = gain_code - 2*floor(gain_code/2)
let bit2 = floor(gain_code/2) - 2*floor(gain_code/4)
let bit3 = floor(gain_code/4) - 2*floor(gain_code/8)
let bit4 = floor(gain_code/8)
alter vsteer1 dc = bit1*vsup
alter vsteer2 dc = bit2*vsup
alter vsteer3 dc = bit3*vsup
alter vsteer4 dc = bit4*vsup

* fixed 5 ps step from the operating point, saved from 19 ns
tran 5p 120n 19n 5p
wrdata iip3.txt v(tone) v(rfout)
rusage time
.endc

.end
