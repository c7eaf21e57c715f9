* prism_dr_and2_1 with its outputs in the wrong order
.SUBCKT prism_dr_and2_1 A A_N B B_N VGND VNB VPB VPWR Y_N Y
RPY VPWR Y 30k
RPYN VPWR Y_N 30k
.ENDS
