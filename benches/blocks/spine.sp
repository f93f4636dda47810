spine segment, leaf, return path and dummy at 800 MHz
.include circuits/leaf.spice
.options method=trap
.param period=1.25n

* FLOORPLAN AROUND THE RECEIVER
* The detector sits beside the receiver and both 1 mm return-side wires end beside it, with
* the dividers and capture next to the detector. The nets of each twin pair have the same
* routed length, so the routes add no twin error.
*
*   pad ─ rx ─┬─ line gate ─ coarse line
*             └─ repeater ═ dummy wire ═ dummy rx ─ refd ─┬─ detector clk ─ decision ─ capture
*                                                        └─ buffer rx ─ div2 ─ div2 ─ div2 ─ clk_ctl
*   far leaf ─ repeater ═ return wire ═ rx1 ─ ret_c ─┬─ rx2 ─ fbk ─ detector d
*                                                   └─ spare rx
*
*   net        from, to                                         length
*   refr       rx to the line gate and dummy repeater            20 um
*   refd       dummy rx to the detector and the buffer rx        20 um
*   ret_c      return rx1 to rx2 and the spare rx                20 um
*   fbk        return rx2 to the detector                        20 um
*   decision   detector to capture                               10 um
*   refd_div   buffer rx to the first divider and capture        15 um
*   p1, p2     divider to divider and capture                    10 um
*   clk_ctl    last divider to the controller's clock root       60 um
*   ref_late   capture to a controller flop, inside capture          60 um
*
* Routes are met2, 0.14 um wide with neighbours 0.28 um away: 2.45 aF/um area, 75.5 aF/um
* fringe and 172 aF/um sidewall (sky130A.tech extraction rules), 250 aF/um in all. clk_ctl
* also carries the root clkbuf_4 input of the controller's clock tree (2.4 fF, tt Liberty),
* and ref_late a dfrtp_1 D pin (2.0 fF).
.param croute={cwire*0.25e-15}
.param crefr={20*croute}
.param crefd={20*croute}
.param cret_c={20*croute}
.param cfbk={20*croute}
.param cdecision={10*croute}
.param crefd_div={15*croute}
.param cdivided={10*croute}
.param cclk_ctl={60*croute + 2.4e-15}
.param cref_late=2.0e-15

* SUPPLIES
vspine vdd_spine 0 {vdd}
vsink vdd_sink 0 {vdd}
vreturn vdd_return 0 {vdd}
vaux vdd 0 {vdd}

* SOURCES
* ref_in has a 60 ps (20-80%) edge through 200 ohm, and two more pins take 40 and 100 ps.
vref ref_src 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
rref ref_src ref_in 200
vref40 ref40_src 0 pulse(0 {vdd} 0.5n {40p/0.6} {40p/0.6} {period/2-40p/0.6} {period})
rref40 ref40_src ref_in40 200
vref100 ref100_src 0 pulse(0 {vdd} 0.5n {100p/0.6} {100p/0.6} {period/2-100p/0.6} {period})
rref100 ref100_src ref_in100 200

* FINE LINE OUTPUT STAND-IN
* The forward path starts behind the line gate and the coarse line's second cell, so the far leaf
* carries refr's duty cycle here, and the twins meet equal duty cycles. Block deck forward runs
* them at the duty cycles of the loop. The stand-in gives the repeater a 50 ps edge at tt.
xfine1 line1 fine_mid vdd 0 spine_bench_inverter wn=1 wp=2
xfine2 fine_mid fine_out vdd 0 spine_bench_inverter wn=1 wp=2

* FORWARD SEGMENT AND LEAF
xspine_rep fine_out spine_a vdd_spine 0 repeater size=4
xspine_wire spine_a spine_b 0 wire_1mm w=2
xleaf spine_b far vdd_spine vdd_sink 0 leaf

* RETURN PATH
xret_rep far ret_a vdd_return 0 repeater size=2 taper=8
xret_wire ret_a ret_b 0 wire_1mm w=0.3
xret_rx1 ret_b ret_c vdd 0 rx
xret_rx2 ret_c fbk vdd 0 rx
xret_pad ret_c ret_pad_out vdd 0 rx
cret_c ret_c 0 {cret_c}
cfbk fbk 0 {cfbk}

* RECEIVER, DUMMY AND DETECTOR
* Each copy's line gate starts open with its enable tied high.
xreference ref_in refr dum_b refd fbk line1 vdd 0 spine_bench_reference

* EDGE COPIES
* Their detectors sample a quiet d, since the clk pin's load does not depend on it.
xreference40 ref_in40 refr40 dum_b40 refd40 0 line1_40 vdd 0 spine_bench_reference
xreference100 ref_in100 refr100 dum_b100 refd100 0 line1_100 vdd 0 spine_bench_reference

