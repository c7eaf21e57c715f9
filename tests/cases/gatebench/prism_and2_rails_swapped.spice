* prism_dr_and2_1 with A and A_N in the wrong order
.SUBCKT prism_dr_and2_1 A_N A B B_N VGND VNB VPB VPWR Y Y_N
R1 A Y 1k
R2 A_N Y_N 1k
.ENDS
