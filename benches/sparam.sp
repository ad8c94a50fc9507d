* sparam: S-parameters of scull_analog over every gain code

.include ../spice/scull_analog.spice
.include analog_fixture.spice
.include tank_probe_fixture.spice

* 50 Ohm ports
Vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* coil self-resonance scale of the run, 1 unless a record run sets it
.csparam srf_scale = {coil_srf_scale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

echo "coil_srf_scale = $&srf_scale"

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit1 = $code - 2*floor($code/2)
  let bit2 = floor($code/2) - 2*floor($code/4)
  let bit3 = floor($code/4) - 2*floor($code/8)
  let bit4 = floor($code/8)
  alter vsteer1 dc = bit1*vsup
  alter vsteer2 dc = bit2*vsup
  alter vsteer3 dc = bit3*vsup
  alter vsteer4 dc = bit4*vsup

  * two-port in band, to 10 GHz and past 20 GHz, whose last points ngspice
  * leaves short of the stop
  sp lin 10 2.4g 2.4835g
  wrdata band_{$code}.txt s_1_1 s_2_1 s_1_2 s_2_2
  destroy all

  sp dec 40 0.1g 10g
  wrdata wide_{$code}.txt s_1_1 s_2_1 s_1_2 s_2_2
  destroy all

  sp dec 80 0.1g 21g
  wrdata full_{$code}.txt s_1_1 s_2_1 s_1_2 s_2_2
  destroy all

  * core and tank admittance probes
  ac dec 80 0.1g 20g
  wrdata core_{$code}.txt v(tank_core) i(vprobe_core)
  destroy all

  ac lin 1 2.44g 2.44g
  wrdata centre_{$code}.txt v(tank_core) i(vprobe_core) v(tank_tank) i(vprobe_tank)
  destroy all
end
.endc

.end
