* prism_dr_and2_1: dual-rail AND, Y = A & B
.SUBCKT prism_dr_and2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
*.PININFO A:I A_N:I B:I B_N:I VGND:I VNB:I VPB:I VPWR:I Y:O Y_N:O
* cross-coupled pull-ups, two in series
XPYa Y Y_N py VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPYb py Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPYNa Y_N Y pyn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPYNb pyn Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Y_N network: A & B
XNA Y_N A sna VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XNB sna B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
* Y network: A_N | B_N
XNAN Y A_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XNBN Y B_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
.ENDS