* DUTY COPIES
* Two return segments driven at 45 and 50 % high, which gives the segment's delay per ps of
* duty-cycle difference.
vduty45 duty45_src 0 pulse(0 {vdd} 0.5n 50p 50p {0.45*period-50p} {period})
vduty50 duty50_src 0 pulse(0 {vdd} 0.5n 50p 50p {0.5*period-50p} {period})
xduty45_rep duty45_src duty45_a vdd 0 repeater size=2 taper=8
xduty45_wire duty45_a duty45_b 0 wire_1mm w=0.3
xduty45_rx duty45_b duty45_c vdd 0 rx
xduty50_rep duty50_src duty50_a vdd 0 repeater size=2 taper=8
xduty50_wire duty50_a duty50_b 0 wire_1mm w=0.3
xduty50_rx duty50_b duty50_c vdd 0 rx
.ic v(xreference.xgate.ma)={vdd} v(xreference.xgate.sa)={vdd}
.ic v(xreference40.xgate.ma)={vdd} v(xreference40.xgate.sa)={vdd}
.ic v(xreference100.xgate.ma)={vdd} v(xreference100.xgate.sa)={vdd}

.subckt spine_bench_reference pin refr dum_b refd d line1 vdd vss
xrx pin refr vdd vss rx
xgate refr vdd gated vdd vss line_gate
xline0 gated line0 vdd vss coarse_cell
xline1 line0 line1 vdd vss coarse_cell
crefr refr vss {crefr}
xdum_rep refr dum_a vdd vss repeater size=2 taper=8
xdum_wire dum_a dum_b vss wire_1mm w=0.3
xdum_rx dum_b refd vdd vss rx
crefd refd vss {crefd}
xpd refd d decision vdd vss bbpd
cdecision decision vss {cdecision}
xdiv_buf refd refd_div vdd vss rx
crefd_div refd_div vss {crefd_div}
xdiv1 refd_div p1 vdd vss div2
xdiv2 p1 p2 vdd vss div2
xdiv3 p2 clk_ctl vdd vss div2
cp1 p1 vss {cdivided}
cp2 p2 vss {cdivided}
cclk_ctl clk_ctl vss {cclk_ctl}
xcapture decision refd_div p1 p2 clk_ctl ref_late load vdd vss capture
cref_late ref_late vss {cref_late}
.ends spine_bench_reference

.subckt spine_bench_inverter in out vdd vss wn=1 wp=2
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends spine_bench_inverter

.control
tran 5p 3.8n 0 6.25p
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

* RETURN PATH
meas tran t_ret_b when v(ret_b)=$&v50 rise=2 > /dev/null
meas tran t_ret_c when v(ret_c)=$&v50 rise=2 > /dev/null
meas tran t_fbk when v(fbk)=$&v50 rise=2 > /dev/null
meas tran t_ret_b20 when v(ret_b)=$&v20 rise=2 > /dev/null
meas tran t_ret_b80 when v(ret_b)=$&v80 rise=2 > /dev/null
meas tran t_ret_c20 when v(ret_c)=$&v20 rise=2 > /dev/null
meas tran t_ret_c80 when v(ret_c)=$&v80 rise=2 > /dev/null

* REFERENCE SIDE
meas tran t_ref_in when v(ref_in)=$&v50 rise=2 > /dev/null
meas tran t_refr when v(refr)=$&v50 rise=2 > /dev/null
meas tran t_dum_b when v(dum_b)=$&v50 rise=2 > /dev/null
meas tran t_refd when v(refd)=$&v50 rise=2 > /dev/null
meas tran t_ref_in20 when v(ref_in)=$&v20 rise=2 > /dev/null
meas tran t_ref_in80 when v(ref_in)=$&v80 rise=2 > /dev/null
meas tran t_refr20 when v(refr)=$&v20 rise=2 > /dev/null
meas tran t_refr80 when v(refr)=$&v80 rise=2 > /dev/null
meas tran t_dum_b20 when v(dum_b)=$&v20 rise=2 > /dev/null
meas tran t_dum_b80 when v(dum_b)=$&v80 rise=2 > /dev/null

* EDGE COPIES
meas tran t_ref_in40 when v(ref_in40)=$&v50 rise=2 > /dev/null
meas tran t_refd40 when v(refd40)=$&v50 rise=2 > /dev/null
meas tran t_ref_in100 when v(ref_in100)=$&v50 rise=2 > /dev/null
meas tran t_refd100 when v(refd100)=$&v50 rise=2 > /dev/null
meas tran t_ref_in40_20 when v(ref_in40)=$&v20 rise=2 > /dev/null
meas tran t_ref_in40_80 when v(ref_in40)=$&v80 rise=2 > /dev/null
meas tran t_ref_in100_20 when v(ref_in100)=$&v20 rise=2 > /dev/null
meas tran t_ref_in100_80 when v(ref_in100)=$&v80 rise=2 > /dev/null

