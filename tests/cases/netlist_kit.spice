* netlist_kit.spice    Two cell headers in the kit's pin order

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
