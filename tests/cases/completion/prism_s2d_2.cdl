* prism_s2d_2 test schematic: a single rail into a pair through cross-coupled NOR gates
.SUBCKT prism_s2d_2 A VGND VNB VPB VPWR Y Y_N
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O Y_N:O
* !A
XPI A_B A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNI A_B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Y = NOR(!A, Y_N)
XPY1 py A_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPY2 Y Y_N py VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNY1 Y A_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNY2 Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* Y_N = NOR(A, Y)
XPN1 pn A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPN2 Y_N Y pn VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNN1 Y_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNN2 Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
