* ============================================================================
* scull_core.spice    Split input units, cascodes and steering drivers
* ============================================================================
* Junction estimate for every MOS: 0.29 um diffusions, (nf+1) strips shared,
* the odd strip to the source, pd/ps = 2 x (finger width + 0.29) per strip.

.subckt scull_core VDDA VSS RFG SRC TANK VDUMP VCAS VCASW STEER1 STEER2 STEER3 STEER4
+ CGS0 CGS1 CGS2 CGS3 CGS4 CGD1 CGD2 CGD3 CGD4

* ----------------------------------------------------------------------------
* Input units
* ----------------------------------------------------------------------------
* 24 um as 12 fingers of 2 um, 300 uA each. The bias reference is exactly
* 1/3 of this unit, so the size must change together with the bias block.

* slice 0
Xinput0   drain0   RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
* slice 1
Xinput1   drain1   RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
* slice 2
Xinput2   drain2   RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xinput3   drain3   RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
* slice 3
Xinput4   drain4   RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xinput5   drain5   RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xinput6   drain6   RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xinput7   drain7   RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
* slice 4
Xinput8   drain8   RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xinput9   drain9   RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xinput10  drain10  RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xinput11  drain11  RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xinput12  drain12  RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xinput13  drain13  RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xinput14  drain14  RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xinput15  drain15  RFG  SRC  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06

* ----------------------------------------------------------------------------
* Signal cascodes
* ----------------------------------------------------------------------------
* Same size as the unit, but 0.25 um long. At 0.15 um the sixteen active
* cascodes loaded the tank enough to compress the gain law by 1.4 dB at
* code 3.

Xsignal0   tank_bus CGS0  drain0   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xsignal1   tank_bus CGS1  drain1   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xsignal2   tank_bus CGS2  drain2   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xsignal3   tank_bus CGS2  drain3   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xsignal4   tank_bus CGS3  drain4   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xsignal5   tank_bus CGS3  drain5   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xsignal6   tank_bus CGS3  drain6   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xsignal7   tank_bus CGS3  drain7   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xsignal8   tank_bus CGS4  drain8   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xsignal9   tank_bus CGS4  drain9   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xsignal10  tank_bus CGS4  drain10  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xsignal11  tank_bus CGS4  drain11  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xsignal12  tank_bus CGS4  drain12  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xsignal13  tank_bus CGS4  drain13  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xsignal14  tank_bus CGS4  drain14  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xsignal15  tank_bus CGS4  drain15  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06

* ----------------------------------------------------------------------------
* Dump cascodes
* ----------------------------------------------------------------------------
* Same as the signal cascodes. Slice 0 never dumps. Its dump cascode stays, gate
* on VSS, so every unit drain carries the same load. The drains return on
* VDUMP, decoupled outside the core, so the dump current stays out of Ld.

Xdump0   VDUMP VSS   drain0   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xdump1   VDUMP CGD1  drain1   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xdump2   VDUMP CGD2  drain2   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xdump3   VDUMP CGD2  drain3   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xdump4   VDUMP CGD3  drain4   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xdump5   VDUMP CGD3  drain5   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xdump6   VDUMP CGD3  drain6   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xdump7   VDUMP CGD3  drain7   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xdump8   VDUMP CGD4  drain8   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xdump9   VDUMP CGD4  drain9   VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xdump10  VDUMP CGD4  drain10  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xdump11  VDUMP CGD4  drain11  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xdump12  VDUMP CGD4  drain12  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xdump13  VDUMP CGD4  drain13  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xdump14  VDUMP CGD4  drain14  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xdump15  VDUMP CGD4  drain15  VSS  sky130_fd_pr__nfet_01v8  w=24 l=0.25 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06

