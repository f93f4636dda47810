clock pin capacitance of the leaf flop
* D low, Q open, as in the leaf. The charge drawn through the clock pin over a rising and a
* falling edge, over the swing, is the capacitance that stands for each flop in the settling run.
vsink vdd_sink 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.2n 60p 60p 0.9n 2n)
vprobe clk_src clk 0
xflop clk 0 0 0 vdd_sink vdd_sink q sky130_fd_sc_hd__dfxtp_1

.options method=trap
.tran 1p 2.4n

.control
run
meas tran charge_rise integ i(vprobe) from=0.1n to=1.1n
meas tran charge_fall integ i(vprobe) from=1.1n to=2.1n
let pin_cap_ff = (charge_rise - charge_fall)/2/v(vdd_sink)[0]*1e15
echo "flop_pin_cap_ff = $&pin_cap_ff"
.endc
.end
