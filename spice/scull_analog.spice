* ============================================================================
* scull_analog.spice    Analog level: input stage, tank and match
* ============================================================================

.include scull_input.spice

.subckt scull_analog VDDA VSS RFIN RFOUT IREF BIAS_EN STEER1 STEER2 STEER3 STEER4

* The input stage ends at TANK, where the model bench puts its second port.
Xinput  VDDA VSS RFIN TANK IREF BIAS_EN STEER1 STEER2 STEER3 STEER4 scull_input
Xtank   VDDA VSS TANK RFOUT scull_tank

* wire load, tank to the output pad
Cw_rfout  RFOUT   VSS  25f

.ends scull_analog