* DUTY COPIES
meas tran t_duty45 trig v(duty45_src) val=$&v50 rise=2 targ v(duty45_c) val=$&v50 rise=2 > /dev/null
meas tran t_duty50 trig v(duty50_src) val=$&v50 rise=2 targ v(duty50_c) val=$&v50 rise=2 > /dev/null

* POWER OVER TWO CYCLES
meas tran i_spine avg i(vspine) from=1.25n to=3.75n > /dev/null
meas tran i_sink avg i(vsink) from=1.25n to=3.75n > /dev/null
meas tran i_return avg i(vreturn) from=1.25n to=3.75n > /dev/null

* FIGURES
* Errors are the leaf's offset from ref_in once fbk and refd align, positive when it is late.
let spine_delay_ps = (t_far - t_fine_out)*1e12
let spine_in_edge_ps = (t_fine80 - t_fine20)*1e12
let leaf_tap_to_farthest_flop_ps = (t_far - t_flop)*1e12
let return_segment_ps = (t_ret_b - t_far)*1e12
let dummy_segment_ps = (t_dum_b - t_refr)*1e12
let return_twin_error_ps = dummy_segment_ps - return_segment_ps
let rx_reference_ps = (t_refr - t_ref_in + t_refd - t_dum_b)*1e12
let rx_return_ps = (t_fbk - t_ret_b)*1e12
let rx_twin_error_ps = rx_reference_ps - rx_return_ps
let twin_skew_ps = return_twin_error_ps + rx_twin_error_ps
let skew_edge40_ps = ((t_refd40 - t_ref_in40) - (t_refd - t_ref_in))*1e12
let skew_edge100_ps = ((t_refd100 - t_ref_in100) - (t_refd - t_ref_in))*1e12
let return_in_edge_ps = (t_far80 - t_far20)*1e12
let dummy_in_edge_ps = (t_refr80 - t_refr20)*1e12
let ref_in_edge_ps = (t_ref_in80 - t_ref_in20)*1e12
let ref_in40_edge_ps = (t_ref_in40_80 - t_ref_in40_20)*1e12
let ref_in100_edge_ps = (t_ref_in100_80 - t_ref_in100_20)*1e12
let dummy_rx_in_edge_ps = (t_dum_b80 - t_dum_b20)*1e12
let return_rx1_in_edge_ps = (t_ret_b80 - t_ret_b20)*1e12
let return_rx2_in_edge_ps = (t_ret_c80 - t_ret_c20)*1e12
let spine_power_mw = -i_spine*vd*1e3
let sink_power_mw = -i_sink*vd*1e3
let return_power_mw = -i_return*vd*1e3
let return_duty_ps_per_ps = (t_duty45 - t_duty50)/62.5e-12
echo "return_duty_ps_per_ps = $&return_duty_ps_per_ps"
echo "spine_delay_ps = $&spine_delay_ps"
echo "spine_in_edge_ps = $&spine_in_edge_ps"
echo "leaf_tap_to_farthest_flop_ps = $&leaf_tap_to_farthest_flop_ps"
echo "return_segment_ps = $&return_segment_ps"
echo "dummy_segment_ps = $&dummy_segment_ps"
echo "return_twin_error_ps = $&return_twin_error_ps"
echo "rx_reference_ps = $&rx_reference_ps"
echo "rx_return_ps = $&rx_return_ps"
echo "rx_twin_error_ps = $&rx_twin_error_ps"
echo "twin_skew_ps = $&twin_skew_ps"
echo "skew_edge40_ps = $&skew_edge40_ps"
echo "skew_edge100_ps = $&skew_edge100_ps"
echo "return_in_edge_ps = $&return_in_edge_ps"
echo "dummy_in_edge_ps = $&dummy_in_edge_ps"
echo "ref_in_edge_ps = $&ref_in_edge_ps"
echo "ref_in40_edge_ps = $&ref_in40_edge_ps"
echo "ref_in100_edge_ps = $&ref_in100_edge_ps"
echo "dummy_rx_in_edge_ps = $&dummy_rx_in_edge_ps"
echo "return_rx1_in_edge_ps = $&return_rx1_in_edge_ps"
echo "return_rx2_in_edge_ps = $&return_rx2_in_edge_ps"
echo "spine_power_mw = $&spine_power_mw"
echo "sink_power_mw = $&sink_power_mw"
echo "return_power_mw = $&return_power_mw"
.endc
.end
