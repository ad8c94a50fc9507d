* ============================================================================
* whole.spice    scull_analog S-parameters and noise, for comparison
* ============================================================================

.include ../../spice/scull_analog.spice
.include ../analog_fixture.spice

* 50 Ohm ports, as the sparam bench has them
Vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit1 = $code - 2*floor($code/2)
  let bit2 = floor($code/2) - 2*floor($code/4)
  let bit3 = floor($code/4) - 2*floor($code/8)
  let bit4 = floor($code/8)
  alter vsteer1 dc = bit1*vsup
  alter vsteer2 dc = bit2*vsup
  alter vsteer3 dc = bit3*vsup
  alter vsteer4 dc = bit4*vsup

  sp lin 10 2.4g 2.4835g
  wrdata whole_band_{$code}.txt s_1_1 s_2_1
  destroy all
  sp lin 1 2.44g 2.44g
  wrdata whole_centre_{$code}.txt s_1_1 s_2_1
  destroy all
end
.endc
