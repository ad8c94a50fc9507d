* ============================================================================
* scull_input.spice    Input stage: core, bias, decaps, input coils
* ============================================================================

.subckt scull_input VDDA VSS RFIN TANK IREF BIAS_EN STEER1 STEER2 STEER3 STEER4

* blocks
Xcore   VDDA VSS RFG SRC TANK VCAS STEER1 STEER2 STEER3 STEER4
+       CGS0 CGS1 CGS2 CGS3 CGS4 CGD1 CGD2 CGD3 CGD4 scull_core
Xdecap  VDDA VSS RFIN VB CGS0 CGS1 CGS2 CGS3 CGS4 CGD1 CGD2 CGD3 CGD4 scull_decap
Xbias   VDDA VSS IREF BIAS_EN VB VCAS scull_bias

* input match coils, off the core
Xlg     VB  RFG scull_coil l=8.5n
Xls     SRC VSS scull_coil l=0.7n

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
Cw_cgs0   CGS0    VSS  8f
Cw_cgs1   CGS1    VSS  8f
Cw_cgs2   CGS2    VSS  8f
Cw_cgs3   CGS3    VSS  8f
Cw_cgs4   CGS4    VSS  8f
Cw_cgd1   CGD1    VSS  8f
Cw_cgd2   CGD2    VSS  8f
Cw_cgd3   CGD3    VSS  8f
Cw_cgd4   CGD4    VSS  8f

.ends scull_input
