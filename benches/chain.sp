prism_dr_xor2_1 with 20 fF per rail driving another with 4 fF per rail: overlap of the output rails
* Four copies hold B of each gate at both levels while A of the first gate rises and falls.

.param vlow=0.25
.param ramp=50p
.param rise_at=1n
.param fall_at=11n
.param stop=21n

* supplies and held levels
vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 {vlow}

* switching pair
va a 0 pwl(0 {vlow} {rise_at} {vlow} {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} {vlow})
va_n a_n 0 pwl(0 {vdd} {rise_at} {vdd} {rise_at+ramp} {vlow} {fall_at} {vlow} {fall_at+ramp} {vdd})

* B low at both gates
x1_00 a a_n low high 0 0 vpwr vpwr y1_00 y1n_00 prism_dr_xor2_1
x2_00 y1_00 y1n_00 low high 0 0 vpwr vpwr y2_00 y2n_00 prism_dr_xor2_1
c1_00 y1_00 0 20f
c1n_00 y1n_00 0 20f
c2_00 y2_00 0 4f
c2n_00 y2n_00 0 4f

* B high at the first gate, low at the second
x1_10 a a_n high low 0 0 vpwr vpwr y1_10 y1n_10 prism_dr_xor2_1
x2_10 y1_10 y1n_10 low high 0 0 vpwr vpwr y2_10 y2n_10 prism_dr_xor2_1
c1_10 y1_10 0 20f
c1n_10 y1n_10 0 20f
c2_10 y2_10 0 4f
c2n_10 y2n_10 0 4f

* B low at the first gate, high at the second
x1_01 a a_n low high 0 0 vpwr vpwr y1_01 y1n_01 prism_dr_xor2_1
x2_01 y1_01 y1n_01 high low 0 0 vpwr vpwr y2_01 y2n_01 prism_dr_xor2_1
c1_01 y1_01 0 20f
c1n_01 y1n_01 0 20f
c2_01 y2_01 0 4f
c2n_01 y2n_01 0 4f

* B high at both gates
x1_11 a a_n high low 0 0 vpwr vpwr y1_11 y1n_11 prism_dr_xor2_1
x2_11 y1_11 y1n_11 high low 0 0 vpwr vpwr y2_11 y2n_11 prism_dr_xor2_1
c1_11 y1_11 0 20f
c1n_11 y1n_11 0 20f
c2_11 y2_11 0 4f
c2n_11 y2n_11 0 4f

* lower rail of each gate, in percent of vdd
bfirst first 0 v=100/{vdd}*max(max(min(v(y1_00),v(y1n_00)),min(v(y1_10),v(y1n_10))),max(min(v(y1_01),v(y1n_01)),min(v(y1_11),v(y1n_11))))
bsecond second 0 v=100/{vdd}*max(max(min(v(y2_00),v(y2n_00)),min(v(y2_10),v(y2n_10))),max(min(v(y2_01),v(y2n_01)),min(v(y2_11),v(y2n_11))))

.tran 1p {stop} 0 5p
.meas tran overlap_pct max v(second)
.meas tran overlap_first_pct max v(first)

* The overlap stays low in a gate that never switches, so swing_pct shows that the second gate
* settles to the other state after each edge. Y of the second gate is A ^ B1 ^ B2.
.meas tran high_00_rise find v(y2_00) at={fall_at}
.meas tran high_00_fall find v(y2n_00) at={stop-100p}
.meas tran high_10_rise find v(y2n_10) at={fall_at}
.meas tran high_10_fall find v(y2_10) at={stop-100p}
.meas tran high_01_rise find v(y2n_01) at={fall_at}
.meas tran high_01_fall find v(y2_01) at={stop-100p}
.meas tran high_11_rise find v(y2_11) at={fall_at}
.meas tran high_11_fall find v(y2n_11) at={stop-100p}
.meas tran swing_pct param='100/vdd*min(min(min(high_00_rise,high_00_fall),min(high_10_rise,high_10_fall)),min(min(high_01_rise,high_01_fall),min(high_11_rise,high_11_fall)))'
.end
