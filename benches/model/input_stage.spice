* ============================================================================
* input_stage.spice    Input stage as a two-port, RFIN to TANK
* ============================================================================

.include ../../spice/scull_input.spice
.include ../analog_supplies.spice

Xdut vdda 0 rfin tank iref bias_en steer1 steer2 steer3 steer4 scull_input

* port 1: source at 290 K and the input pad
Vsource  source  0      dc 0 ac 1
Rsource  source  rfin   50
Cpad_in  rfin    0      100f

* Port 2 holds TANK at AC ground through a bias tee, so the short-circuit
* current of the stage flows in Vport. The tee's DC arm is a copy of Ld, so
* TANK sits at its own DC voltage under the units' current.
Xld_dc   vdda    tank_dc  scull_coil l={ld}
Ltee     tank_dc tank     1
Ctee     port    tank     1u
Vport    port    0        dc 0 ac 0
Hsense   sense   0        Vport 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = source_dtemp

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit1 = $code - 2*floor($code/2)
  let bit2 = floor($code/2) - 2*floor($code/4)
  let bit3 = floor($code/4) - 2*floor($code/8)
  let bit4 = floor($code/8)
  alter vsteer1 dc = bit1*vsup
  alter vsteer2 dc = bit2*vsup
  alter vsteer3 dc = bit3*vsup
  alter vsteer4 dc = bit4*vsup

  * supply and reference currents at this code
  op
  wrdata current_{$code}.txt i(vsupply) i(vmeter_r)
  destroy all

  * drive from port 1, port 2 shorted
  alter vsource ac = 1
  alter vport ac = 0
  ac lin 10 2.4g 2.4835g
  wrdata forward_band_{$code}.txt v(rfin) i(vport)
  destroy all
  ac lin 1 2.44g 2.44g
  wrdata forward_centre_{$code}.txt v(rfin) i(vport)
  destroy all

  * drive from port 2, port 1 on its 50 Ohm
  alter vsource ac = 0
  alter vport ac = 1
  ac lin 10 2.4g 2.4835g
  wrdata reverse_band_{$code}.txt v(rfin) i(vport)
  destroy all
  ac lin 1 2.44g 2.44g
  wrdata reverse_centre_{$code}.txt v(rfin) i(vport)
  destroy all

  * short-circuit noise current at TANK, source included
  noise v(sense) vsource lin 10 2.4g 2.4835g
  setplot noise1
  wrdata noise_band_{$code}.txt onoise_spectrum
  destroy all
  noise v(sense) vsource lin 1 2.44g 2.44g
  setplot noise1
  wrdata noise_centre_{$code}.txt onoise_spectrum
  destroy all
end
.endc
