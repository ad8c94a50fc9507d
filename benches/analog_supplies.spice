* ============================================================================
* analog_supplies.spice    Supply, reference and static drivers
* ============================================================================

.csparam vsup = {vdd}

* supplies
Vsupply  supply   0  {vdd}
Vref     refsup   0  {vdd}
Lfeed    supply   feed  1n
Rfeed    feed     vdda  0.2

* IREF from a low-voltage cascode pfet_01v8 mirror on its own supply. The
* cascode holds 100 uA with the pin anywhere from 0.6 to 1.1 V at ss_cold,
* and an open pin draws only the mirror's leakage.
Iref     refgate  0  100u
Rrefb    refbias  refgate  4k
Xrefd    refmid1  refbias  refsup   refsup sky130_fd_pr__pfet_01v8 w=80 l=1   nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xrefdc   refbias  refgate  refmid1  refsup sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xrefo    refmid2  refbias  refsup   refsup sky130_fd_pr__pfet_01v8 w=80 l=1   nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xrefoc   irefsrc  refgate  refmid2  refsup sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Vmeter_r irefsrc  iref     0

* static control levels through kit buffers
Vbiasen  biasen_in 0  {vdd}
Vsteer1  steer1_in 0  0
Vsteer2  steer2_in 0  0
Vsteer3  steer3_in 0  0
Vsteer4  steer4_in 0  0
Xbuf_biasen biasen_in 0 0 supply supply bias_en sky130_fd_sc_hd__buf_2
Xbuf_steer1 steer1_in 0 0 supply supply steer1  sky130_fd_sc_hd__buf_2
Xbuf_steer2 steer2_in 0 0 supply supply steer2  sky130_fd_sc_hd__buf_2
Xbuf_steer3 steer3_in 0 0 supply supply steer3  sky130_fd_sc_hd__buf_2
Xbuf_steer4 steer4_in 0 0 supply supply steer4  sky130_fd_sc_hd__buf_2
