* prism_sa_1: prism_sadfe_1 without decision feedback; Q takes D at rising CLK
.SUBCKT prism_sa_1 CLK D D_N VGND VNB VPB VPWR Q Q_N
*.PININFO CLK:I D:I D_N:I VGND:I VNB:I VPB:I VPWR:I Q:O Q_N:O
* clock inverter; the tail conducts and the resets let go while CLK is high
XPC clk_n CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.89 l=0.15 m=2
XNC clk_n CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPT tail clk_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.89 l=0.15 m=12
* input pair: D feeds the arm that decides 0, D_N the arm that decides 1
XPD arm_r D tail VPB sky130_fd_pr__pfet_01v8 w=0.89 l=0.15 m=12
XPDN arm_s D_N tail VPB sky130_fd_pr__pfet_01v8 w=0.89 l=0.15 m=12
* the feedback pairs of prism_sadfe_1, fed from the tail without M1 and M2, so that the inputs and
* both arms carry the same capacitance as there
XPFRD arm_r D tail VPB sky130_fd_pr__pfet_01v8 w=0.89 l=0.15 m=2
XPFRN arm_r D_N tail VPB sky130_fd_pr__pfet_01v8 w=0.89 l=0.15 m=2
XPFSD arm_s D tail VPB sky130_fd_pr__pfet_01v8 w=0.89 l=0.15 m=2
XPFSN arm_s D_N tail VPB sky130_fd_pr__pfet_01v8 w=0.89 l=0.15 m=2
* regenerative latch
XPS s r arm_s VPB sky130_fd_pr__pfet_01v8 w=0.89 l=0.15 m=2
XPR r s arm_r VPB sky130_fd_pr__pfet_01v8 w=0.89 l=0.15 m=2
XNS s r VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNR r s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* resets while CLK is low
XRS s clk_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRR r clk_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRAS arm_s clk_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRAR arm_r clk_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* SR latch: Q = NOR(r, Q_N), Q_N = NOR(s, Q)
XPQ1 pq r VPWR VPB sky130_fd_pr__pfet_01v8 w=0.89 l=0.15
XPQ2 Q Q_N pq VPB sky130_fd_pr__pfet_01v8 w=0.89 l=0.15
XNQ1 Q r VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNQ2 Q Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPQN1 pqn s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.89 l=0.15
XPQN2 Q_N Q pqn VPB sky130_fd_pr__pfet_01v8 w=0.89 l=0.15
XNQN1 Q_N s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNQN2 Q_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
