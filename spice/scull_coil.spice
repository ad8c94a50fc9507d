* ============================================================================
* scull_coil.spice    Lumped coil with Q of 10 at 2.44 GHz
* ============================================================================

* The kit has no inductor model, so this block alone uses an ideal L and R.
* The series loss is wL/10 at 2.44 GHz.

.subckt scull_coil A B l=1n

L1   A     loss  {l}
R1   loss  B     {2*3.14159265*2.44e9*l/10}

.ends scull_coil
