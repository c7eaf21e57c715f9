Pull-up of the dual-rail gates against one, two and three conducting nfets in series
* The pull-up's gate is held at 0, as it is while the opposite rail has not yet risen,
* so contention_N is the level that an N-deep stack must pull its rail down to.
* PULLUP and STACKn stand for the devices of the sizing rule in prism/cells.py.

vratio_sup ratio_sup 0 {vdd}
vratio_on ratio_on 0 {vdd}

* one deep
xratio_p1 ratio_rail1 0 ratio_sup ratio_sup PULLUP
xratio_n1 ratio_rail1 ratio_on 0 0 STACK1

* two deep
xratio_p2 ratio_rail2 0 ratio_sup ratio_sup PULLUP
xratio_n2a ratio_rail2 ratio_on ratio_s2 0 STACK2
xratio_n2b ratio_s2 ratio_on 0 0 STACK2

* three deep
xratio_p3 ratio_rail3 0 ratio_sup ratio_sup PULLUP
xratio_n3a ratio_rail3 ratio_on ratio_s3a 0 STACK3
xratio_n3b ratio_s3a ratio_on ratio_s3b 0 STACK3
xratio_n3c ratio_s3b ratio_on 0 0 STACK3

.control
op
let contention_1 = v(ratio_rail1)
let contention_2 = v(ratio_rail2)
let contention_3 = v(ratio_rail3)
print contention_1 contention_2 contention_3
.endc
.end
