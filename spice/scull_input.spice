* ============================================================================
* scull_input.spice    Input stage: core, bias, decaps, input coils
* ============================================================================

.subckt scull_input VDDA VSS RFIN TANK IREF BIAS_EN STEER1 STEER2 STEER3 STEER4

* blocks
Xcore   VDDA VSS RFG SRC TANK VDUMP VCAS VCASW STEER1 STEER2 STEER3 STEER4
+       CGS0 CGS1 CGS2 CGS3 CGS4 CGD1 CGD2 CGD3 CGD4 scull_core
Xdecap  VDDA VSS RFIN VB VDUMP CGS0_DC CGS1_DC CGS2_DC CGS3_DC CGS4_DC
+       CGD1_DC CGD2_DC CGD3_DC CGD4_DC scull_decap
Xbias   VDDA VSS IREF BIAS_EN VB VCAS VCASW scull_bias

* input match coils, off the core
Xlg     VB  RFG scull_coil l=7.65n
Xls     SRC VSS scull_coil l=0.5n

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
* The core's own wiring comes with its extraction. These are the runs from
* the core's edge to the coils, the tank, the bias and the decaps, on lower
* metal at 0.25 fF/um for a 1 to 3 um strap and 0.15 fF/um for a 0.5 um run.

Cw_rfin   RFIN    VSS  25f
Cw_vb     VB      VSS  20f
Cw_iref   IREF    VSS  10f
Cw_biasen BIAS_EN VSS  10f

* 40 um to Lg and Ls, 80 um to the tank
Cw_rfg    RFG     VSS  10f
Cw_src    SRC     VSS  12f
Cw_tank   TANK    VSS  20f

* 50 um from the bias and to each decap
Cw_vcas   VCAS    VSS  8f
Cw_vcasw  VCASW   VSS  8f
Cw_vdump  VDUMP   VSS  10f
Cw_cgs0   CGS0    VSS  8f
Cw_cgs1   CGS1    VSS  8f
Cw_cgs2   CGS2    VSS  8f
Cw_cgs3   CGS3    VSS  8f
Cw_cgs4   CGS4    VSS  8f
Cw_cgd1   CGD1    VSS  8f
Cw_cgd2   CGD2    VSS  8f
Cw_cgd3   CGD3    VSS  8f
Cw_cgd4   CGD4    VSS  8f

* ----------------------------------------------------------------------------
* Gate line runs
* ----------------------------------------------------------------------------
* Every cascode gate has its own decap in the core, an nfet of about 110 fF
* (signal) or 80 fF (dump) about 8 um of metal1 and metal3 away. That piece,
* about 0.01 nH and 0.2 Ohm, is left out, because at 20 GHz it is 1.3 Ohm
* against at least 70 Ohm of the decap. The rest of each line reaches the
* decap outside the core along a 0.4 um metal3 track across the unit row
* (about 170 um) and 50 um of 1 um metal3. At 0.047 Ohm/sq and about
* 1 nH/mm, with a third of the distributed track, that run is about 10 Ohm
* and 0.15 nH. The capacitance-only extraction holds neither, so the run is
* drawn here, in series with the outside decap only.

.subckt scull_gate_run A B
Rrun  A    mid  10
Lrun  mid  B    0.15n
.ends scull_gate_run

Xrun_cgs0  CGS0  CGS0_DC  scull_gate_run
Xrun_cgs1  CGS1  CGS1_DC  scull_gate_run
Xrun_cgs2  CGS2  CGS2_DC  scull_gate_run
Xrun_cgs3  CGS3  CGS3_DC  scull_gate_run
Xrun_cgs4  CGS4  CGS4_DC  scull_gate_run
Xrun_cgd1  CGD1  CGD1_DC  scull_gate_run
Xrun_cgd2  CGD2  CGD2_DC  scull_gate_run
Xrun_cgd3  CGD3  CGD3_DC  scull_gate_run
Xrun_cgd4  CGD4  CGD4_DC  scull_gate_run

.ends scull_input
