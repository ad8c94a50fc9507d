* ============================================================================
* macro_fixture.spice    Supplies, reference and drivers around scull
* ============================================================================

.csparam vsup = {vdd}

* supplies, each pin fed through 1 nH and 0.2 Ohm and a current meter
Vsupply  supply   0  {vdd}
Vref     refsup   0  {vdd}
Lfeed_a  supply   feed_a   1n
Rfeed_a  feed_a   meter_a  0.2
Vmeter_a meter_a  vdda     0
Lfeed_d  supply   feed_d   1n
Rfeed_d  feed_d   meter_d  0.2
Vmeter_d meter_d  vddd     0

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

* CLK, EN and GAIN through kit buffers; READY into an inverter
Xbuf_clk   clk_in   0 0 supply supply clk   sky130_fd_sc_hd__buf_2
Xbuf_en    en_in    0 0 supply supply en    sky130_fd_sc_hd__buf_2
Xbuf_gain0 gain0_in 0 0 supply supply gain0 sky130_fd_sc_hd__buf_2
Xbuf_gain1 gain1_in 0 0 supply supply gain1 sky130_fd_sc_hd__buf_2
Xbuf_gain2 gain2_in 0 0 supply supply gain2 sky130_fd_sc_hd__buf_2
Xbuf_gain3 gain3_in 0 0 supply supply gain3 sky130_fd_sc_hd__buf_2
Xready     ready    0 0 supply supply ready_b sky130_fd_sc_hd__inv_1

* pads
Cpad_in  rfin   0  100f
Cpad_out rfout  0  100f

Xdut vdda vddd 0 rfin rfout iref clk en gain0 gain1 gain2 gain3 ready scull
