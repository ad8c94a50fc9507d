* ============================================================================
* scull_bias.spice    Low-voltage cascode mirror and power-down
* ============================================================================

* Junction estimate: nf+1 strips of wf x 0.29 um, drain gets the inner share.

.subckt scull_bias VDDA VSS IREF BIAS_EN VB VCAS VCASW

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

* local inverter
XMinp  enb    BIAS_EN  VDDA   VDDA  sky130_fd_pr__pfet_01v8  w=2     nf=1   l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMinn  enb    BIAS_EN  VSS    VSS   sky130_fd_pr__nfet_01v8  w=1     nf=1   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* IREF series switch
* An lvt pfet in its own n-well on the pin, so it keeps overdrive with the
* mirror node at 0.88 V (ss_cold) and has no body effect. A transmission
* gate has none there. The length is 1 um because the open switch sees
* the whole supply at ff_hot, where a 0.35 um one leaked 3.5 uA.
XMsw   mg     enb      IREF   IREF  sky130_fd_pr__pfet_01v8_lvt  w=80  nf=20  l=1  ad=11.6  as=12.76  pd=85.8  ps=94.38

* power-down clamps
XMdmg  mg     enb      VSS    VSS   sky130_fd_pr__nfet_01v8  w=1     nf=1   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMdcr  vcref  enb      VSS    VSS   sky130_fd_pr__nfet_01v8  w=1     nf=1   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMdca  VCAS   enb      VSS    VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMupp  pg     BIAS_EN  VDDA   VDDA  sky130_fd_pr__pfet_01v8  w=1     nf=1   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------------

XMrc   mg     vcref    ref    VSS   sky130_fd_pr__nfet_01v8  w=8     nf=4   l=0.25  ad=1.16   as=1.74   pd=9.16   ps=13.74   $ 1/3 of a unit cascode
XMref  ref    mg       VSS    VSS   sky130_fd_pr__nfet_01v8  w=8     nf=4   l=0.15  ad=1.16   as=1.74   pd=9.16   ps=13.74   $ 1/3 of a unit

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------

* feed current from IREF
XMfs   pg     mg       VSS    VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ 1/4 of Mref, about 25 uA
XMpd   pg     pg       VDDA   VDDA  sky130_fd_pr__pfet_01v8  w=4     nf=2   l=0.5   ad=0.58   as=1.16   pd=4.58   ps=9.16
XMpr   vcref  pg       VDDA   VDDA  sky130_fd_pr__pfet_01v8  w=4     nf=2   l=0.5   ad=0.58   as=1.16   pd=4.58   ps=9.16    $ 1:1
XMpb   VCAS   pg       VDDA   VDDA  sky130_fd_pr__pfet_01v8  w=8     nf=4   l=0.5   ad=1.16   as=1.74   pd=9.16   ps=13.74   $ 2:1, about 50 uA

* VCAS_REF stack
* The diode is a cascode replica at the same current density. The short
* device under it stands in for Mref's drain voltage, about 0.25 V.
XMrt   vcref  vcref    rstk   VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMrb   rstk   vcref    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XCcr   vcref  VSS      sky130_fd_pr__cap_mim_m3_1  w=22.2  l=22.2                                                           $ 1 pF

* VCAS buffer
* A source follower cannot reach VCAS_REF at 1.62 V, because an nfet_01v8
* follower needs its gate near 1.9 V. A copy of the VCAS_REF stack shunts
* the output instead, at the same density, so it tracks VCAS_REF. VCAS
* holds only static gates (slice 0's signal line and its decap), so a 2x
* copy of about 50 uA is enough. The stacks are repeated rather than made
* multi-finger, because 0.42 um fingers fall outside the model bins.
XMbt1  VCAS   VCAS     bstk1  VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMbt2  VCAS   VCAS     bstk2  VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMbb1  bstk1  VCAS     VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMbb2  bstk2  VCAS     VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XCca   VCAS   VSS      sky130_fd_pr__cap_mim_m3_1  w=44.6  l=44.6                                                           $ 4 pF

* switched-line copy of the VCAS buffer
* A 20x copy, about 0.6 mA, because the pass pfets are near threshold at
* ss_cold and lose drive with every mV that VCASW sags. With the drivers
* before the slow inverter pair, 14 stacks settled the tank 11 ns later
* than 20 after the slowest code step at ss_cold. Three times the decap
* gained under 1 ns, because the sag is set by the stacks' conductance,
* not by the first charge.
XMpbw  VCASW  pg       VDDA   VDDA  sky130_fd_pr__pfet_01v8  w=80    nf=40  l=0.5   ad=11.6   as=12.18  pd=91.6   ps=96.18
XMwt1   VCASW  VCASW    wstk1   VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt2   VCASW  VCASW    wstk2   VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt3   VCASW  VCASW    wstk3   VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt4   VCASW  VCASW    wstk4   VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt5   VCASW  VCASW    wstk5   VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt6   VCASW  VCASW    wstk6   VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt7   VCASW  VCASW    wstk7   VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt8   VCASW  VCASW    wstk8   VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt9   VCASW  VCASW    wstk9   VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt10  VCASW  VCASW    wstk10  VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt11  VCASW  VCASW    wstk11  VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt12  VCASW  VCASW    wstk12  VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt13  VCASW  VCASW    wstk13  VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt14  VCASW  VCASW    wstk14  VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt15  VCASW  VCASW    wstk15  VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt16  VCASW  VCASW    wstk16  VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt17  VCASW  VCASW    wstk17  VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt18  VCASW  VCASW    wstk18  VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt19  VCASW  VCASW    wstk19  VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwt20  VCASW  VCASW    wstk20  VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMwb1   wstk1   VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb2   wstk2   VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb3   wstk3   VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb4   wstk4   VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb5   wstk5   VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb6   wstk6   VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb7   wstk7   VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb8   wstk8   VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb9   wstk9   VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb10  wstk10  VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb11  wstk11  VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb12  wstk12  VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb13  wstk13  VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb14  wstk14  VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb15  wstk15  VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb16  wstk16  VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb17  wstk17  VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb18  wstk18  VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb19  wstk19  VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMwb20  wstk20  VCASW    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42  nf=1   l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XCcw   VCASW  VSS      sky130_fd_pr__cap_mim_m3_1  w=44.6  l=44.6
XMdcw  VCASW  enb      VSS    VSS   sky130_fd_pr__nfet_01v8  w=2     nf=1   l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Gate feed
* ----------------------------------------------------------------------------

XRf    mg     mgf      VSS    sky130_fd_pr__res_high_po  w=1.41  l=7.47                                                     $ 2 kOhm
XCf    mgf    VSS      sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56                                                          $ 10 pF
XRfd   mgf    VB       VSS    sky130_fd_pr__res_high_po  w=1.41  l=11.8                                                     $ 3 kOhm

.ends scull_bias
