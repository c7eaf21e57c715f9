* prism_dr_and2_1 with its outputs in the wrong order
.SUBCKT prism_dr_and2_1 A A_N B B_N VGND VNB VPB VPWR Y_N Y
XNA Y_N A sna VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
