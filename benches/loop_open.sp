Cahdel loop opened at fixed codes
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
* The step is held to 7 ps, as in the loop deck, so both read the same detector phase at a code.
.tran 7p 9n 0 7p

.control
run
let vmid = mean(v(vdd))/2
set mid = "$&vmid"
meas tran t_refd when v(xcore.refd)=$mid rise=last
meas tran t_fbk when v(xcore.fbk)=$mid rise=last
meas tran t_ref when v(ref_in)=$mid rise=last
meas tran t_leaf when v(leaf_far)=$mid rise=last
* The line's output edge from the source edge that launched it: the second of each, since the
* line starts empty and passes its first edge as the first output edge.
meas tran t_src2 when v(ref_src)=$mid rise=2
meas tran t_line2 when v(xcore.fine_out)=$mid rise=2
let detector = (t_fbk-t_refd)*1e12
let leaf = (t_leaf-t_ref)*1e12
let line = (t_line2-t_src2)*1e12
echo "open_detector_ps = $&detector"
echo "open_leaf_ps = $&leaf"
echo "open_line_ps = $&line"
.endc
.end
