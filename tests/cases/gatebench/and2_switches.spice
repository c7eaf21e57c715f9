* Stand-in for sky130_fd_sc_hd__and2_1 built from ideal switches, for hand checks of the gate bench.
* X rises through two 1 kohm switches in series and falls through one, into 100 fF.
* The 180 kohm resistor leaks 10 uA at 1.8 V; A and B carry 2 fF and 3 fF.
.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
s1 VPWR mid A VGND closed_high
s2 mid X B VGND closed_high
s3 X VGND VGND A closed_low
s4 X VGND VGND B closed_low
cx X VGND 100f
ca A VGND 2f
cb B VGND 3f
rleak VPWR VGND 180k
.ends
.model closed_high sw vt=0.9 vh=0 ron=1k roff=1e12
.model closed_low sw vt=-0.9 vh=0 ron=1k roff=1e12
