* ============================================================================
* scull_tank.spice    Output tank, coil Ld and L-match
* ============================================================================

* Ct sits across Ld, so the circulating current stays local. Ct assumes
* 0.25 pF of signal cascode drains at TANK and the 100 fF output pad.

.subckt scull_tank VDDA VSS TANK RFOUT

* tank coil
XLd   TANK  VDDA   scull_coil                  l=5n

* tank capacitor
XCt   TANK  VDDA   sky130_fd_pr__cap_mim_m3_1  w=11.5  l=11.5   $ 0.27 pF, resonance at 2.44 GHz

* series match
XCm   TANK  RFOUT  sky130_fd_pr__cap_mim_m3_1  w=13.1  l=13.1   $ 0.35 pF, 50 Ohm seen as 770 Ohm

.ends scull_tank
