fine line steps and span at the spine repeater, codes 0 to 16, and load gating


* SUPPLIES
vdd vdd 0 {vdd}
vfine vdd_fine 0 {vdd}

* CODE
* Code f steps from 0 to 16, one step a cycle, in the middle of the high phase that precedes the
* rising edge it is meant for. In thermometer order every bit falls exactly once, so each source is
* a single step. The first two rising edges run at code 0. After the sweep every bit rises at once
* (code 16 to 0) while load is low.
vfa0 fa0_src 0 pwl(0 {vdd} 21.125n {vdd} 21.175n 0 24.875n 0 24.925n {vdd})
vfa1 fa1_src 0 pwl(0 {vdd} 18.625n {vdd} 18.675n 0 24.875n 0 24.925n {vdd})
vfa2 fa2_src 0 pwl(0 {vdd} 16.125n {vdd} 16.175n 0 24.875n 0 24.925n {vdd})
vfa3 fa3_src 0 pwl(0 {vdd} 13.625n {vdd} 13.675n 0 24.875n 0 24.925n {vdd})
vfa4 fa4_src 0 pwl(0 {vdd} 11.125n {vdd} 11.175n 0 24.875n 0 24.925n {vdd})
vfa5 fa5_src 0 pwl(0 {vdd} 8.625n {vdd} 8.675n 0 24.875n 0 24.925n {vdd})
vfa6 fa6_src 0 pwl(0 {vdd} 6.125n {vdd} 6.175n 0 24.875n 0 24.925n {vdd})
vfa7 fa7_src 0 pwl(0 {vdd} 3.625n {vdd} 3.675n 0 24.875n 0 24.925n {vdd})
vfb0 fb0_src 0 pwl(0 {vdd} 19.875n {vdd} 19.925n 0 24.875n 0 24.925n {vdd})
vfb1 fb1_src 0 pwl(0 {vdd} 17.375n {vdd} 17.425n 0 24.875n 0 24.925n {vdd})
vfb2 fb2_src 0 pwl(0 {vdd} 14.875n {vdd} 14.925n 0 24.875n 0 24.925n {vdd})
vfb3 fb3_src 0 pwl(0 {vdd} 12.375n {vdd} 12.425n 0 24.875n 0 24.925n {vdd})
vfb4 fb4_src 0 pwl(0 {vdd} 9.875n {vdd} 9.925n 0 24.875n 0 24.925n {vdd})
vfb5 fb5_src 0 pwl(0 {vdd} 7.375n {vdd} 7.425n 0 24.875n 0 24.925n {vdd})
vfb6 fb6_src 0 pwl(0 {vdd} 4.875n {vdd} 4.925n 0 24.875n 0 24.925n {vdd})
vfb7 fb7_src 0 pwl(0 {vdd} 2.375n {vdd} 2.425n 0 24.875n 0 24.925n {vdd})
rfa0 fa0_src fa0 1k
rfa1 fa1_src fa1 1k
rfa2 fa2_src fa2 1k
rfa3 fa3_src fa3 1k
rfa4 fa4_src fa4 1k
rfa5 fa5_src fa5 1k
rfa6 fa6_src fa6 1k
rfa7 fa7_src fa7 1k
rfb0 fb0_src fb0 1k
rfb1 fb1_src fb1 1k
rfb2 fb2_src fb2 1k
rfb3 fb3_src fb3 1k
rfb4 fb4_src fb4 1k
rfb5 fb5_src fb5 1k
rfb6 fb6_src fb6 1k
rfb7 fb7_src fb7 1k

* LOAD
* The mux's load flop changes 250 ps after a rising edge of in (its slow-corner clock to q).
* Load is held high through the sweep, as in back-to-back loaded cycles, and falls after rising
* edge 19. Edges 20 to 22 then run with the gate closed while the code moves to 0, and a single
* loaded cycle (load high from edge 22 to edge 23) brings code 0 in at edge 23.
vload load_src 0 pwl(0 {vdd} 23.61n {vdd} 23.69n 0 27.36n 0 27.44n {vdd} 28.61n {vdd} 28.69n 0)
rload load_src load 1k

* FINE LINE INPUT
* The clock starts high, so the first latches are transparent at the operating point.
* 100 ps full swing is 60 ps from 20 to 80%
vclk clk_src 0 pulse({vdd} 0 0.2n 100p 100p 525p 1250p)
rclk clk_src clk 200

* mux output buffer, last two stages
xbp1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbn1 clk_b clk 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp2 in clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbn2 in clk_b 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* FINE LINE AND SPINE LOAD
* The loop sees the fine steps at the first spine repeater's output, so they are measured at spine_a.
xfine in out fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 load vdd_fine 0 fine_line
* 30 um of met2 to the repeater: 2.5 aF/um area, 76 aF/um fringe and 86 aF/um sidewall (sky130A.tech)
cout out 0 {cwire*4.9f}
xrep1 out spine_a vdd 0 repeater size=4
xwire1 spine_a spine_b 0 wire_1mm
xrep2 spine_b spine_c vdd 0 repeater size=4
* next millimetre lumped
cspine spine_c 0 200f

