* a netlist that defines another cell
.subckt prism_dr_or2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
R1 Y VGND 1k
R2 Y_N VGND 1k
.ends
