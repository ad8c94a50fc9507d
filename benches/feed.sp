* feed: gain law and supply impedances with the bench feed at lfeed_nh

.include ../spice/scull_analog.spice
.include analog_fixture.spice

* 50 Ohm ports
Vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* test currents into VDUMP and VDDA, off during the S-parameter runs
Idump  0  xdut.xinput.vdump  dc 0 ac 0
Ivdda  0  vdda               dc 0 ac 0

.csparam feed_henry = {lfeed_nh*1n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter lfeed = feed_henry

* gain law, as in the steps bench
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
  wrdata band_{$code}.txt s_2_1
  destroy all
end

* impedances at code 0, where 15 units dump
alter vsteer1 dc = 0
alter vsteer2 dc = 0
alter vsteer3 dc = 0
alter vsteer4 dc = 0
alter vport1 ac = 0
alter vport2 ac = 0

alter idump ac = 1
ac dec 50 10meg 10g
wrdata vdump_impedance.txt v(xdut.xinput.vdump)
destroy all

alter idump ac = 0
alter ivdda ac = 1
ac dec 50 10meg 10g
wrdata vdda_impedance.txt v(vdda)
destroy all
.endc

.end
