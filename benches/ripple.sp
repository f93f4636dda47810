Cahdel line and spine at fixed codes with ripple on the DLL supply
.include circuits/coarse_line.spice
.include circuits/leaf.spice
.include circuits/spine_loop.spice
.include circuits/dll_core.spice

.param half=HALF_PERIOD edge=100p
.param ripple=RIPPLE_AMPLITUDE ripple_hz=10meg ripple_phase=RIPPLE_PHASE

* START STATE
INITIAL_CONDITIONS

* SUPPLIES
* Every DLL block and the controller's output cells sit on vdd, which carries the ripple. The
* reference source and the leaf's flops do not.
vdd vdd 0 sin({vdd} {ripple} {ripple_hz} 0 0 {ripple_phase})
vsink vdd_sink 0 {vdd}

* REFERENCE, 60 PS 20-80 EDGE THROUGH 200 OHM
vref ref_src 0 pulse(0 {vdd} 0.2n {edge} {edge} {half-edge} {2*half})
rref ref_src ref_in 200

* ANALOG CORE
xcore ref_in leaf_far clk_ctl ref_late c0 c1 c2 c3 c4 c5 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 line_on vdd vdd_sink 0 dll_core

* CONTROLLER OUTPUT CELLS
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

* FIXED CODES
* The code bits follow the rippled supply, as the controller's own outputs would.
.param coarse=FIXED_COARSE fine=FIXED_FINE
eqc0 qc0 0 vdd 0 {floor(coarse/1) - 2*floor(coarse/2)}
eqc1 qc1 0 vdd 0 {floor(coarse/2) - 2*floor(coarse/4)}
eqc2 qc2 0 vdd 0 {floor(coarse/4) - 2*floor(coarse/8)}
eqc3 qc3 0 vdd 0 {floor(coarse/8) - 2*floor(coarse/16)}
eqc4 qc4 0 vdd 0 {floor(coarse/16) - 2*floor(coarse/32)}
eqc5 qc5 0 vdd 0 {floor(coarse/32) - 2*floor(coarse/64)}
eqfa0 qfa0 0 vdd 0 {ceil((16-fine)/2) > 0 ? 1 : 0}
eqfa1 qfa1 0 vdd 0 {ceil((16-fine)/2) > 1 ? 1 : 0}
eqfa2 qfa2 0 vdd 0 {ceil((16-fine)/2) > 2 ? 1 : 0}
eqfa3 qfa3 0 vdd 0 {ceil((16-fine)/2) > 3 ? 1 : 0}
eqfa4 qfa4 0 vdd 0 {ceil((16-fine)/2) > 4 ? 1 : 0}
eqfa5 qfa5 0 vdd 0 {ceil((16-fine)/2) > 5 ? 1 : 0}
eqfa6 qfa6 0 vdd 0 {ceil((16-fine)/2) > 6 ? 1 : 0}
eqfa7 qfa7 0 vdd 0 {ceil((16-fine)/2) > 7 ? 1 : 0}
eqfb0 qfb0 0 vdd 0 {floor((16-fine)/2) > 0 ? 1 : 0}
eqfb1 qfb1 0 vdd 0 {floor((16-fine)/2) > 1 ? 1 : 0}
eqfb2 qfb2 0 vdd 0 {floor((16-fine)/2) > 2 ? 1 : 0}
eqfb3 qfb3 0 vdd 0 {floor((16-fine)/2) > 3 ? 1 : 0}
eqfb4 qfb4 0 vdd 0 {floor((16-fine)/2) > 4 ? 1 : 0}
eqfb5 qfb5 0 vdd 0 {floor((16-fine)/2) > 5 ? 1 : 0}
eqfb6 qfb6 0 vdd 0 {floor((16-fine)/2) > 6 ? 1 : 0}
eqfb7 qfb7 0 vdd 0 {floor((16-fine)/2) > 7 ? 1 : 0}
eqline_on qline_on 0 vdd 0 1

* A 15 ps step limit gives the same peak-to-peak as a 4 ps limit with the default tolerances
* (within 0.1 ps at tt). The loop decks' 25 ps limit adds about 4 ps of step noise to it and
* 30 ps to the forward delay.
.options method=trap klu reltol=2e-3 OPERATING_POINT
.save SAVED
.tran 5p STOP_TIME 0 15p

.control
run
set wr_singlescale
set wr_vecnames
wrdata RECORD SAVED
.endc
.end
