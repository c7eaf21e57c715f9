* prism_dr_and2_1 as resistors and ideal switches, for a hand check of the levels
* Pull-ups are 30k to VPWR, and each conducting input is a 10k switch to its rail's network.
.SUBCKT prism_dr_and2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
.model sw10k sw vt=0.9 vh=0 ron=10k roff=1e12
RPY VPWR Y 30k
RPYN VPWR Y_N 30k
* Y_N network: A & B
SA Y_N mid A VGND sw10k
SB mid VGND B VGND sw10k
* Y network: A_N | B_N
SAN Y VGND A_N VGND sw10k
SBN Y VGND B_N VGND sw10k
.ENDS
