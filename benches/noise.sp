Cahdel forward path at a held code, for its random jitter
.include circuits/coarse_line.spice
.include circuits/leaf.spice

.param half=HALF_PERIOD edge=100p
.param croute={cwire*0.25e-15}

* START STATE
INITIAL_CONDITIONS

* SUPPLIES
vdd vdd 0 {vdd}
vsink vdd_sink 0 {vdd}

* REFERENCE, 60 PS 20-80 EDGE THROUGH 200 OHM
vref ref_src 0 REFERENCE_SOURCE
rref ref_src ref_in 200
xrx ref_in refr vdd 0 rx
crefr refr 0 {20*croute}

* DUMMY HEAD
* refd_div clocks the mux's idle counter, as in the core.
xdum_rep refr dum_a vdd 0 repeater size=2 taper=8
xdum_wire dum_a dum_b 0 wire_1mm w=0.3
xdum_rx dum_b refd vdd 0 rx
xdiv_buf refd refd_div vdd 0 rx
crefd refd 0 {20*croute}
crefd_div refd_div 0 {75*croute}

* LINE GATE, HELD OPEN
xgate refr line_on line_in vdd 0 line_gate

* LINE, MUX AND FINE LINE
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vdd 0 coarse_line
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 c0 c1 c2 c3 c4 c5 load line_out line_load refd_div vdd 0 tap_mux
xfine line_out fine_out fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 line_load vdd 0 fine_line

* SPINE SEGMENT, LEAF AND RETURN HEAD
xspine_rep fine_out spine_a vdd 0 repeater size=4
xspine_wire spine_a spine_b 0 wire_1mm w=2
xleaf spine_b leaf_far vdd vdd_sink 0 leaf
xret_rep leaf_far ret_a vdd 0 repeater size=2 taper=8
xret_wire ret_a ret_b 0 wire_1mm w=0.3
xret_rx1 ret_b ret_c vdd 0 rx

* CONTROLLER OUTPUTS
rqc0 qc0 c0 1k
rqc1 qc1 c1 1k
rqc2 qc2 c2 1k
rqc3 qc3 c3 1k
rqc4 qc4 c4 1k
rqc5 qc5 c5 1k
rqfa0 qfa0 fa0 1k
rqfa1 qfa1 fa1 1k
rqfa2 qfa2 fa2 1k
rqfa3 qfa3 fa3 1k
rqfa4 qfa4 fa4 1k
rqfa5 qfa5 fa5 1k
rqfa6 qfa6 fa6 1k
rqfa7 qfa7 fa7 1k
rqfb0 qfb0 fb0 1k
rqfb1 qfb1 fb1 1k
rqfb2 qfb2 fb2 1k
rqfb3 qfb3 fb3 1k
rqfb4 qfb4 fb4 1k
rqfb5 qfb5 fb5 1k
rqfb6 qfb6 fb6 1k
rqfb7 qfb7 fb7 1k
rqline_on qline_on line_on 1k
rqload qload load 1k

* ROUTES
cc0 c0 0 {80*croute}
cc1 c1 0 {80*croute}
cc2 c2 0 {80*croute}
cc3 c3 0 {80*croute}
cc4 c4 0 {80*croute}
cc5 c5 0 {80*croute}
cfa0 fa0 0 {80*croute}
cfa1 fa1 0 {80*croute}
cfa2 fa2 0 {80*croute}
cfa3 fa3 0 {80*croute}
cfa4 fa4 0 {80*croute}
cfa5 fa5 0 {80*croute}
cfa6 fa6 0 {80*croute}
cfa7 fa7 0 {80*croute}
cfb0 fb0 0 {80*croute}
cfb1 fb1 0 {80*croute}
cfb2 fb2 0 {80*croute}
cfb3 fb3 0 {80*croute}
cfb4 fb4 0 {80*croute}
cfb5 fb5 0 {80*croute}
cfb6 fb6 0 {80*croute}
cfb7 fb7 0 {80*croute}
cline_on line_on 0 {80*croute}

* CODES
* Sources through 1 kOhm stand in for the controller's output cells, which only hold static levels
* here. Load is held high, so the mux and the fine line take their codes in every cycle.
.param coarse=FIXED_COARSE
eqc0 qc0 0 vdd 0 {floor(coarse/1) - 2*floor(coarse/2)}
eqc1 qc1 0 vdd 0 {floor(coarse/2) - 2*floor(coarse/4)}
eqc2 qc2 0 vdd 0 {floor(coarse/4) - 2*floor(coarse/8)}
eqc3 qc3 0 vdd 0 {floor(coarse/8) - 2*floor(coarse/16)}
eqc4 qc4 0 vdd 0 {floor(coarse/16) - 2*floor(coarse/32)}
eqc5 qc5 0 vdd 0 {floor(coarse/32) - 2*floor(coarse/64)}
eqline_on qline_on 0 vdd 0 1
eqload qload 0 vdd 0 1
FINE_SOURCES

* CHARGE KICKS OR BIAS HOLDS
PROBES

ANALYSIS
.end
