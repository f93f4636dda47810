rx block bench
.param edge=60p

* ROUTES
* Every receiver output runs 20 um, as in the floorplan around the receiver in block deck
* spine. Routes are met2, 0.14 um wide with neighbours 0.28 um away, 250 aF/um (sky130A.tech
* extraction rules).
.param croute={cwire*20*0.25e-15}

* SUPPLY AND SOURCES
vdd vdd 0 {vdd}
vref src 0 pulse(0 {vdd} 200p {edge/0.6} {edge/0.6} {625p-edge/0.6} 1.25n)
rref src pin 200
vcopy srccopy 0 pulse(0 {vdd} 200p {edge/0.6} {edge/0.6} {625p-edge/0.6} 1.25n)
rcopy srccopy pincopy 200

* INPUT CAPACITANCE
vcap srccap 0 pulse(0 {vdd} 200p {edge/0.6} {edge/0.6} {625p-edge/0.6} 1.25n)
xcap srccap capout vdd 0 rx
ccap capout 0 {croute}

* MAIN COPY
* loaded as in the loop: the line gate, held open, with the coarse line's first cells behind it,
* and the dummy's repeater
xmain pin main vdd 0 rx
vgate gate_on 0 {vdd}
xgate main gate_on gated vdd 0 line_gate
.ic v(xgate.ma)={vdd} v(xgate.sa)={vdd}
xline0 gated line0 vdd 0 coarse_cell
xline1 line0 line1 vdd 0 coarse_cell
xrepeater main dum_a vdd 0 repeater size=2 taper=8
xwire dum_a dum_b 0 wire_1mm w=0.3
xdum_rx dum_b refd vdd 0 rx
cmain main 0 {croute}

* COPY CHAIN
* The first copy drives two receiver inputs, as the first return copy does.
xfirst pincopy first vdd 0 rx
xsecond first second vdd 0 rx
xspare first spare vdd 0 rx
xdetector 0 second decision vdd 0 bbpd
cfirst first 0 {croute}
csecond second 0 {croute}

* LOAD SENSITIVITY
vload srcload 0 pulse(0 {vdd} 200p {edge/0.6} {edge/0.6} {625p-edge/0.6} 1.25n)
rload srcload pinload 200
xlight pinload light vdd 0 rx
xheavy pinload heavy vdd 0 rx
clight light 0 5f
cheavy heavy 0 15f

.options method=trap
.tran 1p 2.6n 0 5p

.control
let edges = vector(3)
let delays = vector(3)
let index = 0
foreach value 40p 80p 60p
  alterparam edge = $value
  reset
  run
  meas tran tpin when v(pin)={vdd/2} rise=2
  meas tran tmain when v(main)={vdd/2} rise=2
  meas tran pin20 when v(pin)={0.2*vdd} rise=2
  meas tran pin80 when v(pin)={0.8*vdd} rise=2
  let edges[index] = (pin80 - pin20)*1e12
  let delays[index] = (tmain - tpin)*1e12
  unlet tpin tmain pin20 pin80
  let index = index + 1
end

* last run at 60 ps
meas tran tpinfall when v(pin)={vdd/2} fall=2
meas tran tmainfall when v(main)={vdd/2} fall=2
meas tran tmainrise when v(main)={vdd/2} rise=2
meas tran tgated when v(gated)={vdd/2} rise=2
meas tran tgatedfall when v(gated)={vdd/2} fall=2
meas tran main20 when v(main)={0.2*vdd} rise=2
meas tran main80 when v(main)={0.8*vdd} rise=2
meas tran first20 when v(first)={0.2*vdd} rise=2
meas tran first80 when v(first)={0.8*vdd} rise=2
meas tran tlight when v(light)={vdd/2} rise=2
meas tran theavy when v(heavy)={vdd/2} rise=2
meas tran light20 when v(light)={0.2*vdd} rise=2
meas tran light80 when v(light)={0.8*vdd} rise=2
meas tran heavy20 when v(heavy)={0.2*vdd} rise=2
meas tran heavy80 when v(heavy)={0.8*vdd} rise=2
meas tran charge integ i(vcap) from=1.3n to=1.6n

let rx_delay_ps = delays[2]
let rx_fall_delay_ps = (tmainfall - tpinfall)*1e12
let rx_in_edge_ps = edges[2]
let rx_edge_ps = (main80 - main20)*1e12
let rx_copy_edge_ps = (first80 - first20)*1e12
let rx_edge_gain = (delays[1] - delays[0])/(edges[1] - edges[0])
let rx_load_gain_ps_per_ff = (theavy - tlight)*1e12/10
let rx_edge_load_gain_ps_per_ff = ((heavy80 - heavy20) - (light80 - light20))*1e12/10
let rx_in_cap_ff = -charge/v(vdd)[0]*1e15
let gate_delay_ps = (tgated - tmainrise)*1e12
let gate_fall_delay_ps = (tgatedfall - tmainfall)*1e12
echo "rx_delay_ps = $&rx_delay_ps"
echo "rx_fall_delay_ps = $&rx_fall_delay_ps"
echo "rx_edge_ps = $&rx_edge_ps"
echo "rx_in_edge_ps = $&rx_in_edge_ps"
echo "rx_copy_edge_ps = $&rx_copy_edge_ps"
echo "rx_edge_gain = $&rx_edge_gain"
echo "rx_load_gain_ps_per_ff = $&rx_load_gain_ps_per_ff"
echo "rx_edge_load_gain_ps_per_ff = $&rx_edge_load_gain_ps_per_ff"
echo "rx_in_cap_ff = $&rx_in_cap_ff"
echo "gate_delay_ps = $&gate_delay_ps"
echo "gate_fall_delay_ps = $&gate_fall_delay_ps"
.endc
.end
