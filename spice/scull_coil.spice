* ============================================================================
* scull_coil.spice    Lumped coil with winding capacitance, Q of 10
* ============================================================================

* The kit's spiral models come in three fixed sizes, none of them a value used
* here, so this block alone uses an ideal L, R and C. At 2.44 GHz the coil
* presents exactly l with a Q of 10, so the matches sized on l keep their
* values. The winding capacitance across the terminals sets its
* self-resonance.

* Self-resonance is an assumption, not an EM run. It follows the kit's three
* lumped spiral models, simulated with one end and the substrate grounded:
* 9.9 nH at 3.53 GHz (ind_05_220), 5.8 nH at 6.51 GHz (ind_05_125) and
* 1.5 nH at 16.5 GHz (ind_03_90). Their fit, 24 GHz at 1 nH falling as
* l^-0.8, gives 6.6 GHz for Ld (5 nH), 4.7 GHz for Lg (7.65 nH) and 42 GHz
* for Ls (0.5 nH).

* A record run lowers every self-resonance by setting coil_srf_scale (0.7 for
* 30% lower), which a later .param line or `--at coil_srf_scale=0.7` does.
.param coil_srf_scale = 1

* ratio is (2.44 GHz / self-resonance)^2. The winding capacitance takes the
* share of the coil's admittance at 2.44 GHz that leaves a series L-R branch
* resonating with it at the self-resonance, and coil_branch is that branch's
* susceptance over the whole coil's. The functions stay outside the subcircuit
* because a cell included twice must not repeat an inner .param.
.func coil_ratio(l)  {pow(2.44e9/(coil_srf_scale*24e9*pow(l/1e-9, -0.8)), 2)}
.func coil_branch(l) {(1 + sqrt(1 + 0.04*coil_ratio(l)*(1 - coil_ratio(l))))/(2*(1 - coil_ratio(l)))}

.subckt scull_coil A B l=1n
L1   A     loss  {1.01*l*coil_branch(l)/(0.01 + pow(coil_branch(l), 2))}
R1   loss  B     {0.101*2*3.14159265358979*2.44e9*l/(0.01 + pow(coil_branch(l), 2))}
C1   A     B     {(coil_branch(l) - 1)/(1.01*pow(2*3.14159265358979*2.44e9, 2)*l)}
.ends scull_coil
