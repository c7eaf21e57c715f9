* prism_dr_and2_1 with Y and Y_N swapped in the port list
.SUBCKT prism_dr_and2_1 A A_N B B_N VGND VNB VPB VPWR Y_N Y
XPY Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPYN Y_N Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 Y_N A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XN3 Y A_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XN4 Y B_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
.ENDS
