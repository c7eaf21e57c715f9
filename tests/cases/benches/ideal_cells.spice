* Ideal stand-ins for hand checks of the register benches. prism_s2d_2 is the chain's only pole, a
* first-order RC, so omega after a settled reversal is exp(-t/rc). The gates pass A, or give A ^ B and
* A & B, with complementary rails that cross at VDD/2. The registers decide the sign of
* D - D_N - offset - tap (Q - Q_N)/VDD at the rising CLK edge through a master and a slave switch.
.subckt prism_s2d_2 A VGND VNB VPB VPWR Y Y_N params: rc=1n
r1 A pole 1k
c1 pole VGND {rc/1k}
by Y VGND v = v(pole)
by_n Y_N VGND v = v(VPWR) - v(pole)
.ends

.subckt prism_dr_xor2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
by Y VGND v = v(A) + v(B) - 2*v(A)*v(B)/v(VPWR)
by_n Y_N VGND v = v(VPWR) - v(Y)
.ends

.subckt prism_dr_and2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
by Y VGND v = v(A)*v(B)/v(VPWR)
by_n Y_N VGND v = v(VPWR) - v(Y)
.ends

* The master switch follows while CLK is below 0.8 V and the slave while it is above 1.0 V. The inner
* output on the side of the decision rises with CLK above 1.0 V.
.subckt prism_sa_1 CLK D D_N VGND VNB VPB VPWR Q Q_N params: offset=0 tap=0
bdecide decide VGND v = v(VPWR)/2*(1 + tanh((v(D) - v(D_N) - offset - tap*(v(Q) - v(Q_N))/v(VPWR))/10m))
smaster decide master VGND CLK tracking
cmaster master VGND 10f
bcopy copy VGND v = v(master)
sslave copy slave CLK VGND holding
cslave slave VGND 10f
bq Q VGND v = v(VPWR)/2*(1 + tanh((v(slave) - v(VPWR)/2)/10m))
bq_n Q_N VGND v = v(VPWR) - v(Q)
bs s VGND v = min(v(slave), max(0, v(CLK) - 1)*v(VPWR)/0.8)
br r VGND v = min(v(VPWR) - v(slave), max(0, v(CLK) - 1)*v(VPWR)/0.8)
.model tracking sw vt=-0.8 vh=0.01 ron=100 roff=1e12
.model holding sw vt=1.0 vh=0.01 ron=100 roff=1e12
.ends

.subckt prism_sadfe_1 CLK D D_N VGND VNB VPB VPWR Q Q_N params: offset=0 tap=200m
bdecide decide VGND v = v(VPWR)/2*(1 + tanh((v(D) - v(D_N) - offset - tap*(v(Q) - v(Q_N))/v(VPWR))/10m))
smaster decide master VGND CLK tracking
cmaster master VGND 10f
bcopy copy VGND v = v(master)
sslave copy slave CLK VGND holding
cslave slave VGND 10f
bq Q VGND v = v(VPWR)/2*(1 + tanh((v(slave) - v(VPWR)/2)/10m))
bq_n Q_N VGND v = v(VPWR) - v(Q)
bs s VGND v = min(v(slave), max(0, v(CLK) - 1)*v(VPWR)/0.8)
br r VGND v = min(v(VPWR) - v(slave), max(0, v(CLK) - 1)*v(VPWR)/0.8)
.model tracking sw vt=-0.8 vh=0.01 ron=100 roff=1e12
.model holding sw vt=1.0 vh=0.01 ron=100 roff=1e12
.ends