* ----------------------------------------------------------------------------
* Local gate decaps
* ----------------------------------------------------------------------------
* One nfet in inversion beside every cascode, gate on its line, so that the
* cascode's RF ground no longer rests on the run to the decap outside the
* core. About 110 fF (signal, 2.5/6 um) and 80 fF (dump, 1.8/6 um) with the
* line at VCAS. A line at 0 V leaves its nfet depleted, but its cascodes are
* then off.
Xdecap_signal0   VSS  CGS0  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecap_signal1   VSS  CGS1  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecap_signal2   VSS  CGS2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecap_signal3   VSS  CGS2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecap_signal4   VSS  CGS3  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecap_signal5   VSS  CGS3  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecap_signal6   VSS  CGS3  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecap_signal7   VSS  CGS3  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecap_signal8   VSS  CGS4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecap_signal9   VSS  CGS4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecap_signal10  VSS  CGS4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecap_signal11  VSS  CGS4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecap_signal12  VSS  CGS4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecap_signal13  VSS  CGS4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecap_signal14  VSS  CGS4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdecap_signal15  VSS  CGS4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5 l=6 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

Xdecap_dump1     VSS  CGD1  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8 l=6 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xdecap_dump2     VSS  CGD2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8 l=6 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xdecap_dump3     VSS  CGD2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8 l=6 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xdecap_dump4     VSS  CGD3  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8 l=6 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xdecap_dump5     VSS  CGD3  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8 l=6 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xdecap_dump6     VSS  CGD3  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8 l=6 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xdecap_dump7     VSS  CGD3  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8 l=6 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xdecap_dump8     VSS  CGD4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8 l=6 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xdecap_dump9     VSS  CGD4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8 l=6 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xdecap_dump10    VSS  CGD4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8 l=6 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xdecap_dump11    VSS  CGD4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8 l=6 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xdecap_dump12    VSS  CGD4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8 l=6 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xdecap_dump13    VSS  CGD4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8 l=6 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xdecap_dump14    VSS  CGD4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8 l=6 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xdecap_dump15    VSS  CGD4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8 l=6 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* ----------------------------------------------------------------------------
* TANK series resistor
* ----------------------------------------------------------------------------
* The contacted strips of every cascode finger couple its drain to the unit
* drain by about 1.65 fF, which makes the active signal cascodes a negative
* conductance at TANK from about 5 GHz (-0.51 mS at 10.0 GHz at code 15 and
* ff_cold with Rs removed, extracted core). About 5.7 Ohm in
* series with the cascodes' 0.3 pF output turns it into loss there, while the
* unit currents pass unchanged in band. Two of the kit's shortest resistors
* in parallel, 11.5 Ohm each.

Xtank_series1  tank_bus  TANK  VSS  sky130_fd_pr__res_generic_nd  w=22 l=2.1
Xtank_series2  tank_bus  TANK  VSS  sky130_fd_pr__res_generic_nd  w=22 l=2.1

* ----------------------------------------------------------------------------
* Gate line resistors
* ----------------------------------------------------------------------------
* About 1.6 to 4.5 kOhm at tt. Each is sized so that its line, with the
* local gate decaps (about 110 fF a signal cascode and 80 fF a dump cascode)
* and, on a switched line, the pass pfet's 2 kOhm at ss_cold, settles as
* fast as a 4.7 kOhm line on its 2 pF outside decap alone (about 40 ns to 2%
* at tt). Slice 4's signal line has a 4 pF outside decap and the shortest
* resistor. With 4.7 kOhm on every line, the local decaps left the tank
* current 0.46 dB short when READY rose at ss_cold.

Xline_signal0  VCAS            CGS0  VSS  sky130_fd_pr__res_high_po  w=0.35 l=3.52
Xline_signal1  signal_drive1   CGS1  VSS  sky130_fd_pr__res_high_po  w=0.35 l=3.43
Xline_signal2  signal_drive2   CGS2  VSS  sky130_fd_pr__res_high_po  w=0.35 l=3.14
Xline_signal3  signal_drive3   CGS3  VSS  sky130_fd_pr__res_high_po  w=0.35 l=2.63
Xline_signal4  signal_drive4   CGS4  VSS  sky130_fd_pr__res_high_po  w=0.35 l=0.86
Xline_dump1    dump_drive1     CGD1  VSS  sky130_fd_pr__res_high_po  w=0.35 l=3.51
Xline_dump2    dump_drive2     CGD2  VSS  sky130_fd_pr__res_high_po  w=0.35 l=3.29
Xline_dump3    dump_drive3     CGD3  VSS  sky130_fd_pr__res_high_po  w=0.35 l=2.90
Xline_dump4    dump_drive4     CGD4  VSS  sky130_fd_pr__res_high_po  w=0.35 l=2.25

