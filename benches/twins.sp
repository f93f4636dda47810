return and dummy twins at their own duty cycles, from the forward path at coarse 0 and fine 8
.include circuits/coarse_line.spice
.include circuits/leaf.spice
.include circuits/spine_loop.spice
.include circuits/dll_core.spice

.param half=625p edge=100p

* START STATE
* The mux's select latches hold coarse 0 and the fine line's enables fine 8, as the loop decks set
* them, and the line gate starts open.
.ic v(xcore.xgate.ma)={vdd} v(xcore.xgate.sa)={vdd} v(xcore.xmux.ss1)={vdd}
.ic v(xcore.xmux.posb0_0)=0 v(xcore.xmux.posb0_1)={vdd} v(xcore.xmux.posb0_2)={vdd} v(xcore.xmux.posb0_3)={vdd} v(xcore.xmux.posb0_4)={vdd} v(xcore.xmux.posb0_5)={vdd} v(xcore.xmux.posb0_6)={vdd} v(xcore.xmux.posb0_7)={vdd} v(xcore.xmux.grpb0)=0
.ic v(xcore.xmux.posb1_0)=0 v(xcore.xmux.posb1_1)={vdd} v(xcore.xmux.posb1_2)={vdd} v(xcore.xmux.posb1_3)={vdd} v(xcore.xmux.posb1_4)={vdd} v(xcore.xmux.posb1_5)={vdd} v(xcore.xmux.posb1_6)={vdd} v(xcore.xmux.posb1_7)={vdd} v(xcore.xmux.grpb1)={vdd}
.ic v(xcore.xmux.posb2_0)=0 v(xcore.xmux.posb2_1)={vdd} v(xcore.xmux.posb2_2)={vdd} v(xcore.xmux.posb2_3)={vdd} v(xcore.xmux.posb2_4)={vdd} v(xcore.xmux.posb2_5)={vdd} v(xcore.xmux.posb2_6)={vdd} v(xcore.xmux.posb2_7)={vdd} v(xcore.xmux.grpb2)={vdd}
.ic v(xcore.xmux.posb3_0)=0 v(xcore.xmux.posb3_1)={vdd} v(xcore.xmux.posb3_2)={vdd} v(xcore.xmux.posb3_3)={vdd} v(xcore.xmux.posb3_4)={vdd} v(xcore.xmux.posb3_5)={vdd} v(xcore.xmux.posb3_6)={vdd} v(xcore.xmux.posb3_7)={vdd} v(xcore.xmux.grpb3)={vdd}
.ic v(xcore.xmux.posb4_0)=0 v(xcore.xmux.posb4_1)={vdd} v(xcore.xmux.posb4_2)={vdd} v(xcore.xmux.posb4_3)={vdd} v(xcore.xmux.posb4_4)={vdd} v(xcore.xmux.posb4_5)={vdd} v(xcore.xmux.posb4_6)={vdd} v(xcore.xmux.posb4_7)={vdd} v(xcore.xmux.grpb4)={vdd}
.ic v(xcore.xmux.posb5_0)=0 v(xcore.xmux.posb5_1)={vdd} v(xcore.xmux.posb5_2)={vdd} v(xcore.xmux.posb5_3)={vdd} v(xcore.xmux.posb5_4)={vdd} v(xcore.xmux.posb5_5)={vdd} v(xcore.xmux.posb5_6)={vdd} v(xcore.xmux.posb5_7)={vdd} v(xcore.xmux.grpb5)={vdd}
.ic v(xcore.xmux.posb6_0)=0 v(xcore.xmux.posb6_1)={vdd} v(xcore.xmux.posb6_2)={vdd} v(xcore.xmux.posb6_3)={vdd} v(xcore.xmux.posb6_4)={vdd} v(xcore.xmux.posb6_5)={vdd} v(xcore.xmux.posb6_6)={vdd} v(xcore.xmux.posb6_7)={vdd} v(xcore.xmux.grpb6)={vdd}
.ic v(xcore.xmux.posb7_0)=0 v(xcore.xmux.posb7_1)={vdd} v(xcore.xmux.posb7_2)={vdd} v(xcore.xmux.posb7_3)={vdd} v(xcore.xmux.posb7_4)={vdd} v(xcore.xmux.posb7_5)={vdd} v(xcore.xmux.posb7_6)={vdd} v(xcore.xmux.posb7_7)={vdd} v(xcore.xmux.grpb7)={vdd}
.ic v(xcore.xfine.fa0_en)={vdd} v(xcore.xfine.fa0_y1)=0
.ic v(xcore.xfine.fa1_en)={vdd} v(xcore.xfine.fa1_y1)=0
.ic v(xcore.xfine.fa2_en)={vdd} v(xcore.xfine.fa2_y1)=0
.ic v(xcore.xfine.fa3_en)={vdd} v(xcore.xfine.fa3_y1)=0
.ic v(xcore.xfine.fa4_en)=0 v(xcore.xfine.fa4_y1)={vdd}
.ic v(xcore.xfine.fa5_en)=0 v(xcore.xfine.fa5_y1)={vdd}
.ic v(xcore.xfine.fa6_en)=0 v(xcore.xfine.fa6_y1)={vdd}
.ic v(xcore.xfine.fa7_en)=0 v(xcore.xfine.fa7_y1)={vdd}
.ic v(xcore.xfine.fb0_en)={vdd} v(xcore.xfine.fb0_y1)=0
.ic v(xcore.xfine.fb1_en)={vdd} v(xcore.xfine.fb1_y1)=0
.ic v(xcore.xfine.fb2_en)={vdd} v(xcore.xfine.fb2_y1)=0
.ic v(xcore.xfine.fb3_en)={vdd} v(xcore.xfine.fb3_y1)=0
.ic v(xcore.xfine.fb4_en)=0 v(xcore.xfine.fb4_y1)={vdd}
.ic v(xcore.xfine.fb5_en)=0 v(xcore.xfine.fb5_y1)={vdd}
.ic v(xcore.xfine.fb6_en)=0 v(xcore.xfine.fb6_y1)={vdd}
.ic v(xcore.xfine.fb7_en)=0 v(xcore.xfine.fb7_y1)={vdd}

