* prism_dr_xor2_1: dual-rail XOR, Y = A ^ B
.SUBCKT prism_dr_xor2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
*.PININFO A:I A_N:I B:I B_N:I VGND:I VNB:I VPB:I VPWR:I Y:O Y_N:O
* cross-coupled pull-ups, two devices in series each
XPYa Y Y_N py VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPYb py Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPYNa Y_N Y pyn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPYNb pyn Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Y_N network: A & B_N | A_N & B
XN1 Y_N A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN2 n1 B_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN3 Y_N B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN4 n2 A_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
* Y network: A & B | A_N & B_N
XN5 Y B n3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN6 n3 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN7 Y A_N n4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN8 n4 B_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
.ENDS
