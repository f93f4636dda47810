.subckt dll_core ref_in leaf_far clk_ctl ref_late c0 c1 c2 c3 c4 c5 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 line_on vdd vdd_sink vss

* RECEIVER
xrx ref_in refr vdd vss rx

* FORWARD LINE
* The gate holds the line input low while line_on is low, after the split, so the dummy and the
* dividers keep running through reset and standby. The mux samples load on its output and hands
* the same sample to the fine line, so both load their codes in one output cycle. The mux's idle
* counter runs from refd_div, which keeps running while the gate holds the line.
xgate refr line_on line_in vdd vss line_gate
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vdd vss coarse_line
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 c0 c1 c2 c3 c4 c5 load line_out line_load refd_div vdd vss tap_mux
xfine line_out fine_out fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 line_load vdd vss fine_line

* SPINE, LEAF, RETURN PATH, DUMMY AND DETECTOR
xpath fine_out refr leaf_far refd fbk refd_div decision vdd vdd_sink vss spine_loop

* ROUTES
* p1 and p2 run 10 um to the next divider and capture, clk_ctl 60 um to the controller's clock
* root (a clkbuf_4 input, 2.4 fF), and every code bit 80 um from the controller's output buffers
* to the mux and fine line, line_on with them to the gate at the line's head, refd_div 60 um from
* the dividers to the mux's idle counter beside load, met2 at 250 aF/um (sky130A.tech extraction
* rules).
.param croute={cwire*0.25e-15}
crefd_idle refd_div vss {60*croute}
cp1 p1 vss {10*croute}
cp2 p2 vss {10*croute}
cclk_ctl clk_ctl vss {60*croute + 2.4e-15}
cc0 c0 vss {80*croute}
cc1 c1 vss {80*croute}
cc2 c2 vss {80*croute}
cc3 c3 vss {80*croute}
cc4 c4 vss {80*croute}
cc5 c5 vss {80*croute}
cfa0 fa0 vss {80*croute}
cfa1 fa1 vss {80*croute}
cfa2 fa2 vss {80*croute}
cfa3 fa3 vss {80*croute}
cfa4 fa4 vss {80*croute}
cfa5 fa5 vss {80*croute}
cfa6 fa6 vss {80*croute}
cfa7 fa7 vss {80*croute}
cfb0 fb0 vss {80*croute}
cfb1 fb1 vss {80*croute}
cfb2 fb2 vss {80*croute}
cfb3 fb3 vss {80*croute}
cfb4 fb4 vss {80*croute}
cfb5 fb5 vss {80*croute}
cfb6 fb6 vss {80*croute}
cfb7 fb7 vss {80*croute}
cline_on line_on vss {80*croute}

* DIVIDERS AND CAPTURE
xdiv1 refd_div p1 vdd vss div2
xdiv2 p1 p2 vdd vss div2
xdiv3 p2 clk_ctl vdd vss div2
xcapture decision refd_div p1 p2 clk_ctl ref_late load vdd vss capture
.ends dll_core
