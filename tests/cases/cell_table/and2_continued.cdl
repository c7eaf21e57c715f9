* prism_dr_and2_1 with its port list on a continuation line
.SUBCKT prism_dr_and2_1 A A_N B B_N
+ VGND VNB VPB VPWR Y Y_N
XNA Y_N A sna VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
