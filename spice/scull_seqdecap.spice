* ============================================================================
* scull_seqdecap.spice    Damped VDDD decoupling of the sequencer
* ============================================================================

* MIM area estimate: C = 2 fF/um2 x (w + 0.15) x (l + 0.15).

.subckt scull_seqdecap VDDD VSS

* direct decoupling, 2 x 2.5 pF
XCv1  VDDD  VSS    sky130_fd_pr__cap_mim_m3_1  w=35.2   l=35.2
XCv2  VDDD  VSS    sky130_fd_pr__cap_mim_m3_1  w=35.2   l=35.2

* damped section, 3 x (2.7 pF + 47 Ohm)
* Together 8.1 pF and 15.7 Ohm, which hold the resonance with the 1 nH
* supply feed near 1.7 GHz to a Q of about 1.6.
XCr1  VDDD  damp1  sky130_fd_pr__cap_mim_m3_1  w=36.59  l=36.59
XCr2  VDDD  damp2  sky130_fd_pr__cap_mim_m3_1  w=36.59  l=36.59
XCr3  VDDD  damp3  sky130_fd_pr__cap_mim_m3_1  w=36.59  l=36.59
XRd1  damp1 VSS VSS  sky130_fd_pr__res_high_po  w=16  l=1
XRd2  damp2 VSS VSS  sky130_fd_pr__res_high_po  w=16  l=1
XRd3  damp3 VSS VSS  sky130_fd_pr__res_high_po  w=16  l=1

.ends scull_seqdecap
