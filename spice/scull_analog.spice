* ============================================================================
* scull_analog.spice    Analog level: core, bias, decaps, tank, coils
* ============================================================================

.include scull_core_wires.spice

.subckt scull_analog VDDA VSS RFIN RFOUT IREF BIAS_EN STEER1 STEER2 STEER3 STEER4

* blocks
Xcore   VDDA VSS RFG SRC TANK VCAS STEER1 STEER2 STEER3 STEER4
+       CGS0 CGS1 CGS2 CGS3 CGS4 CGD1 CGD2 CGD3 CGD4 scull_core
Xwires  VSS RFG SRC TANK VCAS
+       CGS0 CGS1 CGS2 CGS3 CGS4 CGD1 CGD2 CGD3 CGD4 scull_core_wires
Xdecap  VDDA VSS RFIN VB CGS0 CGS1 CGS2 CGS3 CGS4 CGD1 CGD2 CGD3 CGD4 scull_decap
Xbias   VDDA VSS IREF BIAS_EN VB VCAS scull_bias
Xtank   VDDA VSS TANK RFOUT scull_tank

* input match coils, off the core
Xlg     VB  RFG scull_coil l=8.5n
Xls     SRC VSS scull_coil l=0.7n

* wire loads between blocks
Cw_rfin   RFIN    VSS  25f
Cw_rfout  RFOUT   VSS  25f
Cw_vb     VB      VSS  20f
Cw_iref   IREF    VSS  10f
Cw_biasen BIAS_EN VSS  10f

.ends scull_analog
