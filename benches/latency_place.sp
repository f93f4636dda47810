Cahdel loop opened at fixed codes, every coarse tap probed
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
.param coarse=OPEN_COARSE fine=OPEN_FINE
vqc0 qc0 0 {floor(coarse/1) - 2*floor(coarse/2) > 0 ? vdd : 0}
vqc1 qc1 0 {floor(coarse/2) - 2*floor(coarse/4) > 0 ? vdd : 0}
vqc2 qc2 0 {floor(coarse/4) - 2*floor(coarse/8) > 0 ? vdd : 0}
vqc3 qc3 0 {floor(coarse/8) - 2*floor(coarse/16) > 0 ? vdd : 0}
vqc4 qc4 0 {floor(coarse/16) - 2*floor(coarse/32) > 0 ? vdd : 0}
vqc5 qc5 0 {floor(coarse/32) - 2*floor(coarse/64) > 0 ? vdd : 0}
vqfa0 qfa0 0 {ceil((16-fine)/2) > 0 ? vdd : 0}
vqfa1 qfa1 0 {ceil((16-fine)/2) > 1 ? vdd : 0}
vqfa2 qfa2 0 {ceil((16-fine)/2) > 2 ? vdd : 0}
vqfa3 qfa3 0 {ceil((16-fine)/2) > 3 ? vdd : 0}
vqfa4 qfa4 0 {ceil((16-fine)/2) > 4 ? vdd : 0}
vqfa5 qfa5 0 {ceil((16-fine)/2) > 5 ? vdd : 0}
vqfa6 qfa6 0 {ceil((16-fine)/2) > 6 ? vdd : 0}
vqfa7 qfa7 0 {ceil((16-fine)/2) > 7 ? vdd : 0}
vqfb0 qfb0 0 {floor((16-fine)/2) > 0 ? vdd : 0}
vqfb1 qfb1 0 {floor((16-fine)/2) > 1 ? vdd : 0}
vqfb2 qfb2 0 {floor((16-fine)/2) > 2 ? vdd : 0}
vqfb3 qfb3 0 {floor((16-fine)/2) > 3 ? vdd : 0}
vqfb4 qfb4 0 {floor((16-fine)/2) > 4 ? vdd : 0}
vqfb5 qfb5 0 {floor((16-fine)/2) > 5 ? vdd : 0}
vqfb6 qfb6 0 {floor((16-fine)/2) > 6 ? vdd : 0}
vqfb7 qfb7 0 {floor((16-fine)/2) > 7 ? vdd : 0}
vqline_on qline_on 0 {vdd}

.options method=trap klu reltol=2e-3
.save v(xcore.refd) v(xcore.fbk) v(xcore.tap0) v(xcore.tap1) v(xcore.tap2) v(xcore.tap3) v(xcore.tap4) v(xcore.tap5) v(xcore.tap6) v(xcore.tap7) v(xcore.tap8) v(xcore.tap9) v(xcore.tap10) v(xcore.tap11) v(xcore.tap12) v(xcore.tap13) v(xcore.tap14) v(xcore.tap15) v(xcore.tap16) v(xcore.tap17) v(xcore.tap18) v(xcore.tap19) v(xcore.tap20) v(xcore.tap21) v(xcore.tap22) v(xcore.tap23) v(xcore.tap24) v(xcore.tap25) v(xcore.tap26) v(xcore.tap27) v(xcore.tap28) v(xcore.tap29) v(xcore.tap30) v(xcore.tap31) v(xcore.tap32) v(xcore.tap33) v(xcore.tap34) v(xcore.tap35) v(xcore.tap36) v(xcore.tap37) v(xcore.tap38) v(xcore.tap39) v(xcore.tap40) v(xcore.tap41) v(xcore.tap42) v(xcore.tap43) v(xcore.tap44) v(xcore.tap45) v(xcore.tap46) v(xcore.tap47) v(xcore.tap48) v(xcore.tap49) v(xcore.tap50) v(xcore.tap51) v(xcore.tap52) v(xcore.tap53) v(xcore.tap54) v(xcore.tap55) v(xcore.tap56) v(xcore.tap57) v(xcore.tap58) v(xcore.tap59) v(xcore.tap60) v(xcore.tap61) v(xcore.tap62) v(xcore.tap63)
.tran 10p PLACE_STOP 0 25p

.control
run
set wr_singlescale
set wr_vecnames
wrdata place.txt v(xcore.refd) v(xcore.fbk) v(xcore.tap0) v(xcore.tap1) v(xcore.tap2) v(xcore.tap3) v(xcore.tap4) v(xcore.tap5) v(xcore.tap6) v(xcore.tap7) v(xcore.tap8) v(xcore.tap9) v(xcore.tap10) v(xcore.tap11) v(xcore.tap12) v(xcore.tap13) v(xcore.tap14) v(xcore.tap15) v(xcore.tap16) v(xcore.tap17) v(xcore.tap18) v(xcore.tap19) v(xcore.tap20) v(xcore.tap21) v(xcore.tap22) v(xcore.tap23) v(xcore.tap24) v(xcore.tap25) v(xcore.tap26) v(xcore.tap27) v(xcore.tap28) v(xcore.tap29) v(xcore.tap30) v(xcore.tap31) v(xcore.tap32) v(xcore.tap33) v(xcore.tap34) v(xcore.tap35) v(xcore.tap36) v(xcore.tap37) v(xcore.tap38) v(xcore.tap39) v(xcore.tap40) v(xcore.tap41) v(xcore.tap42) v(xcore.tap43) v(xcore.tap44) v(xcore.tap45) v(xcore.tap46) v(xcore.tap47) v(xcore.tap48) v(xcore.tap49) v(xcore.tap50) v(xcore.tap51) v(xcore.tap52) v(xcore.tap53) v(xcore.tap54) v(xcore.tap55) v(xcore.tap56) v(xcore.tap57) v(xcore.tap58) v(xcore.tap59) v(xcore.tap60) v(xcore.tap61) v(xcore.tap62) v(xcore.tap63)
.endc
.end
