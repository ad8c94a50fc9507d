* ============================================================================
* scull_tank.spice    Output tank, coil Ld and L-match
* ============================================================================

* Ct sits across Ld, so the circulating current stays local. With the
* signal cascode drains, the extracted core's 126 fF at TANK, the 20 fF run
* to the tank and Cm it tunes the tank. Ct is kept small, because a MIM
* corner across the tank detunes the match far more than through Cm, which
* moves only its own series reactance. It was 0.10 pF against an estimated
* 60 fF of core wiring, and it fell to a 30 fF trim when the core was drawn.

* Rd holds the tank's Q near 5. With the coil's Q of 10 alone, the MIM
* corners of +-11% detuned the match to an S22 of -4 dB. Rd costs about
* 2 dB of S21.

.subckt scull_tank VDDA VSS TANK RFOUT

* tank coil
XLd   TANK  VDDA   scull_coil                  l=5n

* tank capacitor
XCt   TANK  VDDA   sky130_fd_pr__cap_mim_m3_1  w=3.72   l=3.72    $ 0.03 pF

* damping resistor
XRd   TANK  VDDA   VSS  sky130_fd_pr__res_high_po  w=1.41  l=3.6   $ 1.1 kOhm

* series match
XCm   TANK  RFOUT  sky130_fd_pr__cap_mim_m3_1  w=16.9   l=16.9    $ 0.58 pF

.ends scull_tank
