rx block bench
.param edge=60p

* LOAD STAND-INS
* coarse_cell input, a minimum inverter
.subckt rxbench_coarse in vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cout out vss 3f
.ends rxbench_coarse

* dummy path repeater input, minimum
.subckt rxbench_repeater in vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cout out vss 2f
.ends rxbench_repeater

* SUPPLY AND SOURCES
vdd vdd 0 {vdd}
vref src 0 pulse(0 {vdd} 200p {edge/0.6} {edge/0.6} {625p-edge/0.6} 1.25n)
rref src pin 200
vcopy srccopy 0 pulse(0 {vdd} 200p {edge/0.6} {edge/0.6} {625p-edge/0.6} 1.25n)
rcopy srccopy pincopy 200

* INPUT CAPACITANCE
vcap srccap 0 pulse(0 {vdd} 200p {edge/0.6} {edge/0.6} {625p-edge/0.6} 1.25n)
xcap srccap capout vdd 0 rx
ccap capout 0 8f

* MAIN COPY
xmain pin main vdd 0 rx
xcoarse main vdd 0 rxbench_coarse
xrepeater main vdd 0 rxbench_repeater
cmain main 0 2f  $ split wire, estimate

* COPY CHAIN
xfirst pincopy first vdd 0 rx
xsecond first second vdd 0 rx
xthird second third vdd 0 rx
cfirst first 0 2f  $ wire between copies, estimate
csecond second 0 2f
cthird third 0 8f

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
let rx_in_edge_ps = edges[2]
let rx_edge_ps = (main80 - main20)*1e12
let rx_copy_edge_ps = (first80 - first20)*1e12
let rx_edge_gain = (delays[1] - delays[0])/(edges[1] - edges[0])
let rx_load_gain_ps_per_ff = (theavy - tlight)*1e12/10
let rx_edge_load_gain_ps_per_ff = ((heavy80 - heavy20) - (light80 - light20))*1e12/10
let rx_in_cap_ff = -charge/v(vdd)[0]*1e15
echo "rx_delay_ps = $&rx_delay_ps"
echo "rx_edge_ps = $&rx_edge_ps"
echo "rx_in_edge_ps = $&rx_in_edge_ps"
echo "rx_copy_edge_ps = $&rx_copy_edge_ps"
echo "rx_edge_gain = $&rx_edge_gain"
echo "rx_load_gain_ps_per_ff = $&rx_load_gain_ps_per_ff"
echo "rx_edge_load_gain_ps_per_ff = $&rx_edge_load_gain_ps_per_ff"
echo "rx_in_cap_ff = $&rx_in_cap_ff"
.endc
.end
