spine segment, leaf, return path and dummy at 800 MHz
.include circuits/leaf.spice
.options method=trap
.param period=1.25n

* SUPPLIES
vspine vdd_spine 0 {vdd}
vsink vdd_sink 0 {vdd}
vreturn vdd_return 0 {vdd}
vdummy vdd_dummy 0 {vdd}
vaux vdd 0 {vdd}

* SOURCES
* 60 ps (20-80%) edges through 200 ohm
vref ref_src 0 pulse(0 {vdd} 0.2n 100p 100p {period/2-100p} {period})
rref ref_src ref_in 200
vfine fine_src 0 pulse(0 {vdd} 0.2n 100p 100p {period/2-100p} {period})
rfine fine_src fine_in 200

* FINE LINE OUTPUT STAND-IN
* gives the repeater a 50 ps edge at tt
xfine1 fine_in fine_mid vdd 0 spine_bench_inverter wn=1 wp=2
xfine2 fine_mid fine_out vdd 0 spine_bench_inverter wn=1 wp=2

* FORWARD SEGMENT AND LEAF
xspine_rep fine_out spine_a vdd_spine 0 repeater size=4
xspine_wire spine_a spine_b 0 wire_1mm w=2
xleaf spine_b far vdd_spine vdd_sink 0 leaf

* RETURN PATH
xret_rep far ret_a vdd_return 0 repeater size=1
xret_wire ret_a ret_b 0 wire_1mm w=0.3
xret_rx1 ret_b ret_c vdd 0 rx
xret_rx2 ret_c fbk vdd 0 rx
xfbk_load fbk fbk_load_out vdd 0 div2

* RECEIVER AND DUMMY
xrx ref_in refr vdd 0 rx
xline0 refr line0 vdd 0 coarse_cell
xline1 line0 line1 vdd 0 coarse_cell
crefr refr 0 2f  $ split wire, estimate
xdum_rep refr dum_a vdd_dummy 0 repeater size=1
xdum_wire dum_a dum_b 0 wire_1mm w=0.3
xdum_rx dum_b refd vdd 0 rx

* DETECTOR AND FIRST DIVIDER
xpd refd fbk decision vdd 0 bbpd
xdiv refd divided vdd 0 div2

.subckt spine_bench_inverter in out vdd vss wn=1 wp=2
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends spine_bench_inverter

.control
tran 5p 5n 0 6.25p
let vd = v(vdd)[0]
let v20 = 0.2*vd
let v50 = 0.5*vd
let v80 = 0.8*vd

* FORWARD
* Measures write to /dev/null so that the log carries only the figures. A failed one leaves
* its vector undefined, so the figure built on it errors out.
meas tran t_fine_out when v(fine_out)=$&v50 rise=2 > /dev/null
meas tran t_far when v(far)=$&v50 rise=2 > /dev/null
meas tran t_flop when v(xleaf.n8)=$&v50 rise=2 > /dev/null
meas tran t_fine20 when v(fine_out)=$&v20 rise=2 > /dev/null
meas tran t_fine80 when v(fine_out)=$&v80 rise=2 > /dev/null
meas tran t_far20 when v(far)=$&v20 rise=2 > /dev/null
meas tran t_far80 when v(far)=$&v80 rise=2 > /dev/null

* RETURN AND DUMMY
meas tran t_ret_c when v(ret_c)=$&v50 rise=2 > /dev/null
meas tran t_ret_b when v(ret_b)=$&v50 rise=2 > /dev/null
meas tran t_fbk when v(fbk)=$&v50 rise=2 > /dev/null
meas tran t_ref_in when v(ref_in)=$&v50 rise=2 > /dev/null
meas tran t_dum_b when v(dum_b)=$&v50 rise=2 > /dev/null
meas tran t_refr when v(refr)=$&v50 rise=2 > /dev/null
meas tran t_refd when v(refd)=$&v50 rise=2 > /dev/null
meas tran t_refr20 when v(refr)=$&v20 rise=2 > /dev/null
meas tran t_refr80 when v(refr)=$&v80 rise=2 > /dev/null

* POWER OVER TWO CYCLES
meas tran i_spine avg i(vspine) from=1.25n to=3.75n > /dev/null
meas tran i_sink avg i(vsink) from=1.25n to=3.75n > /dev/null
meas tran i_return avg i(vreturn) from=1.25n to=3.75n > /dev/null

let spine_delay_ps = (t_far - t_fine_out)*1e12
let spine_in_edge_ps = (t_fine80 - t_fine20)*1e12
let leaf_far_edge_ps = (t_far80 - t_far20)*1e12
let leaf_tap_to_farthest_flop_ps = (t_far - t_flop)*1e12
let return_delay_ps = (t_ret_c - t_far)*1e12
let dummy_delay_ps = (t_refd - t_refr)*1e12
let return_segment_ps = (t_ret_b - t_far)*1e12
let dummy_segment_ps = (t_dum_b - t_refr)*1e12
* leaf against ref_in once fbk and refd align, positive when the leaf is late
let return_skew_ps = ((t_refd - t_ref_in) - (t_fbk - t_far))*1e12
let return_in_edge_ps = leaf_far_edge_ps
let dummy_in_edge_ps = (t_refr80 - t_refr20)*1e12
let return_twin_edge_diff_ps = return_in_edge_ps - dummy_in_edge_ps
let spine_power_mw = -i_spine*vd*1e3
let sink_power_mw = -i_sink*vd*1e3
let return_power_mw = -i_return*vd*1e3
echo "spine_delay_ps = $&spine_delay_ps"
echo "spine_in_edge_ps = $&spine_in_edge_ps"
echo "leaf_far_edge_ps = $&leaf_far_edge_ps"
echo "leaf_tap_to_farthest_flop_ps = $&leaf_tap_to_farthest_flop_ps"
echo "return_delay_ps = $&return_delay_ps"
echo "dummy_delay_ps = $&dummy_delay_ps"
echo "return_segment_ps = $&return_segment_ps"
echo "dummy_segment_ps = $&dummy_segment_ps"
echo "return_skew_ps = $&return_skew_ps"
echo "return_in_edge_ps = $&return_in_edge_ps"
echo "dummy_in_edge_ps = $&dummy_in_edge_ps"
echo "return_twin_edge_diff_ps = $&return_twin_edge_diff_ps"
echo "spine_power_mw = $&spine_power_mw"
echo "sink_power_mw = $&sink_power_mw"
echo "return_power_mw = $&return_power_mw"
.endc
.end
