* ============================================================================
* scull_tank.spice    Output tank, coil Ld and L-match
* ============================================================================

* Ct sits across Ld, so the circulating current stays local. With the
* extracted core (0.38 pF at TANK at code 15 and tt, the two TANK series
* resistors' junctions included), the 20 fF run to the tank and Cm it tunes
* the tank. Ct is kept small, because a MIM corner across the tank detunes
* the match far more than through Cm, which moves only its own series
* reactance. It was 0.10 pF against an estimated 60 fF of core wiring, a
* 30 fF trim when the core was drawn, and it is a 2.6 fF trim since the
* second TANK series resistor was drawn.

* Rd holds the tank's Q near 5. With the coil's Q of 10 alone, the MIM
* corners of +-11% detuned the match to an S22 of -4 dB. Rd costs about
* 2 dB of S21. At 1.09 kOhm the redrawn core left S22 at -9.45 dB at ss_hot
* and -10.59 dB at ff_cold with no Cm that met both, and 0.94 kOhm cost
* 0.14 dB of S21 at ss_hot.

.subckt scull_tank VDDA VSS TANK RFOUT

* tank coil
XLd   TANK  VDDA   scull_coil                  l=5n

* tank capacitor
XCt   TANK  VDDA   sky130_fd_pr__cap_mim_m3_1  w=1.0    l=1.0     $ 2.6 fF

* damping resistor
XRd   TANK  VDDA   VSS  sky130_fd_pr__res_high_po  w=1.41  l=2.95  $ 0.94 kOhm

* series match
XCm   TANK  RFOUT  sky130_fd_pr__cap_mim_m3_1  w=16.8   l=16.8    $ 0.57 pF

.ends scull_tank
