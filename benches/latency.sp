Cahdel code steps from clk_ctl to fbk, on transistors
.include circuits/coarse_line.spice
.include circuits/leaf.spice
.include circuits/spine_loop.spice
.include circuits/dll_core.spice

.param half=HALF_PERIOD edge=100p

* START STATE
INITIAL_CONDITIONS

* SUPPLIES
* The flops of the leaf sit on vsink, so their own clock power stays apart from the DLL's.
vdd vdd 0 {vdd}
vsink vdd_sink 0 {vdd}

* REFERENCE, 60 PS 20-80 EDGE THROUGH 200 OHM
vref ref_src 0 pulse(0 {vdd} 0.2n {edge} {edge} {half-edge} {2*half})
rref ref_src ref_in 200

* ANALOG CORE
xcore ref_in leaf_far clk_ctl ref_late c0 c1 c2 c3 c4 c5 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 line_on vdd vdd_sink 0 dll_core

* CODE OUTPUT CELLS
xbuf_c0 qc0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf_c1 qc1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf_c2 qc2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf_c3 qc3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf_c4 qc4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbuf_c5 qc5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbuf_fa0 qfa0 0 0 vdd vdd fa0 sky130_fd_sc_hd__buf_2
xbuf_fa1 qfa1 0 0 vdd vdd fa1 sky130_fd_sc_hd__buf_2
xbuf_fa2 qfa2 0 0 vdd vdd fa2 sky130_fd_sc_hd__buf_2
xbuf_fa3 qfa3 0 0 vdd vdd fa3 sky130_fd_sc_hd__buf_2
xbuf_fa4 qfa4 0 0 vdd vdd fa4 sky130_fd_sc_hd__buf_2
xbuf_fa5 qfa5 0 0 vdd vdd fa5 sky130_fd_sc_hd__buf_2
xbuf_fa6 qfa6 0 0 vdd vdd fa6 sky130_fd_sc_hd__buf_2
xbuf_fa7 qfa7 0 0 vdd vdd fa7 sky130_fd_sc_hd__buf_2
xbuf_fb0 qfb0 0 0 vdd vdd fb0 sky130_fd_sc_hd__buf_2
xbuf_fb1 qfb1 0 0 vdd vdd fb1 sky130_fd_sc_hd__buf_2
xbuf_fb2 qfb2 0 0 vdd vdd fb2 sky130_fd_sc_hd__buf_2
xbuf_fb3 qfb3 0 0 vdd vdd fb3 sky130_fd_sc_hd__buf_2
xbuf_fb4 qfb4 0 0 vdd vdd fb4 sky130_fd_sc_hd__buf_2
xbuf_fb5 qfb5 0 0 vdd vdd fb5 sky130_fd_sc_hd__buf_2
xbuf_fb6 qfb6 0 0 vdd vdd fb6 sky130_fd_sc_hd__buf_2
xbuf_fb7 qfb7 0 0 vdd vdd fb7 sky130_fd_sc_hd__buf_2
xbuf_line_on qline_on 0 0 vdd vdd line_on sky130_fd_sc_hd__buf_2

* CODE STEPS
* The codes follow clk_ctl by the routed controller's clock tree and clock to output, as in the loop.
vqline_on qline_on 0 {vdd}
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.model stepper d_cosim simulation="ivlng" delay=1p
+ sim_args=["code_step.vvp" "+start_coarse=START_COARSE" "+start_fine=START_FINE"
+ "+first_coarse=FIRST_COARSE" "+first_fine=FIRST_FINE" "+second_coarse=SECOND_COARSE"
+ "+second_fine=SECOND_FINE" "+code_delay_ps=CODE_DELAY_PS"]
aclk [clk_ctl] [dclk] to_digital
astep [dclk] [dc5 dc4 dc3 dc2 dc1 dc0 dfa7 dfa6 dfa5 dfa4 dfa3 dfa2 dfa1 dfa0 dfb7 dfb6 dfb5 dfb4 dfb3 dfb2 dfb1 dfb0] stepper
aout [dc5 dc4 dc3 dc2 dc1 dc0 dfa7 dfa6 dfa5 dfa4 dfa3 dfa2 dfa1 dfa0 dfb7 dfb6 dfb5 dfb4 dfb3 dfb2 dfb1 dfb0] [qc5 qc4 qc3 qc2 qc1 qc0 qfa7 qfa6 qfa5 qfa4 qfa3 qfa2 qfa1 qfa0 qfb7 qfb6 qfb5 qfb4 qfb3 qfb2 qfb1 qfb0] to_analog

.options method=trap klu reltol=2e-3
.save v(ref_in) v(leaf_far) v(clk_ctl) v(xcore.refd) v(xcore.fbk) v(xcore.load) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(fa0) v(fa1) v(fa2) v(fa3) v(fa4) v(fa5) v(fa6) v(fa7) v(fb0) v(fb1) v(fb2) v(fb3) v(fb4) v(fb5) v(fb6) v(fb7)
.tran 10p STOP_TIME 0 25p

.control
run
set wr_singlescale
set wr_vecnames
wrdata latency.txt v(ref_in) v(leaf_far) v(clk_ctl) v(xcore.refd) v(xcore.fbk) v(xcore.load) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(fa0) v(fa1) v(fa2) v(fa3) v(fa4) v(fa5) v(fa6) v(fa7) v(fb0) v(fb1) v(fb2) v(fb3) v(fb4) v(fb5) v(fb6) v(fb7)
.endc
.end
