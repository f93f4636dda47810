tap mux power-up from no selected tap, 800 and 500 MHz

.include circuits/coarse_line.spice

.param period=1.25n

* SUPPLIES
vdd vdd 0 {vdd}

* REFERENCE
* 100 ps full swing is 60 ps from 20 to 80%. The first rising edge comes 100 ps after the start.
vref ref_src 0 pulse(0 {vdd} 50p 100p 100p {period/2-100p} {period})
rref ref_src ref_in 200
xrx ref_in line_in vdd 0 rx

* LINE, MUX AND FINE LINE
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vdd 0 coarse_line
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 sel0 sel1 sel2 sel3 sel4 sel5 load line_out line_load refd_div vdd 0 tap_mux
xfine line_out fine_out fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code line_load vdd 0 fine_line
xspine fine_out spine_in vdd 0 repeater size=4

* LOAD
* Made as dll_core makes it: a receiver copy clocks the three dividers and the capture block.
xrefd ref_in refd vdd 0 rx
xrefd_div refd refd_div vdd 0 rx
xdiv1 refd_div p1 vdd 0 div2
xdiv2 p1 p2 vdd 0 div2
xdiv3 p2 clk_ctl vdd 0 div2
* controller clock pins and wire
cclk_ctl clk_ctl 0 10f
xcapture decision refd_div p1 p2 clk_ctl ref_late load vdd 0 capture
rdecision decision 0 1k

* CODES
* coarse code 0, every fine section on
vsel sel_src 0 0
rsel0 sel_src sel0 300
rsel1 sel_src sel1 300
rsel2 sel_src sel2 300
rsel3 sel_src sel3 300
rsel4 sel_src sel4 300
rsel5 sel_src sel5 300
vfine fine_src 0 {vdd}
rfine fine_src fine_code 300

* START STATE
* Every select latch holds 0, so no tap reaches the merge node, and out rests high. The load
* sampler holds 0 and the idle counter is empty, which makes it wait for the most tap edges.
.ic v(xmux.merge)={vdd} v(xmux.out1)=0 v(line_out)={vdd} v(xmux.outb)=0
+ v(xmux.late1)={vdd} v(xmux.late2)={vdd} v(xmux.late2b)=0
+ v(xmux.posb0_0)={vdd} v(xmux.pos0_0)=0 v(xmux.posb0_1)={vdd} v(xmux.pos0_1)=0 v(xmux.posb0_2)={vdd} v(xmux.pos0_2)=0 v(xmux.posb0_3)={vdd} v(xmux.pos0_3)=0
+ v(xmux.posb0_4)={vdd} v(xmux.pos0_4)=0 v(xmux.posb0_5)={vdd} v(xmux.pos0_5)=0 v(xmux.posb0_6)={vdd} v(xmux.pos0_6)=0 v(xmux.posb0_7)={vdd} v(xmux.pos0_7)=0
+ v(xmux.posb1_0)={vdd} v(xmux.pos1_0)=0 v(xmux.posb1_1)={vdd} v(xmux.pos1_1)=0 v(xmux.posb1_2)={vdd} v(xmux.pos1_2)=0 v(xmux.posb1_3)={vdd} v(xmux.pos1_3)=0
+ v(xmux.posb1_4)={vdd} v(xmux.pos1_4)=0 v(xmux.posb1_5)={vdd} v(xmux.pos1_5)=0 v(xmux.posb1_6)={vdd} v(xmux.pos1_6)=0 v(xmux.posb1_7)={vdd} v(xmux.pos1_7)=0
+ v(xmux.posb2_0)={vdd} v(xmux.pos2_0)=0 v(xmux.posb2_1)={vdd} v(xmux.pos2_1)=0 v(xmux.posb2_2)={vdd} v(xmux.pos2_2)=0 v(xmux.posb2_3)={vdd} v(xmux.pos2_3)=0
+ v(xmux.posb2_4)={vdd} v(xmux.pos2_4)=0 v(xmux.posb2_5)={vdd} v(xmux.pos2_5)=0 v(xmux.posb2_6)={vdd} v(xmux.pos2_6)=0 v(xmux.posb2_7)={vdd} v(xmux.pos2_7)=0
+ v(xmux.posb3_0)={vdd} v(xmux.pos3_0)=0 v(xmux.posb3_1)={vdd} v(xmux.pos3_1)=0 v(xmux.posb3_2)={vdd} v(xmux.pos3_2)=0 v(xmux.posb3_3)={vdd} v(xmux.pos3_3)=0
+ v(xmux.posb3_4)={vdd} v(xmux.pos3_4)=0 v(xmux.posb3_5)={vdd} v(xmux.pos3_5)=0 v(xmux.posb3_6)={vdd} v(xmux.pos3_6)=0 v(xmux.posb3_7)={vdd} v(xmux.pos3_7)=0
+ v(xmux.posb4_0)={vdd} v(xmux.pos4_0)=0 v(xmux.posb4_1)={vdd} v(xmux.pos4_1)=0 v(xmux.posb4_2)={vdd} v(xmux.pos4_2)=0 v(xmux.posb4_3)={vdd} v(xmux.pos4_3)=0
+ v(xmux.posb4_4)={vdd} v(xmux.pos4_4)=0 v(xmux.posb4_5)={vdd} v(xmux.pos4_5)=0 v(xmux.posb4_6)={vdd} v(xmux.pos4_6)=0 v(xmux.posb4_7)={vdd} v(xmux.pos4_7)=0
+ v(xmux.posb5_0)={vdd} v(xmux.pos5_0)=0 v(xmux.posb5_1)={vdd} v(xmux.pos5_1)=0 v(xmux.posb5_2)={vdd} v(xmux.pos5_2)=0 v(xmux.posb5_3)={vdd} v(xmux.pos5_3)=0
+ v(xmux.posb5_4)={vdd} v(xmux.pos5_4)=0 v(xmux.posb5_5)={vdd} v(xmux.pos5_5)=0 v(xmux.posb5_6)={vdd} v(xmux.pos5_6)=0 v(xmux.posb5_7)={vdd} v(xmux.pos5_7)=0
+ v(xmux.posb6_0)={vdd} v(xmux.pos6_0)=0 v(xmux.posb6_1)={vdd} v(xmux.pos6_1)=0 v(xmux.posb6_2)={vdd} v(xmux.pos6_2)=0 v(xmux.posb6_3)={vdd} v(xmux.pos6_3)=0
+ v(xmux.posb6_4)={vdd} v(xmux.pos6_4)=0 v(xmux.posb6_5)={vdd} v(xmux.pos6_5)=0 v(xmux.posb6_6)={vdd} v(xmux.pos6_6)=0 v(xmux.posb6_7)={vdd} v(xmux.pos6_7)=0
+ v(xmux.posb7_0)={vdd} v(xmux.pos7_0)=0 v(xmux.posb7_1)={vdd} v(xmux.pos7_1)=0 v(xmux.posb7_2)={vdd} v(xmux.pos7_2)=0 v(xmux.posb7_3)={vdd} v(xmux.pos7_3)=0
+ v(xmux.posb7_4)={vdd} v(xmux.pos7_4)=0 v(xmux.posb7_5)={vdd} v(xmux.pos7_5)=0 v(xmux.posb7_6)={vdd} v(xmux.pos7_6)=0 v(xmux.posb7_7)={vdd} v(xmux.pos7_7)=0
+ v(xmux.grpb0)={vdd} v(xmux.grp0)=0 v(xmux.grpb1)={vdd} v(xmux.grp1)=0 v(xmux.grpb2)={vdd} v(xmux.grp2)=0 v(xmux.grpb3)={vdd} v(xmux.grp3)=0
+ v(xmux.grpb4)={vdd} v(xmux.grp4)=0 v(xmux.grpb5)={vdd} v(xmux.grp5)=0 v(xmux.grpb6)={vdd} v(xmux.grp6)=0 v(xmux.grpb7)={vdd} v(xmux.grp7)=0
+ v(xmux.ss1)={vdd} v(xmux.load_outb)={vdd} v(line_load)=0
+ v(xmux.xidle1.x)=0 v(xmux.idle1)=0 v(xmux.xidle2.x)=0 v(xmux.idle2)=0
+ v(xmux.idle)=0 v(xmux.idle_n)={vdd}

