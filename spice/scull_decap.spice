* ============================================================================
* scull_decap.spice    Gate-line decaps, DC block, VDDA and VDUMP decoupling
* ============================================================================

* MIM area estimate: C = 2 fF/um2 x (w + 0.15) x (l + 0.15).

.subckt scull_decap VDDA VSS RFIN VB VDUMP CGS0 CGS1 CGS2 CGS3 CGS4 CGD1 CGD2 CGD3 CGD4

* gate-line decaps, 2 pF each
XCs0  CGS0  VSS    sky130_fd_pr__cap_mim_m3_1  w=31.5   l=31.5
XCs1  CGS1  VSS    sky130_fd_pr__cap_mim_m3_1  w=31.5   l=31.5
XCs2  CGS2  VSS    sky130_fd_pr__cap_mim_m3_1  w=31.5   l=31.5
XCs3  CGS3  VSS    sky130_fd_pr__cap_mim_m3_1  w=31.5   l=31.5
XCs4  CGS4  VSS    sky130_fd_pr__cap_mim_m3_1  w=44.6   l=44.6   $ 4 pF, eight cascode gates
XCd1  CGD1  VSS    sky130_fd_pr__cap_mim_m3_1  w=31.5   l=31.5
XCd2  CGD2  VSS    sky130_fd_pr__cap_mim_m3_1  w=31.5   l=31.5
XCd3  CGD3  VSS    sky130_fd_pr__cap_mim_m3_1  w=31.5   l=31.5
XCd4  CGD4  VSS    sky130_fd_pr__cap_mim_m3_1  w=31.5   l=31.5

* input DC block, 5 pF
XCin  RFIN  VB     sky130_fd_pr__cap_mim_m3_1  w=49.85  l=49.85

* VDDA decoupling, 4 x 12.5 pF
XCv1  VDDA  VSS    sky130_fd_pr__cap_mim_m3_1  w=78.9   l=78.9
XCv2  VDDA  VSS    sky130_fd_pr__cap_mim_m3_1  w=78.9   l=78.9
XCv3  VDDA  VSS    sky130_fd_pr__cap_mim_m3_1  w=78.9   l=78.9
XCv4  VDDA  VSS    sky130_fd_pr__cap_mim_m3_1  w=78.9   l=78.9

* Slice 4's eight cascodes feed their gate-drain current into one line. At
* 2 pF its reactance at 2.44 GHz let that line move with TANK and compressed
* code 15 against codes 0 to 7 by 0.55 dB at ff_cold. 4 pF halves it, and
* slice 4's line resistor is the shortest in the core to keep the settling.

* input snubber, 50 Ohm and 0.07 pF from RFIN
* Ls resonates with the capacitance at SRC near 11 GHz (an estimate). Above
* that the source degeneration is capacitive and the gate shows a negative
* resistance, which reached RFIN as |S11| above 1 from about 12 GHz up with
* every coil's self-resonance 30% lower. A snubber on SRC held that only at
* 0.8 pF, for 0.2 dB of S21. This one loads the port itself, where the
* gate's negative resistance is seen through Lg's winding capacitance, and
* takes about 0.06 mS at 2.44 GHz.
XRsn1 RFIN  snub  VSS  sky130_fd_pr__res_high_po  w=5.73  l=0.5
XRsn2 RFIN  snub  VSS  sky130_fd_pr__res_high_po  w=5.73  l=0.5
XCsn  snub  VSS   sky130_fd_pr__cap_mim_m3_1  w=5.77   l=5.77

* dump return, 25 pF fed from VDDA through 33 Ohm
* About 8% of the dump current's RF part reaches VDDA at 2.44 GHz, and the
* feed drops 0.14 to 0.16 V with 15 units dumping. Each resistor is the
* widest kit width at its shortest length, where the head's 59 Ohm outweighs
* the body's 42 Ohm.
XCdump1 VDUMP VSS  sky130_fd_pr__cap_mim_m3_1  w=78.9   l=78.9
XCdump2 VDUMP VSS  sky130_fd_pr__cap_mim_m3_1  w=78.9   l=78.9
XRdump1 VDDA  VDUMP VSS  sky130_fd_pr__res_high_po  w=5.73  l=0.5
XRdump2 VDDA  VDUMP VSS  sky130_fd_pr__res_high_po  w=5.73  l=0.5
XRdump3 VDDA  VDUMP VSS  sky130_fd_pr__res_high_po  w=5.73  l=0.5

* damped section, 9 x (6.9 pF + 47 Ohm)
* Together 62 pF and 5.2 Ohm, which hold the resonance with the 1 nH supply
* feed to a Q of 2 at the low capacitor corner too (eight sections gave 2.14
* there). The resistor is wide and short because its head resistance
* dominates.
XCr1  VDDA  damp1  sky130_fd_pr__cap_mim_m3_1  w=58.6   l=58.6
XCr2  VDDA  damp2  sky130_fd_pr__cap_mim_m3_1  w=58.6   l=58.6
XCr3  VDDA  damp3  sky130_fd_pr__cap_mim_m3_1  w=58.6   l=58.6
XCr4  VDDA  damp4  sky130_fd_pr__cap_mim_m3_1  w=58.6   l=58.6
XCr5  VDDA  damp5  sky130_fd_pr__cap_mim_m3_1  w=58.6   l=58.6
XCr6  VDDA  damp6  sky130_fd_pr__cap_mim_m3_1  w=58.6   l=58.6
XCr7  VDDA  damp7  sky130_fd_pr__cap_mim_m3_1  w=58.6   l=58.6
XCr8  VDDA  damp8  sky130_fd_pr__cap_mim_m3_1  w=58.6   l=58.6
XCr9  VDDA  damp9  sky130_fd_pr__cap_mim_m3_1  w=58.6   l=58.6
XRd1  damp1 VSS VSS  sky130_fd_pr__res_high_po  w=16  l=1
XRd2  damp2 VSS VSS  sky130_fd_pr__res_high_po  w=16  l=1
XRd3  damp3 VSS VSS  sky130_fd_pr__res_high_po  w=16  l=1
XRd4  damp4 VSS VSS  sky130_fd_pr__res_high_po  w=16  l=1
XRd5  damp5 VSS VSS  sky130_fd_pr__res_high_po  w=16  l=1
XRd6  damp6 VSS VSS  sky130_fd_pr__res_high_po  w=16  l=1
XRd7  damp7 VSS VSS  sky130_fd_pr__res_high_po  w=16  l=1
XRd8  damp8 VSS VSS  sky130_fd_pr__res_high_po  w=16  l=1
XRd9  damp9 VSS VSS  sky130_fd_pr__res_high_po  w=16  l=1

.ends scull_decap
