* ============================================================================
* scull_tank.spice    Output tank, coil Ld and L-match
* ============================================================================

* Ct sits across Ld, so the circulating current stays local. With the
* input stage's 0.38 pF at TANK (code 15 and tt, the sparam bench's probe,
* with the extracted core, its two TANK series resistors and the 20 fF run
* to the tank) and Cm it tunes the tank. Ct is kept small, because a MIM corner across the tank detunes
* the match far more than through Cm, which moves only its own series
* reactance. It is a 2.6 fF trim, because the second TANK series
* resistor's junction took most of its place.

* Rd holds the tank's Q near 5. With the coil's Q of 10 alone, the MIM
* corners of +-11% detuned the match to an S22 of -4 dB. Rd costs about
* 2 dB of S21. At 1.09 kOhm no Cm held S22 at -10 dB at both ss_hot and
* ff_cold on the redrawn core, and 0.94 kOhm cost 0.14 dB of S21 at ss_hot.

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
