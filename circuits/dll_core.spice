.subckt dll_core ref_in leaf_far clk_ctl ref_late c0 c1 c2 c3 c4 c5 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 vdd vdd_sink vss

* RECEIVER
xrx ref_in refr vdd vss rx

* FORWARD LINE
xline refr tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vdd vss coarse_line
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 c0 c1 c2 c3 c4 c5 line_out vdd vss tap_mux
xfine line_out fine_out fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 vdd vss fine_line

* SPINE SEGMENT AND LEAF
xspine_rep fine_out spine_a vdd vss repeater size=4
xspine_wire spine_a spine_b vss wire_1mm w=2
xleaf spine_b leaf_far vdd vdd_sink vss leaf

* RETURN PATH
xret_rep leaf_far ret_a vdd vss repeater size=1
xret_wire ret_a ret_b vss wire_1mm w=0.3
xret_rx1 ret_b ret_c vdd vss rx
xret_rx2 ret_c fbk vdd vss rx

* DUMMY, TWIN OF THE RETURN PATH
xdum_rep refr dum_a vdd vss repeater size=1
xdum_wire dum_a dum_b vss wire_1mm w=0.3
xdum_rx dum_b refd vdd vss rx

* DETECTOR AND DIVIDERS
* A receiver copy buffers refd for the dividers and capture, which keeps refd's load near fbk's.
xpd refd fbk decision vdd vss bbpd
xdiv_buf refd refd_div vdd vss rx
xdiv1 refd_div p1 vdd vss div2
xdiv2 p1 p2 vdd vss div2
xdiv3 p2 clk_ctl vdd vss div2
xcapture decision refd_div p1 p2 clk_ctl ref_late vdd vss capture

* TWIN LOAD
* Receiver delay moves about 4 ps per fF. The first return copy drives one receiver input where
* its twin drives refd, so it carries a second receiver input in place of the detector's clock pin.
xret_pad ret_c ret_pad_out vdd vss rx
.ends dll_core
