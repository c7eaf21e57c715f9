* prism_dr_maj3_1: dual-rail majority, Y = A & B | A & C | B & C
.SUBCKT prism_dr_maj3_1 A A_N B B_N C C_N VGND VNB VPB VPWR Y Y_N
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I VGND:I VNB:I VPB:I VPWR:I Y:O Y_N:O
* cross-coupled pull-ups, two in series each
XPYa Y Y_N py VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPYb py Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPYNa Y_N Y pyn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPYNb pyn Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Y_N network: A & (B | C) | B & C, one A device for both of its products
XN1 Y_N A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN3 n1 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN4 Y_N B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN5 n2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
* Y network: A_N & (B_N | C_N) | B_N & C_N
XN6 Y A_N n3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN7 n3 B_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN8 n3 C_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN9 Y B_N n4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN10 n4 C_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
.ENDS
