* core_weights: DC current that each slice of the core steers into TANK

.include ../spice/scull_core.spice

* The units are biased as in the macro: a diode-connected third of a unit on
* 100 uA sets RFG. VCAS is held at 1.0 V, a little under its value in the
* macro, which leaves the weights unchanged.
Vdda   vdda   0  {vdd}
Vtank  tank   0  {vdd}
Vcas   vcas   0  1.0
Vsrc   src    0  0
Iref   vdda   rfg  100u
Xref   rfg  rfg  0  0  sky130_fd_pr__nfet_01v8  w=8 l=0.15 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.45

* Slice 0 alone for 400 ns, then slices 1 to 4 each alone for 400 ns
Vsteer1 steer1 0  pwl(0 0  400n 0  401n {vdd}  800n {vdd}  801n 0)
Vsteer2 steer2 0  pwl(0 0  800n 0  801n {vdd} 1200n {vdd} 1201n 0)
Vsteer3 steer3 0  pwl(0 0 1200n 0 1201n {vdd} 1600n {vdd} 1601n 0)
Vsteer4 steer4 0  pwl(0 0 1600n 0 1601n {vdd} 2000n {vdd} 2001n 0)

Xcore  vdda 0 rfg src tank vdda vcas vcas steer1 steer2 steer3 steer4
+      cgs0 cgs1 cgs2 cgs3 cgs4 cgd1 cgd2 cgd3 cgd4 scull_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 2u
wrdata core_weights.txt i(vtank)
.endc

.end
