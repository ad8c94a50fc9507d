* ============================================================================
* scull.spice    SCULL macro: analog level and wake-up sequencer
* ============================================================================

.include scull_analog.spice

.subckt scull VDDA VDDD VSS RFIN RFOUT IREF CLK EN GAIN0 GAIN1 GAIN2 GAIN3 READY

Xanalog VDDA VSS RFIN RFOUT IREF BIAS_EN STEER1 STEER2 STEER3 STEER4 scull_analog
Xseq    VDDD VSS CLK EN GAIN0 GAIN1 GAIN2 GAIN3
+       BIAS_EN STEER1 STEER2 STEER3 STEER4 READY scull_seq
Xdecap  VDDD VSS scull_seqdecap

* wire loads, sequencer to analog
Cw_biasen BIAS_EN VSS  15f
Cw_steer1 STEER1  VSS  15f
Cw_steer2 STEER2  VSS  15f
Cw_steer3 STEER3  VSS  15f
Cw_steer4 STEER4  VSS  15f

.ends scull
