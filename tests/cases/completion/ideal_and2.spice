* prism_dr_and2_1 from ideal sources, for a hand check of the overlap figure: Y is the lower of A and B
* and Y_N the higher of A_N and B_N, so the output rails are the input ramps themselves
.subckt prism_dr_and2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
BY Y VGND V = min(v(A), v(B))
BYN Y_N VGND V = max(v(A_N), v(B_N))
.ends
