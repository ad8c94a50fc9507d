* fingers: three fingers of one nfet, two of a pfet, a resistor and two capacitors
.subckt pair OUT IN VDD VSS
X0 OUT IN mid VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.5 ps=2.5 w=2 l=0.15
X1 mid IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.3 ps=2.3 w=2 l=0.15
X2 OUT IN mid VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.5 ps=2.5
+ w=2 l=0.15
X3 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.4 as=0.6 ps=2.6 w=4 l=0.15
X4 VDD IN OUT VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=2.6 as=0.4 ps=2.4 w=4 l=0.15
X5 mid OUT VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.25
X6 OUT mid VSS sky130_fd_pr__res_high_po_0p35 l=3.75
C0 OUT VSS 1.5e-15
C1 IN mid 2.5e-16
.ends pair
