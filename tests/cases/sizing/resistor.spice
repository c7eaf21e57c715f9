* prism_dr_and2_1 with a resistor where the study reads only MOS instances
.SUBCKT prism_dr_and2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
R1 Y Y_N 1k
.ENDS
