* prism_dr_and2_1 with a device line that lost its sizes
.SUBCKT prism_dr_and2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
XPY Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPYN Y_N Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt
.ENDS
