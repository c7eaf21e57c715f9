* defines a kit inverter only
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
r1 A Y 1k
.ends
