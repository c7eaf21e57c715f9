* prism_dr_and2_1 built from smooth ideal switches, for hand checks of the characteriser: a rising
* rail is charged from VPWR through a conductance and nothing else draws current, so the supply
* gives C VDD^2 for each rise
.subckt prism_dr_and2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
* high(x) goes from 0 to 1 as x passes VDD/2, within about 0.1 V
.func high(x) {1 / (1 + exp(-(x - v(VPWR) / 2) / 0.02))}
* Y is A & B; a rail is pulled up only while the inputs are legal and pulled down by its network
Bup_y VPWR Y i = high(v(A)) * high(v(B)) * (1 - high(v(A_N))) * (1 - high(v(B_N))) * (v(VPWR) - v(Y)) / 1k
Bdown_y Y VGND i = (1 - (1 - high(v(A_N))) * (1 - high(v(B_N)))) * (v(Y) - v(VGND)) / 1k
Bup_yn VPWR Y_N i = (1 - (1 - high(v(A_N))) * (1 - high(v(B_N)))) * (1 - high(v(A)) * high(v(B))) * (v(VPWR) - v(Y_N)) / 1k
Bdown_yn Y_N VGND i = high(v(A)) * high(v(B)) * (v(Y_N) - v(VGND)) / 1k
.ends