* ----------------------------------------------------------------------------
* Steering drivers
* ----------------------------------------------------------------------------
* The line drivers are inverters with the pfet source on VCAS. The pfet body
* sits on VDDA, 0.6 V above its source at ss_cold, which raises |Vtp| to
* about 1.06 V with VCAS at 1.0 V, so the pass pfet is just below threshold
* there. It is 128 um wide to keep it near 2 kOhm at ss_cold and so to settle
* a line in 80 ns.

* Both pass gates are driven by slow inverters (1/1 um pfet, 0.5/1 um nfet)
* in a chain, STEER to steer_b to dump_gate, so the two 128 um gates swing
* together in opposite directions and their couplings into the n-wells on
* VDDA cancel. With the dump gate on STEER and a 4/0.15 um inverter the VDDA
* current spiked by 35% at ff_hot, and with 0.5 um long inverters by 11.6%
* at ff_cold (extracted core).

* The pass pfets take their source from VCASW, a copy of VCAS kept for the
* switched lines, so the charge that a code change draws never pulls the
* static gate of slice 0.

* The dump pull-down has a second nfet in series whose gate is the slice's
* own signal line, so a dump line can fall only once its signal line has
* risen past a threshold. The signal pull-down has the mirror image, gated by
* the dump line. A unit is then never left with both cascodes off while the
* code changes in either direction. The series nfet is weak (0.6/0.5 um), so
* the falling line waits until the rising one is near VCAS. With 2/0.15 um
* the current dipped 14% at the crossing, because the short input devices
* lose current as both cascode gates sag and their drains fall. With
* 0.42/1 um the falling line slewed at 4 mV/ns, and the tank current took
* 126 ns to settle within 2% at ss_hot against 82 ns now.

* slice 1
Xsteer_p1    steer_b1       STEER1    VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=1.0  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
Xsteer_n1    steer_b1       STEER1    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=1.0  nf=1  ad=0.145 as=0.145 pd=1.58   ps=1.58
Xdump_inv_p1 dump_gate1     steer_b1  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=1.0  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
Xdump_inv_n1 dump_gate1     steer_b1  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=1.0  nf=1  ad=0.145 as=0.145 pd=1.58   ps=1.58
Xsignal_p1   signal_drive1  steer_b1  VCASW VDDA  sky130_fd_pr__pfet_01v8  w=128  l=0.15 nf=64 ad=18.56 as=19.14 pd=146.56 ps=151.14
Xsignal_n1   signal_drive1  steer_b1  signal_mid1  VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xsignal_m1   signal_mid1    CGD1      VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.6  l=0.5  nf=1  ad=0.174 as=0.174 pd=1.78   ps=1.78
Xdump_p1     dump_drive1    dump_gate1 VCASW VDDA  sky130_fd_pr__pfet_01v8  w=128  l=0.15 nf=64 ad=18.56 as=19.14 pd=146.56 ps=151.14
Xdump_n1     dump_drive1    dump_gate1 dump_mid1  VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xdump_m1     dump_mid1      CGS1      VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.6  l=0.5  nf=1  ad=0.174 as=0.174 pd=1.78   ps=1.78

