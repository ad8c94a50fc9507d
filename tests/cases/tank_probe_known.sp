* tank_probe_known: the TANK probe of benches/tank_probe_fixture.spice on known loads

* 2 kOhm in parallel with 0.2 pF and a -0.8 mS transconductor, so the
* conductance is -0.3 mS at every frequency
Vsupply  vdda  0  1.8
Lchoke   vdda  tank_core  1
Cblock   probe_core_in  tank_core  1u
Vprobe_core probe_core_in  0  dc 0 ac 1
Rload    tank_core  0  2k
Cload    tank_core  0  0.2p
Gactive  0  tank_core  tank_core  0  0.8m

* 1 kOhm alone, 1 mS
Cblock_tank   probe_tank_in  tank_tank  1u
Vprobe_tank   probe_tank_in  0  dc 0 ac 1
Rtank         tank_tank  0  1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 80 0.1g 20g
wrdata core_probe.txt v(tank_core) i(vprobe_core)
destroy all
ac lin 1 2.44g 2.44g
wrdata centre_probe.txt v(tank_core) i(vprobe_core) v(tank_tank) i(vprobe_tank)
.endc

.end