.options method=trap klu reltol=2e-3

.control
* Only the measured nets are kept, to save memory and run time.
save v(vdd) v(in) v(out) v(spine_a) v(xfine.stage_b) i(vfine)
* A 10 ps step limit in place of the 6 ps that the print step would set moved every figure by
* under 0.2 % at ss, at four fifths of the run time.
tran 6p 29.6n 0 10p

* FINE CODES
* Rising edge k + 2 of the fine line input runs at code k, the first two at code 0.
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.2
let high = v(vdd)[0]*0.8
let rise_ps = vector(17)
let fall_ps = vector(17)
let k = 0
while k < 17
  let edge = k + 2
  let rise = -1
  let fall = -1
  meas tran rise trig v(in) val=$&half rise=$&edge targ v(spine_a) val=$&half rise=$&edge
  let edge = k + 3
  meas tran fall trig v(in) val=$&half fall=$&edge targ v(spine_a) val=$&half fall=$&edge
  if rise <= 0 or rise > 1e-9 or fall <= 0 or fall > 1e-9
    echo "error: fine delay not measured at code $&k"
    quit 1
  end
  let rise_ps[k] = rise*1e12
  let fall_ps[k] = fall*1e12
  let k = k + 1
end

* LOAD GATING
* Edges 20 to 22 must keep code 16 with the gate closed, and edge 23 takes code 0 from the single load.
let gate_ps = vector(4)
let k = 0
while k < 4
  let edge = k + 20
  let rise = -1
  meas tran rise trig v(in) val=$&half rise=$&edge targ v(spine_a) val=$&half rise=$&edge
  if rise <= 0 or rise > 1e-9
    echo "error: gated delay not measured at edge $&edge"
    quit 1
  end
  let gate_ps[k] = rise*1e12
  let k = k + 1
end

* EDGES
* 20 to 80% at codes 0 and 16 (rising edges 2 and 18), at out and at the stage B output
let out_0 = -1
let out_16 = -1
let stage_b_0 = -1
let stage_b_16 = -1
meas tran out_0 trig v(out) val=$&low rise=2 targ v(out) val=$&high rise=2
meas tran out_16 trig v(out) val=$&low rise=18 targ v(out) val=$&high rise=18
meas tran stage_b_0 trig v(xfine.stage_b) val=$&low rise=2 targ v(xfine.stage_b) val=$&high rise=2
meas tran stage_b_16 trig v(xfine.stage_b) val=$&low rise=18 targ v(xfine.stage_b) val=$&high rise=18
let edge_ps = vector(4)
let edge_ps[0] = out_0*1e12
let edge_ps[1] = out_16*1e12
let edge_ps[2] = stage_b_0*1e12
let edge_ps[3] = stage_b_16*1e12
if vecmin(edge_ps) <= 0 or vecmax(edge_ps) > 1000
  echo "error: output edges not measured"
  quit 1
end

* POWER
* one period at code 0, after the first code load
let energy = 1
meas tran energy integ i(vfine) from=0.825n to=2.075n
if energy >= 0
  echo "error: fine line supply not measured"
  quit 1
end
let power_mw = -energy*v(vdd)[0]/1.25e-9*1e3

* FIGURES
let fine_steps = rise_ps[1,16] - rise_ps[0,15]
let step_max = vecmax(fine_steps)
let step_min = vecmin(fine_steps)
let fine_span = rise_ps[16] - rise_ps[0]
let step_mean = fine_span/16
let rise_0 = rise_ps[0]
let rise_16 = rise_ps[16]
let skew = vecmax(abs(rise_ps - fall_ps))
let leak = vecmax(abs(gate_ps[1,2] - gate_ps[0]))
let gate_step = gate_ps[2] - gate_ps[3]
let out_0 = edge_ps[0]
let out_16 = edge_ps[1]
let stage_b_0 = edge_ps[2]
let stage_b_16 = edge_ps[3]
echo "step_max_ps = $&step_max"
echo "step_min_ps = $&step_min"
echo "fine_span_ps = $&fine_span"
echo "fine_step_mean_ps = $&step_mean"
echo "delay_fine0_ps = $&rise_0"
echo "delay_fine16_ps = $&rise_16"
echo "rise_fall_diff_ps = $&skew"
echo "gate_leak_ps = $&leak"
echo "gate_step_ps = $&gate_step"
echo "out_edge_code0_ps = $&out_0"
echo "out_edge_code16_ps = $&out_16"
echo "stage_b_edge_code0_ps = $&stage_b_0"
echo "stage_b_edge_code16_ps = $&stage_b_16"
echo "power_mw = $&power_mw"
* TABLES FOR THE LOOP MODEL
let k = 0
while k < 17
  let value = rise_ps[k]
  echo "fine_code_$&k = $&value"
  let k = k + 1
end
.endc
.end
