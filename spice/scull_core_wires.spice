* ============================================================================
* scull_core_wires.spice    Estimated wire capacitance of the core nets
* ============================================================================
* Ideal capacitors to VSS, to be replaced by extraction. A unit column is
* about 10 um wide, so the 16-unit row is about 160 um. Lower metal at
* 0.15 fF/um for a 0.5 um run and 0.25 fF/um for a 2 to 3 um strap, both
* with fringe and the neighbours below.

.subckt scull_core_wires VSS RFG SRC TANK VCAS CGS0 CGS1 CGS2 CGS3 CGS4
+ CGD1 CGD2 CGD3 CGD4

* ----------------------------------------------------------------------------
* RF nets
* ----------------------------------------------------------------------------

* 160 um row plus 40 um to the coil, 1 um wide at 0.25 fF/um
Crfg   RFG   VSS  50f
* 160 um strap plus 40 um to the coil, 3 um wide
Csrc   SRC   VSS  60f
* 160 um strap plus 80 um to the coil, 3 um wide
Ctank  TANK  VSS  60f

* ----------------------------------------------------------------------------
* Bias and gate lines
* ----------------------------------------------------------------------------
* 50 um to the resistor and decap plus 10 um per unit of the slice, at
* 0.15 fF/um

* 200 um along the nine drivers
Cvcas  VCAS  VSS  30f
Ccgs0  CGS0  VSS  9f
Ccgs1  CGS1  VSS  9f
Ccgs2  CGS2  VSS  11f
Ccgs3  CGS3  VSS  14f
Ccgs4  CGS4  VSS  20f
Ccgd1  CGD1  VSS  9f
Ccgd2  CGD2  VSS  11f
Ccgd3  CGD3  VSS  14f
Ccgd4  CGD4  VSS  20f

.ends scull_core_wires
