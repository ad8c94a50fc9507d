* ============================================================================
* tank.spice    Tank and match at TANK, behind the VDDA supply network
* ============================================================================

.include ../analog_supplies.spice

* The decap block carries the VDDA decoupling and the VDUMP network, which
* hangs on VDDA through its feed. Its other nets are grounded, because their
* capacitors see no signal here.
Xtank    vdda 0 tank rfout scull_tank
Xdecap   vdda 0 0 0 vdump 0 0 0 0 0 0 0 0 0 scull_decap

* wire load and pad at RFOUT, and a noiseless 50 Ohm load
Cw_rfout rfout   0  {cw_rfout}
Cpad_out rfout   0  100f
Rload    rfout   0  50 noisy=0

* port at TANK, DC blocked because Ld holds TANK at VDDA
Ctee     port    tank  1u
Vport    port    0     dc 0 ac 1
Hsense   sense   0     Vport 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 10 2.4g 2.4835g
wrdata tank_band.txt v(rfout) i(vport)
destroy all
ac lin 1 2.44g 2.44g
wrdata tank_centre.txt v(rfout) i(vport)
destroy all

* short-circuit noise current of the tank at TANK
noise v(sense) vport lin 10 2.4g 2.4835g
setplot noise1
wrdata tank_noise_band.txt onoise_spectrum
destroy all
noise v(sense) vport lin 1 2.44g 2.44g
setplot noise1
wrdata tank_noise_centre.txt onoise_spectrum
destroy all
.endc