.save v(ref_in) v(line_out) v(line_load) v(load)
.options method=trap klu reltol=2e-3
.tran 1p 20n 0 10p

.control
foreach period 1.25e-9 2e-9
  alterparam period = $period
  reset
  * eight periods, twice the four cycles that power-up may take
  let stop = 8*$period
  tran 1p $&stop 0 10p
  let cycle = $period
  let half = cycle/2
  let mid = v(line_out)[0]/2
  meas tran ref_first when v(ref_in)=0.9 rise=1
  if ref_first > 0.2e-9
    echo "error: the first reference edge is late"
    quit 1
  end

* CROSSINGS OF OUT
* out starts high, so crossing k is a falling edge for odd k and a rising edge for even k.
  let above = v(line_out) gt 0.9
  let points = length(above)
  let step = above[1,points-1] - above[0,points-2]
  let crossings = floor(mean(abs(step) gt 0.5)*(points-1) + 0.5)
  if crossings < 12
    echo "error: out makes too few edges to judge the power-up"
    quit 1
  end
  let edges = vector(crossings)
  let k = 1
  while k <= crossings
    meas tran edge when v(line_out)=0.9 cross=$&k
    let edges[k-1] = edge
    let k = k + 1
  end

* LAST WRONG PULSE
* A pulse is full width within 20 % of half a period. The power-up ends at the first rising edge
* after the last pulse that is not.
  let last_bad = 0
  let k = 1
  while k < crossings
    let width = edges[k] - edges[k-1]
    if width < 0.8*half or width > 1.2*half
      let last_bad = k
    end
    let k = k + 1
  end
  let first_good = last_bad + 1
  if first_good % 2 = 1
    let first_good = first_good + 1
  end
  if crossings - first_good < 6
    echo "error: out has no run of full-width pulses"
    quit 1
  end
  let cycles = (edges[first_good-1] - ref_first)/cycle
  if cycle < 1.5e-9
    set cycles_800 = $&cycles
  else
    set cycles_500 = $&cycles
  end
end

let cycles_800 = $cycles_800
let cycles_500 = $cycles_500
let worst = cycles_800
if cycles_500 > worst
  let worst = cycles_500
end
echo "powerup_cycles_800 = $&cycles_800"
echo "powerup_cycles_500 = $&cycles_500"
echo "powerup_cycles = $&worst"
.endc
.end
