* ============================================================================
* tank_probe_fixture.spice    Admittance probes at TANK, core and tank apart
* ============================================================================

* These copies sit beside the two-port fixture in the same deck and share
* only ground and the ideal static sources with it, so neither sees the
* other's excitation.

* ----------------------------------------------------------------------------
* Input stage alone
* ----------------------------------------------------------------------------

* own supply feed, as in the two-port fixture
Vsupply_core  supply_core  0          {vdd}
Lfeed_core    supply_core  feed_core  1n
Rfeed_core    feed_core    vdda_core  0.2

* The pin is filtered inside the bias block, so only its DC current counts
* and an ideal reference stands in for the bench's pfet mirror.
Iref_core     supply_core  iref_core  100u

* own drivers from the shared static levels
Xbuf_biasen_core  biasen_in 0 0 supply_core supply_core bias_en_core sky130_fd_sc_hd__buf_2
Xbuf_steer1_core  steer1_in 0 0 supply_core supply_core steer1_core  sky130_fd_sc_hd__buf_2
Xbuf_steer2_core  steer2_in 0 0 supply_core supply_core steer2_core  sky130_fd_sc_hd__buf_2
Xbuf_steer3_core  steer3_in 0 0 supply_core supply_core steer3_core  sky130_fd_sc_hd__buf_2
Xbuf_steer4_core  steer4_in 0 0 supply_core supply_core steer4_core  sky130_fd_sc_hd__buf_2

* RFIN on the source resistance and pad of port 1
Rsource_core  rfin_core  0  50
Cpad_core     rfin_core  0  100f

Xcore_probe  vdda_core 0 rfin_core tank_core iref_core bias_en_core
+            steer1_core steer2_core steer3_core steer4_core scull_input

* TANK fed from VDDA through a choke and driven through a block
Lchoke_core   vdda_core        tank_core  1
Cblock_core   probe_core_in    tank_core  1u
Vprobe_core   probe_core_in    0          dc 0 ac 1

* ----------------------------------------------------------------------------
* Tank and match alone
* ----------------------------------------------------------------------------

* VDDA is an ideal return here, and RFOUT carries the wire load, pad and
* 50 Ohm of port 2.
Vsupply_tank  vdda_tank  0  {vdd}
Xtank_probe   vdda_tank 0 tank_tank rfout_tank scull_tank
Cw_rfout_tank rfout_tank  0  25f
Cpad_tank     rfout_tank  0  100f
Rload_tank    rfout_tank  0  50

Cblock_tank   probe_tank_in  tank_tank  1u
Vprobe_tank   probe_tank_in  0          dc 0 ac 1
