Cahdel tap mux, every coarse step kind from a preset code
.include circuits/coarse_line.spice

.param period=PERIOD

* SUPPLIES
vdd vdd 0 {vdd}

* REFERENCE
* 100 ps full swing is 60 ps from 20 to 80%
vref ref_src 0 pulse(0 {vdd} REF_DELAY 100p 100p {period/2-100p} {period})
rref ref_src ref_in 200
xrx ref_in refr vdd 0 rx

* LINE, MUX, FINE LINE AND SPINE INPUT
xgate refr line_on line_in vdd 0 line_gate
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vdd 0 coarse_line
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 sel0 sel1 sel2 sel3 sel4 sel5 load line_out line_load refd_div vdd 0 tap_mux
xfine line_out fine_out fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code line_load vdd 0 fine_line
xspine fine_out spine_in vdd 0 repeater size=4
vfine fine_src 0 {vdd}
rfine fine_src fine_code 300

* DETECTOR SIDE
* A receiver copy of the reference clocks the capture block and the mux's idle and quiet counts,
* as in dll_core. The divider states come from sources, so a step can follow every five cycles in
* place of every eight; capture registers load from them on refd's falling edge as in the loop.
xrefd ref_in refd vdd 0 rx
xrefd_div refd refd_div vdd 0 rx
xcapture decision refd_div p1 p2 p3 ref_late load vdd 0 capture
rdecision decision 0 1k
cref_late ref_late 0 15f

* CONTROLLER OUTPUTS
* Codes, divider states and line_on through 300 ohm, about a kit buffer's output
SOURCES

.options method=trap klu reltol=2e-3
.save SAVED
.tran 2p STOP_TIME 0 MAX_STEP

.control
run
set wr_singlescale
set wr_vecnames
wrdata tapmux.txt SAVED
.endc
.end
