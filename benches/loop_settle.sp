Cahdel loop settling run on a behavioural line and dividers
.include circuits/leaf.spice
.include circuits/spine_loop.spice

.param half=HALF_PERIOD edge=100p

* SUPPLIES
* The flops of the leaf sit on vsink, so their own clock power stays apart from the DLL's.
vdd vdd 0 {vdd}
vsink vdd_sink 0 {vdd}

* REFERENCE, 60 PS 20-80 EDGE THROUGH 200 OHM
vref ref_src 0 pulse(0 {vdd} 0.2n {edge} {edge} {half-edge} {2*half})
rref ref_src ref_in 200
xrx ref_in refr vdd 0 rx

* LINE INPUT LOAD
* The line gate and the first two coarse cells stand in for the line that refr drives.
xgate refr vdd gated vdd 0 line_gate
.ic v(xgate.ma)={vdd} v(xgate.sa)={vdd}
xline0 gated line0 vdd 0 coarse_cell
xline1 line0 line1 vdd 0 coarse_cell

* SPINE, LEAF, RETURN PATH, DUMMY AND DETECTOR
xpath fine_out refr leaf_far refd fbk refd_div decision vdd vdd_sink 0 spine_loop

* LINE, DIVIDERS, CAPTURE AND CONTROLLER
* The line's edges leave the Verilog at their table time less half the bridge's ramp, so the
* ramp crosses mid-rail on time. Its ramp matches the fine line's output edge at this corner.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_line dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=LINE_RAMP t_fall=LINE_RAMP
.model to_flag dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p
.model settle d_cosim simulation="ivlng" delay=1p
+ sim_args=["settle_cosim.vvp" "+period_ps=PERIOD_PS" "+first_edge_ps=FIRST_EDGE_PS" "+code_delay_ps=CODE_DELAY_PS"
+ "+preset_coarse=PRESET_COARSE" "+preset_fine=PRESET_FINE"]
ain [refd_div decision] [drefd ddecision] to_digital
asettle [drefd ddecision] [dline dlock] settle
aline [dline] [fine_out] to_line
alock [dlock] [lock] to_flag
rlock lock 0 1meg

.options method=trap klu reltol=2e-3
.save v(ref_in) v(leaf_far) v(refd) v(fbk) v(lock) i(vdd) i(vsink)
.tran 10p STOP_TIME 0 25p

.control
run
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(ref_in) v(leaf_far) v(refd) v(fbk) v(lock) i(vdd) i(vsink)
.endc
.end