* SUPPLIES
* The flops of the leaf sit on vsink, so their own clock power stays apart from the DLL's.
vdd vdd 0 {vdd}
vsink vdd_sink 0 {vdd}

* REFERENCE, 60 PS 20-80 EDGE THROUGH 200 OHM
vref ref_src 0 pulse(0 {vdd} 0.2n {edge} {edge} {half-edge} {2*half})
rref ref_src ref_in 200

* ANALOG CORE
xcore ref_in leaf_far clk_ctl ref_late c0 c1 c2 c3 c4 c5 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 line_on vdd vdd_sink 0 dll_core

* FIXED CODES
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vfa0 fa0 0 {vdd}
vfa1 fa1 0 {vdd}
vfa2 fa2 0 {vdd}
vfa3 fa3 0 {vdd}
vfa4 fa4 0 0
vfa5 fa5 0 0
vfa6 fa6 0 0
vfa7 fa7 0 0
vfb0 fb0 0 {vdd}
vfb1 fb1 0 {vdd}
vfb2 fb2 0 {vdd}
vfb3 fb3 0 {vdd}
vfb4 fb4 0 0
vfb5 fb5 0 0
vfb6 fb6 0 0
vfb7 fb7 0 0
vline_on line_on 0 {vdd}

.options method=trap klu reltol=2e-3
.tran 10p 9n 0 10p

.control
run
let vd = v(vdd)[0]
let vmid = 0.5*vd
set mid = "$&vmid"

* HIGH TIMES
* The first pulse leaves a line that was quiet since the operating point; the fourth is steady.
* Measures write to /dev/null so that the log carries only the figures.
meas tran mux_first trig v(xcore.line_out) val=$mid rise=1 targ v(xcore.line_out) val=$mid fall=1 > /dev/null
meas tran mux_steady trig v(xcore.line_out) val=$mid rise=4 targ v(xcore.line_out) val=$mid fall=4 > /dev/null
meas tran leaf_first trig v(leaf_far) val=$mid rise=1 targ v(leaf_far) val=$mid fall=1 > /dev/null
meas tran leaf_steady trig v(leaf_far) val=$mid rise=4 targ v(leaf_far) val=$mid fall=4 > /dev/null
meas tran refr_steady trig v(xcore.refr) val=$mid rise=4 targ v(xcore.refr) val=$mid fall=4 > /dev/null

* TWIN PAIRS
* Both sides settle from an empty start, so each edge count pairs an input edge with its own
* output edge. The return path takes the leaf's fourth edge and the dummy the receiver's fifth.
meas tran return_segment trig v(leaf_far) val=$mid rise=4 targ v(xcore.xpath.ret_b) val=$mid rise=4 > /dev/null
meas tran return_rx trig v(xcore.xpath.ret_b) val=$mid rise=4 targ v(xcore.fbk) val=$mid rise=4 > /dev/null
meas tran dummy_segment trig v(xcore.refr) val=$mid rise=5 targ v(xcore.xpath.dum_b) val=$mid rise=5 > /dev/null
meas tran reference_rx trig v(ref_in) val=$mid rise=5 targ v(xcore.refr) val=$mid rise=5 > /dev/null
meas tran dummy_rx trig v(xcore.xpath.dum_b) val=$mid rise=5 targ v(xcore.refd) val=$mid rise=5 > /dev/null

* FORWARD DELAY AND POWER
* The leaf's fourth edge is ref_in's fourth, as above. The supplies are averaged over three steady
* periods; the flops' own clock power is vsink's.
meas tran forward trig v(ref_in) val=$mid rise=4 targ v(leaf_far) val=$mid rise=4 > /dev/null
meas tran i_dll avg i(vdd) from=4.45n to=8.2n > /dev/null
meas tran i_sink avg i(vsink) from=4.45n to=8.2n > /dev/null

* FIGURES
* Errors are the leaf's offset from ref_in once fbk and refd align, positive when it is late.
let open_leaf_high_pct = leaf_steady/(2*625e-12)*100
let open_refr_high_pct = refr_steady/(2*625e-12)*100
let mux_first_high_ps = mux_first*1e12
let mux_high_ps = mux_steady*1e12
let leaf_first_high_ps = leaf_first*1e12
let return_twin_duty_ps = (dummy_segment - return_segment)*1e12
let rx_twin_duty_ps = (reference_rx + dummy_rx - return_rx)*1e12
let twin_skew_duty_ps = return_twin_duty_ps + rx_twin_duty_ps
let forward_ps = forward*1e12
let dll_power_mw = -i_dll*vd*1e3
let sink_power_mw = -i_sink*vd*1e3
echo "open_leaf_high_pct = $&open_leaf_high_pct"
echo "open_refr_high_pct = $&open_refr_high_pct"
echo "mux_first_high_ps = $&mux_first_high_ps"
echo "mux_high_ps = $&mux_high_ps"
echo "leaf_first_high_ps = $&leaf_first_high_ps"
echo "return_twin_duty_ps = $&return_twin_duty_ps"
echo "rx_twin_duty_ps = $&rx_twin_duty_ps"
echo "twin_skew_duty_ps = $&twin_skew_duty_ps"
echo "forward_ps = $&forward_ps"
echo "dll_power_mw = $&dll_power_mw"
echo "sink_power_mw = $&sink_power_mw"
.endc
.end
