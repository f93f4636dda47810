.subckt spine_loop_full fine_out refr leaf_far refd fbk refd_div decision vdd vdd_sink vss

* The full spine's plant, with the ports of the single-segment plant (spine_loop), so that a deck
* takes either by its subcircuit name. Leaf b's far tap is an internal node here.

* ROUTES
* As in spine_loop: the detector, the receiver copies and the dividers sit together at the
* receiver, where both 4 mm return-side runs end. Each twin pair's routes are equal: refr, refd,
* ret_c and fbk 20 um, the decision 10 um and the buffered refd 15 um, met2 at 0.14 um with
* neighbours 0.28 um away, 250 aF/um (sky130A.tech extraction rules).
.param croute={cwire*0.25e-15}
crefr refr vss {20*croute}
crefd refd vss {20*croute}
cret_c ret_c vss {20*croute}
cfbk fbk vss {20*croute}
cdecision decision vss {10*croute}
crefd_div refd_div vss {15*croute}

* SPINE, FOUR SEGMENTS AND TWO LEAVES
xspine fine_out leaf_far leaf_far_b vdd vdd_sink vss spine

* RETURN PATH
xret leaf_far ret_b vdd vss return_path
xret_rx1 ret_b ret_c vdd vss rx
xret_rx2 ret_c fbk vdd vss rx

* DUMMY, TWIN OF THE RETURN PATH
xdum refr dum_b vdd vss return_path
xdum_rx dum_b refd vdd vss rx

* DETECTOR
* A receiver copy buffers refd for the dividers and capture, which keeps refd's load near fbk's.
xpd refd fbk decision vdd vss bbpd
xdiv_buf refd refd_div vdd vss rx

* TWIN LOAD
* The first return copy drives one receiver input where its twin drives refd, so it carries a
* second receiver input in place of the detector's clock pin.
xret_pad ret_c ret_pad_out vdd vss rx
.ends spine_loop_full
