.subckt spine_loop fine_out refr leaf_far refd fbk refd_div decision vdd vdd_sink vss

* ROUTES
* The detector, the receiver copies and the dividers sit together at the receiver. Each twin
* pair's routes are equal: refr, refd, ret_c and fbk 20 um, the decision 10 um and the buffered
* refd 15 um, met2 at 0.14 um with neighbours 0.28 um away, 250 aF/um (sky130A.tech extraction
* rules).
.param croute={cwire*0.25e-15}
crefr refr vss {20*croute}
crefd refd vss {20*croute}
cret_c ret_c vss {20*croute}
cfbk fbk vss {20*croute}
cdecision decision vss {10*croute}
crefd_div refd_div vss {15*croute}

* SPINE SEGMENT AND LEAF
xspine_rep fine_out spine_a vdd vss repeater size=4
xspine_wire spine_a spine_b vss wire_1mm w=2
xleaf spine_b leaf_far vdd vdd_sink vss leaf

* RETURN PATH
xret_rep leaf_far ret_a vdd vss repeater size=2 taper=8
xret_wire ret_a ret_b vss wire_1mm w=0.3
xret_rx1 ret_b ret_c vdd vss rx
xret_rx2 ret_c fbk vdd vss rx

* DUMMY, TWIN OF THE RETURN PATH
xdum_rep refr dum_a vdd vss repeater size=2 taper=8
xdum_wire dum_a dum_b vss wire_1mm w=0.3
xdum_rx dum_b refd vdd vss rx

* DETECTOR
* A receiver copy buffers refd for the dividers and capture, which keeps refd's load near fbk's.
xpd refd fbk decision vdd vss bbpd
xdiv_buf refd refd_div vdd vss rx

* TWIN LOAD
* Receiver delay moves about 4 ps per fF. The first return copy drives one receiver input where
* its twin drives refd, so it carries a second receiver input in place of the detector's clock pin.
xret_pad ret_c ret_pad_out vdd vss rx
.ends spine_loop
