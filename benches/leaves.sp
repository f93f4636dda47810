leaf-to-leaf skew of the full spine's two leaves at 800 MHz
.include circuits/spine.spice
.include circuits/return_path.spice
.include LEAF_FILE
.options method=trap
.param period=1.25n

* SUPPLIES
vdd vdd 0 {vdd}
vsink vdd_sink 0 {vdd}

* SOURCE
* A reference edge through 200 ohm and two inverters gives the first repeater an edge near the
* fine line's output, as the spine block deck does.
vref ref_src 0 pulse(0 {vdd} 0.2n 100p 100p {period/2-100p} {period})
rref ref_src ref_in 200
xin1 ref_in in_mid vdd 0 leaves_inverter wn=1 wp=2
xin2 in_mid in vdd 0 leaves_inverter wn=1 wp=2

* SPINE AND LEAVES
* Each leaf's 64 flop clock pins are lumped to the capacitance that the flop_pin deck measures
* under the same mismatch sample: with 64 flops on a leaf, a flop's own mismatch moves its leaf
* by a 64th of a pin's spread, so the skew between the leaves comes from their drivers, trunks
* and the split. Leaf a's far tap carries the return path, as in the core.
xspine in far far_b vdd vdd_sink 0 spine
xret far ret_b vdd 0 return_path

.subckt leaves_inverter in out vdd vss wn=1 wp=2
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends leaves_inverter

.control
tran 5p 4.6n 0 5p
let vd = v(vdd)[0]
let v50 = 0.5*vd
* The third rising edge at each far tap, well after the spine has settled from its empty start.
* Measures write to /dev/null so that the log carries only the figures; a failed one leaves its
* vector undefined, and the figure built on it errors out.
meas tran t_far when v(far)=$&v50 rise=3 > /dev/null
meas tran t_far_b when v(far_b)=$&v50 rise=3 > /dev/null
meas tran t_fall when v(far)=$&v50 fall=3 > /dev/null
meas tran t_fall_b when v(far_b)=$&v50 fall=3 > /dev/null
let far_rise_ns = t_far*1e9
let far_b_rise_ns = t_far_b*1e9
let far_fall_ns = t_fall*1e9
let far_b_fall_ns = t_fall_b*1e9
echo "far_rise_ns = $&far_rise_ns"
echo "far_b_rise_ns = $&far_b_rise_ns"
echo "far_fall_ns = $&far_fall_ns"
echo "far_b_fall_ns = $&far_b_fall_ns"
.endc
.end
