* sky130_fd_sc_hd__and2_1 without its well pins
.subckt sky130_fd_sc_hd__and2_1 A B VGND VPWR X
r1 A X 1k
r2 B X 1k
.ends