* slice 2
Xsteer_p2    steer_b2       STEER2    VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=1.0  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
Xsteer_n2    steer_b2       STEER2    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=1.0  nf=1  ad=0.145 as=0.145 pd=1.58   ps=1.58
Xdump_inv_p2 dump_gate2     steer_b2  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=1.0  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
Xdump_inv_n2 dump_gate2     steer_b2  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=1.0  nf=1  ad=0.145 as=0.145 pd=1.58   ps=1.58
Xsignal_p2   signal_drive2  steer_b2  VCASW VDDA  sky130_fd_pr__pfet_01v8  w=128  l=0.15 nf=64 ad=18.56 as=19.14 pd=146.56 ps=151.14
Xsignal_n2   signal_drive2  steer_b2  signal_mid2  VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xsignal_m2   signal_mid2    CGD2      VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.6  l=0.5  nf=1  ad=0.174 as=0.174 pd=1.78   ps=1.78
Xdump_p2     dump_drive2    dump_gate2 VCASW VDDA  sky130_fd_pr__pfet_01v8  w=128  l=0.15 nf=64 ad=18.56 as=19.14 pd=146.56 ps=151.14
Xdump_n2     dump_drive2    dump_gate2 dump_mid2  VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xdump_m2     dump_mid2      CGS2      VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.6  l=0.5  nf=1  ad=0.174 as=0.174 pd=1.78   ps=1.78

* slice 3
Xsteer_p3    steer_b3       STEER3    VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=1.0  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
Xsteer_n3    steer_b3       STEER3    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=1.0  nf=1  ad=0.145 as=0.145 pd=1.58   ps=1.58
Xdump_inv_p3 dump_gate3     steer_b3  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=1.0  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
Xdump_inv_n3 dump_gate3     steer_b3  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=1.0  nf=1  ad=0.145 as=0.145 pd=1.58   ps=1.58
Xsignal_p3   signal_drive3  steer_b3  VCASW VDDA  sky130_fd_pr__pfet_01v8  w=128  l=0.15 nf=64 ad=18.56 as=19.14 pd=146.56 ps=151.14
Xsignal_n3   signal_drive3  steer_b3  signal_mid3  VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xsignal_m3   signal_mid3    CGD3      VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.6  l=0.5  nf=1  ad=0.174 as=0.174 pd=1.78   ps=1.78
Xdump_p3     dump_drive3    dump_gate3 VCASW VDDA  sky130_fd_pr__pfet_01v8  w=128  l=0.15 nf=64 ad=18.56 as=19.14 pd=146.56 ps=151.14
Xdump_n3     dump_drive3    dump_gate3 dump_mid3  VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xdump_m3     dump_mid3      CGS3      VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.6  l=0.5  nf=1  ad=0.174 as=0.174 pd=1.78   ps=1.78

* slice 4
Xsteer_p4    steer_b4       STEER4    VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=1.0  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
Xsteer_n4    steer_b4       STEER4    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=1.0  nf=1  ad=0.145 as=0.145 pd=1.58   ps=1.58
Xdump_inv_p4 dump_gate4     steer_b4  VDDA  VDDA  sky130_fd_pr__pfet_01v8  w=1    l=1.0  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
Xdump_inv_n4 dump_gate4     steer_b4  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=1.0  nf=1  ad=0.145 as=0.145 pd=1.58   ps=1.58
Xsignal_p4   signal_drive4  steer_b4  VCASW VDDA  sky130_fd_pr__pfet_01v8  w=128  l=0.15 nf=64 ad=18.56 as=19.14 pd=146.56 ps=151.14
Xsignal_n4   signal_drive4  steer_b4  signal_mid4  VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xsignal_m4   signal_mid4    CGD4      VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.6  l=0.5  nf=1  ad=0.174 as=0.174 pd=1.78   ps=1.78
Xdump_p4     dump_drive4    dump_gate4 VCASW VDDA  sky130_fd_pr__pfet_01v8  w=128  l=0.15 nf=64 ad=18.56 as=19.14 pd=146.56 ps=151.14
Xdump_n4     dump_drive4    dump_gate4 dump_mid4  VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
Xdump_m4     dump_mid4      CGS4      VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.6  l=0.5  nf=1  ad=0.174 as=0.174 pd=1.78   ps=1.78

.ends scull_core
