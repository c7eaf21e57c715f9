Pull-up against one conducting nfet, with a temperature of its own
.temp 27
vratio_sup ratio_sup 0 {vdd}
xratio_p1 ratio_rail1 0 ratio_sup ratio_sup sky130_fd_pr__pfet_01v8 w=0.42 l=0.32
xratio_n1 ratio_rail1 ratio_sup 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.control
op
let contention_1 = v(ratio_rail1)
print contention_1
.endc
.end
