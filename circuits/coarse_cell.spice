.subckt coarse_cell in out vdd vss

* FLOORPLAN
* One slice of the folded line (sketch in tap_mux): the two inverters, the mid dummy, then the mux's
* tap inverter and first-level pass gate, 4.6 um in one row. out runs past the tap inverter to the
* next slice's input, or up one 2.72 um row at a row end, about 3 um of met1 either way; mid is
* drawn to the same length past the dummy. Local met1 with one neighbour 0.5 um away: 85 aF/um to
* substrate (area and two fringes) and 44/(0.5 + 0.25) aF/um of sidewall (sky130A.tech), 0.14 fF/um.
.param clink={cwire*3*0.144e-15}

* INVERTER PAIR
* minimum inverters: the step is set by self-loading, and any wider device costs power for little speed
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MID NODE DUMMY
* A copy of the tap mux input inverter sits on mid, so both inverters drive the same load and the
* rising and falling cell delays stay equal at every corner; otherwise the duty cycle drifts over 64 cells.
xmp3 dummy mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 dummy mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRES
cmid mid vss {clink}
cout out vss {clink}
.ends coarse_cell
