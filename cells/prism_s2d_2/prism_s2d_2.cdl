* prism_s2d_2: full-swing A to the dual-rail pair Y, Y_N (Y = A)
.SUBCKT prism_s2d_2 A VGND VNB VPB VPWR Y Y_N
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O Y_N:O
* input inverter
XPI a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15 m=2
XNI a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* Y = NOR(a_n, Y_N)
XPY1 py a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15 m=3
XPY2 Y Y_N py VPB sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15 m=3
XNY Y a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XNYF Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* Y_N = NOR(A, Y)
XPYN1 pyn A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15 m=3
XPYN2 Y_N Y pyn VPB sky130_fd_pr__pfet_01v8_hvt w=0.89 l=0.15 m=3
XNYN Y_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XNYNF Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
