coarse and fine line range

.include circuits/coarse_line.spice

.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 fine_on=1 clocked=0

* SUPPLIES
vdd vdd 0 {vdd}
vline vdd_line 0 {vdd}

* REFERENCE
* Three 800 MHz pulses load the code latches. After a 2 ns gap a single rising edge (the fourth)
* gives each delay without period ambiguity. The output's last rising edge is its answer, since
* the mux can take its first edges from the tap that its code latches held at the operating point.
* The free-running clock is used for the
* supply current only. 100 ps full swing is 60 ps from 20 to 80%.
vstep ref_step 0 pwl(0 0 0.200n 0 0.300n {vdd} 0.825n {vdd} 0.925n 0 1.450n 0 1.550n {vdd} 2.075n {vdd} 2.175n 0 2.700n 0 2.800n {vdd} 3.325n {vdd} 3.425n 0 5.3n 0 5.4n {vdd})
vclock ref_clock 0 pulse(0 {vdd} 1n 100p 100p 525p 1250p)
rstep ref_step ref_in {200 + 1e9*clocked}
rclock ref_clock ref_in {200 + 1e9*(1-clocked)}
xrx ref_in refr vdd 0 rx

* LINE GATE, HELD OPEN
vgate gate_on 0 {vdd}
xgate refr gate_on line_in vdd_line 0 line_gate
.ic v(xgate.ma)={vdd} v(xgate.sa)={vdd}

* LINE, MUX AND FINE LINE
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vdd_line 0 coarse_line
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 sel0 sel1 sel2 sel3 sel4 sel5 load line_out line_load refr vdd_line 0 tap_mux
xfine line_out fine_out fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code line_load vdd 0 fine_line
xspine fine_out spine_in vdd 0 repeater size=4

* CODES
vsel0 selsrc0 0 {vdd*code0}
rsel0 selsrc0 sel0 300
vsel1 selsrc1 0 {vdd*code1}
rsel1 selsrc1 sel1 300
vsel2 selsrc2 0 {vdd*code2}
rsel2 selsrc2 sel2 300
vsel3 selsrc3 0 {vdd*code3}
rsel3 selsrc3 sel3 300
vsel4 selsrc4 0 {vdd*code4}
rsel4 selsrc4 sel4 300
vsel5 selsrc5 0 {vdd*code5}
rsel5 selsrc5 sel5 300
vfine finesrc 0 {vdd*fine_on}
rfine finesrc fine_code 300
* The deck sets every code before the first edge, so the mux loads at every cycle.
vload loadsrc 0 {vdd}
rload loadsrc load 1k

* KLU, reltol 2e-3 and a 10 ps step move every figure by under 1 % against a 6 ps step with the
* default tolerances (tt), at about half the run time. The code 63 run ends 9.6 ns after the fourth
* edge, past the longest delay at ss (code 63 with the tap wires, about 8.5 ns). The code 0 run at
* fine 16 ends 3.6 ns after it, and the supply run just after its window.
.options method=trap klu reltol=2e-3
.tran 1p 15n 0 10p

.control

* TAP STEPS AT CODE 0
run
meas tran t_in when v(ref_in)=0.9 rise=4
meas tran t_last when v(tap0)=0.9 rise=1 from=$&t_in
meas tran t_mux when v(line_out)=0.9 rise=1 from=$&t_last
let mux_delay = t_mux - t_last
set mux_delay = $&mux_delay
let step_max = 0
let step_sum = 0
let k = 1
while k < 64
  meas tran t_tap when v(tap$&k)=0.9 rise=1 from=$&t_last
  let step = t_tap - t_last
  let step_sum = step_sum + step
  let step_last = step
  if step > step_max
    let step_max = step
  end
  let t_last = t_tap
  let k = k + 1
end
meas tran t_out when v(fine_out)=0.9 rise=last
let delay00 = t_out - t_in
let step_mean = step_sum/63
set delay00 = $&delay00
set step_max = $&step_max
set step_mean = $&step_mean
set step_last = $&step_last

* CODE 0, FINE 16
alterparam fine_on=0
reset
tran 1p 9n 0 10p
meas tran t_in when v(ref_in)=0.9 rise=4
meas tran t_out when v(fine_out)=0.9 rise=last
let delay0f = t_out - t_in
set delay0f = $&delay0f

* CODE 63, FINE 0
* Code 62 is code 63 less the last tap step of the code 0 run, which spares a run.
alterparam fine_on=1
alterparam code0=1
alterparam code1=1
alterparam code2=1
alterparam code3=1
alterparam code4=1
alterparam code5=1
reset
run
meas tran t_in when v(ref_in)=0.9 rise=4
meas tran t_out when v(fine_out)=0.9 rise=last
let delay63 = t_out - t_in
set delay63 = $&delay63
let delay62 = delay63 - $step_last
set delay62 = $&delay62

* SUPPLY CURRENT AT 800 MHZ
alterparam clocked=1
reset
tran 1p 12.3n 0 10p
meas tran i_line avg i(vline) from=6n to=12.25n
meas tran v_line avg v(vdd_line) from=6n to=12.25n

* FIGURES
* Vectors stay with the plot of their own run, so the delays travel as variables.
* A code 63 edge that missed the end of the run would leave an earlier edge as the last one.
let span_error = abs($delay63 - $delay00 - 63*$step_mean)
if span_error > $step_max
  echo "error: the code 63 delay does not match the tap steps"
  quit 1
end
* A fine 16 edge that missed the end of the shorter run would leave the third edge as the last one.
if $delay0f < $delay00
  echo "error: the fine 16 edge came before the fine 0 edge"
  quit 1
end
let coarse_step_max_ps = $step_max*1e12
let coarse_step_mean_ps = $step_mean*1e12
let coarse_span_ps = ($delay63 - $delay00)*1e12
let fine_span_ps = ($delay0f - $delay00)*1e12
let delay_code0_ps = $delay00*1e12
let mux_delay_ps = $mux_delay*1e12
let range_margin_ps = coarse_span_ps + fine_span_ps - 2000 - coarse_step_max_ps
let sweep_margin_ps = ($delay62 - $delay00)*1e12 - 2000
let power_mw = -i_line*v_line*1e3
echo "coarse_step_max_ps = $&coarse_step_max_ps"
echo "coarse_step_mean_ps = $&coarse_step_mean_ps"
echo "coarse_span_ps = $&coarse_span_ps"
echo "fine_span_ps = $&fine_span_ps"
echo "delay_code0_ps = $&delay_code0_ps"
echo "range_margin_ps = $&range_margin_ps"
echo "sweep_margin_ps = $&sweep_margin_ps"
echo "mux_delay_ps = $&mux_delay_ps"
echo "line_power_mw = $&power_mw"
.endc
.end
