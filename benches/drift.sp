Cahdel forward path at one end of the supply and temperature range
.include circuits/coarse_line.spice
.include circuits/leaf.spice

* SUPPLIES
* The flops of the leaf sit on vsink, as in the loop.
vdd vdd 0 {vdd}
vsink vdd_sink 0 {vdd}

* REFERENCE, 60 PS 20-80 EDGE THROUGH 200 OHM
vref ref_src 0 pulse(0 {vdd} 0.2n 100p 100p 525p 1250p)
rref ref_src ref_in 200
xrx ref_in refr vdd 0 rx

* DUMMY HEAD, LOAD ON REFR
xdum_rep refr dum_a vdd 0 repeater size=2 taper=8
xdum_wire dum_a dum_b 0 wire_1mm w=0.3
xdum_rx dum_b refd vdd 0 rx
.param croute={cwire*0.25e-15}
crefr refr 0 {20*croute}

* LINE GATE, HELD OPEN
vgate gate_on 0 {vdd}
xgate refr gate_on line_in vdd 0 line_gate
.ic v(xgate.ma)={vdd} v(xgate.sa)={vdd}

* LINE, MUX AND FINE LINE AT COARSE 0
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vdd 0 coarse_line
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 c0 c0 c0 c0 c0 c0 load line_out line_load refr vdd 0 tap_mux
xfine line_out fine_out fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 line_load vdd 0 fine_line
vcode c0_src 0 0
rcode c0_src c0 300
* Load is held high, so the mux and fine line take their codes in every cycle.
vload load_src 0 {vdd}
rload load_src load 1k

* FINE CODES
FINE_SOURCES
rfa0 qfa0 fa0 1k
rfa1 qfa1 fa1 1k
rfa2 qfa2 fa2 1k
rfa3 qfa3 fa3 1k
rfa4 qfa4 fa4 1k
rfa5 qfa5 fa5 1k
rfa6 qfa6 fa6 1k
rfa7 qfa7 fa7 1k
rfb0 qfb0 fb0 1k
rfb1 qfb1 fb1 1k
rfb2 qfb2 fb2 1k
rfb3 qfb3 fb3 1k
rfb4 qfb4 fb4 1k
rfb5 qfb5 fb5 1k
rfb6 qfb6 fb6 1k
rfb7 qfb7 fb7 1k

* SPINE SEGMENT, LEAF AND RETURN HEAD
xspine_rep fine_out spine_a vdd 0 repeater size=4
xspine_wire spine_a spine_b 0 wire_1mm w=2
xleaf spine_b leaf_far vdd vdd_sink 0 leaf
xret_rep leaf_far ret_a vdd 0 repeater size=2 taper=8
xret_wire ret_a ret_b 0 wire_1mm w=0.3

.options method=trap klu reltol=2e-3
.save v(vdd) v(ref_in) v(line_in) v(leaf_far) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) v(tap32) v(tap33) v(tap34) v(tap35) v(tap36) v(tap37) v(tap38) v(tap39) v(tap40) v(tap41) v(tap42) v(tap43) v(tap44) v(tap45) v(tap46) v(tap47) v(tap48) v(tap49) v(tap50) v(tap51) v(tap52) v(tap53) v(tap54) v(tap55) v(tap56) v(tap57) v(tap58) v(tap59) v(tap60) v(tap61) v(tap62) v(tap63)
.tran 10p STOP_TIME 0 25p

.control
run
set wr_singlescale
set wr_vecnames
wrdata WAVE_FILE v(vdd) v(ref_in) v(line_in) v(leaf_far) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) v(tap32) v(tap33) v(tap34) v(tap35) v(tap36) v(tap37) v(tap38) v(tap39) v(tap40) v(tap41) v(tap42) v(tap43) v(tap44) v(tap45) v(tap46) v(tap47) v(tap48) v(tap49) v(tap50) v(tap51) v(tap52) v(tap53) v(tap54) v(tap55) v(tap56) v(tap57) v(tap58) v(tap59) v(tap60) v(tap61) v(tap62) v(tap63)
.endc
.end
