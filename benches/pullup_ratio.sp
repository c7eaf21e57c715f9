Pull-up of the dual-rail gates against one, two and three conducting nfets in series
* The pull-up's gate is held at 0, as it is while the opposite rail has not yet risen,
* so contention_N is the level that an N-deep stack must pull its rail down to.

vratio_sup ratio_sup 0 {vdd}
vratio_on ratio_on 0 {vdd}

* one deep
xratio_p1 ratio_rail1 0 ratio_sup ratio_sup sky130_fd_pr__pfet_01v8 w=0.42 l=0.32
xratio_n1 ratio_rail1 ratio_on 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* two deep
xratio_p2 ratio_rail2 0 ratio_sup ratio_sup sky130_fd_pr__pfet_01v8 w=0.42 l=0.32
xratio_n2a ratio_rail2 ratio_on ratio_s2 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xratio_n2b ratio_s2 ratio_on 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* three deep
xratio_p3 ratio_rail3 0 ratio_sup ratio_sup sky130_fd_pr__pfet_01v8 w=0.42 l=0.32
xratio_n3a ratio_rail3 ratio_on ratio_s3a 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xratio_n3b ratio_s3a ratio_on ratio_s3b 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xratio_n3c ratio_s3b ratio_on 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.control
op
let contention_1 = v(ratio_rail1)
let contention_2 = v(ratio_rail2)
let contention_3 = v(ratio_rail3)
print contention_1 contention_2 contention_3
.endc
.end
