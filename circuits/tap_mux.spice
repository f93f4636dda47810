.subckt tap_mux_inv in out vdd vss
* copy of the coarse cell's mid dummy, so every tap sees the load the cell was balanced for
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tap_mux_inv

* 0.64/1.26 charges a group node through its pass gate well inside a half period at ss and
* 800 MHz (first and steady mux pulses 620 and 625 ps at ss, blocks bench, schematic)
.subckt tap_mux_drive in out vdd vss wn=0.64 wp=1.26
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tap_mux_drive

.subckt tap_mux_tgate a b en enb vdd vss
xmn a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp a enb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tap_mux_tgate

.subckt tap_mux_pass a b en enb vdd vss w=0.42
* The low-Vt nfet helps the pfet pass the rising edge.
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
xmp a enb b vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends tap_mux_pass

.subckt tap_mux_fast in out vdd vss wn=0.84 wp=1.26
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tap_mux_fast

.subckt tap_mux_buf in out vdd vss wn=0.42 wp=0.84
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tap_mux_buf

.subckt tap_mux_nand2 a b y vdd vss wn=0.42 wp=0.42
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tap_mux_nand2

.subckt tap_mux_nor2 a b y vdd vss
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tap_mux_nor2

.subckt tap_mux_nand3 a b c y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna y a na vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmnb na b nb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmnc nb c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends tap_mux_nand3

.subckt tap_mux_latch d q qn en enb vdd vss
* The hold loop stays inside the cell, so a slow select or code net cannot turn the latch back as
* it closes. The outputs drive the select lines and code nets, 10 to 20 fF each.
xin d x en enb vdd vss tap_mux_tgate
xmpx xn x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnx xn x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpf xf xn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnf xf xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold xf x enb en vdd vss tap_mux_tgate
xmpn qn x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnn qn x vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmpq q xn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnq q xn vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
.ends tap_mux_latch

* Latch with an asynchronous clear. While closed it holds x through q, so a clear also empties x.
.subckt tap_mux_clear_latch d q clr en enb vdd vss
xin d x en enb vdd vss tap_mux_tgate
xmp1 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor xb clr q vdd vss tap_mux_nor2
xhold q x enb en vdd vss tap_mux_tgate
.ends tap_mux_clear_latch

.subckt tap_mux_delay in out vdd vss
* copy of coarse_cell, so the select window scales with the line step
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 dummy mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 dummy mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tap_mux_delay

.subckt tap_mux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 sel0 sel1 sel2 sel3 sel4 sel5 load out load_out idle_clock vdd vss

* FLOORPLAN
* The coarse line folds into eight rows of eight slices, alternate rows running in opposite
* directions, so a row is one mux group in the reflected order below. A slice is one coarse cell,
* its tap inverter, its tap driver and its first-level pass gate in one 2.72 um row, 5.5 um wide;
* the rows abut.
*
*          x = 0                              44 um   49 um
*   row 7  | cell 63 ... cell 56  <- |  group 7 buffer, second-level gate   |
*    ...   |                         |   ...                                | merge runs down
*   row 1  | cell 15 ... cell 8   <- |  group 1 buffer, second-level gate   | this column
*   row 0  | cell 0  ... cell 7   -> |  group 0 buffer, second-level gate   |
*          +-------------------------+--------------------------------------+
*          | position decode and select latches, one under each slice column | group decode and latches,
*          | (the pos lines run straight up the columns)                     | code latches, window, idle,
*          |                                                                  | load sampler, output buffer
*
* Routed nets are met1 or met2 at 0.14 um with a neighbour 0.28 um away on each side: 3.6 aF/um of
* area, 2 x 40.6 aF/um of fringe and 2 x 44/(0.28 + 0.25) aF/um of sidewall (met1 rows of the PDK's
* Magic extraction rules, sky130A.tech; met2 gives the same within 1 %), 0.25 fF/um in all. A group
* node runs alone along the middle of its row, 1 um from the rails on either side, and has 3.6 +
* 81 + 2 x 44/(1 + 0.25) = 155 aF/um.
.param cmetal={cwire*0.25e-15}
.param cspaced={cwire*0.155e-15}

* TAP INPUT INVERTERS
xin0 tap0 tapb0 vdd vss tap_mux_inv
xin1 tap1 tapb1 vdd vss tap_mux_inv
xin2 tap2 tapb2 vdd vss tap_mux_inv
xin3 tap3 tapb3 vdd vss tap_mux_inv
xin4 tap4 tapb4 vdd vss tap_mux_inv
xin5 tap5 tapb5 vdd vss tap_mux_inv
xin6 tap6 tapb6 vdd vss tap_mux_inv
xin7 tap7 tapb7 vdd vss tap_mux_inv
xin8 tap8 tapb8 vdd vss tap_mux_inv
xin9 tap9 tapb9 vdd vss tap_mux_inv
xin10 tap10 tapb10 vdd vss tap_mux_inv
xin11 tap11 tapb11 vdd vss tap_mux_inv
xin12 tap12 tapb12 vdd vss tap_mux_inv
xin13 tap13 tapb13 vdd vss tap_mux_inv
xin14 tap14 tapb14 vdd vss tap_mux_inv
xin15 tap15 tapb15 vdd vss tap_mux_inv
xin16 tap16 tapb16 vdd vss tap_mux_inv
xin17 tap17 tapb17 vdd vss tap_mux_inv
xin18 tap18 tapb18 vdd vss tap_mux_inv
xin19 tap19 tapb19 vdd vss tap_mux_inv
xin20 tap20 tapb20 vdd vss tap_mux_inv
xin21 tap21 tapb21 vdd vss tap_mux_inv
xin22 tap22 tapb22 vdd vss tap_mux_inv
xin23 tap23 tapb23 vdd vss tap_mux_inv
xin24 tap24 tapb24 vdd vss tap_mux_inv
xin25 tap25 tapb25 vdd vss tap_mux_inv
xin26 tap26 tapb26 vdd vss tap_mux_inv
xin27 tap27 tapb27 vdd vss tap_mux_inv
xin28 tap28 tapb28 vdd vss tap_mux_inv
xin29 tap29 tapb29 vdd vss tap_mux_inv
xin30 tap30 tapb30 vdd vss tap_mux_inv
xin31 tap31 tapb31 vdd vss tap_mux_inv
xin32 tap32 tapb32 vdd vss tap_mux_inv
xin33 tap33 tapb33 vdd vss tap_mux_inv
xin34 tap34 tapb34 vdd vss tap_mux_inv
xin35 tap35 tapb35 vdd vss tap_mux_inv
xin36 tap36 tapb36 vdd vss tap_mux_inv
xin37 tap37 tapb37 vdd vss tap_mux_inv
xin38 tap38 tapb38 vdd vss tap_mux_inv
xin39 tap39 tapb39 vdd vss tap_mux_inv
xin40 tap40 tapb40 vdd vss tap_mux_inv
xin41 tap41 tapb41 vdd vss tap_mux_inv
xin42 tap42 tapb42 vdd vss tap_mux_inv
xin43 tap43 tapb43 vdd vss tap_mux_inv
xin44 tap44 tapb44 vdd vss tap_mux_inv
xin45 tap45 tapb45 vdd vss tap_mux_inv
xin46 tap46 tapb46 vdd vss tap_mux_inv
xin47 tap47 tapb47 vdd vss tap_mux_inv
xin48 tap48 tapb48 vdd vss tap_mux_inv
xin49 tap49 tapb49 vdd vss tap_mux_inv
xin50 tap50 tapb50 vdd vss tap_mux_inv
xin51 tap51 tapb51 vdd vss tap_mux_inv
xin52 tap52 tapb52 vdd vss tap_mux_inv
xin53 tap53 tapb53 vdd vss tap_mux_inv
xin54 tap54 tapb54 vdd vss tap_mux_inv
xin55 tap55 tapb55 vdd vss tap_mux_inv
xin56 tap56 tapb56 vdd vss tap_mux_inv
xin57 tap57 tapb57 vdd vss tap_mux_inv
xin58 tap58 tapb58 vdd vss tap_mux_inv
xin59 tap59 tapb59 vdd vss tap_mux_inv
xin60 tap60 tapb60 vdd vss tap_mux_inv
xin61 tap61 tapb61 vdd vss tap_mux_inv
xin62 tap62 tapb62 vdd vss tap_mux_inv
xin63 tap63 tapb63 vdd vss tap_mux_inv

* TAP DRIVERS
* The tap inverter stays a copy of the coarse cell's mid dummy, so the line keeps the load it was
* balanced for, and drives only this inverter. Through the pass gate the minimum inverter charged
* its group node to only 1.17 V in a half period at ss, so every fall started from a level set by
* the pulse before, and the first pulse after a quiet line, which starts from the rail, came out
* 110 ps short.
xdr0 tapb0 tapd0 vdd vss tap_mux_drive
xdr1 tapb1 tapd1 vdd vss tap_mux_drive
xdr2 tapb2 tapd2 vdd vss tap_mux_drive
xdr3 tapb3 tapd3 vdd vss tap_mux_drive
xdr4 tapb4 tapd4 vdd vss tap_mux_drive
xdr5 tapb5 tapd5 vdd vss tap_mux_drive
xdr6 tapb6 tapd6 vdd vss tap_mux_drive
xdr7 tapb7 tapd7 vdd vss tap_mux_drive
xdr8 tapb8 tapd8 vdd vss tap_mux_drive
xdr9 tapb9 tapd9 vdd vss tap_mux_drive
xdr10 tapb10 tapd10 vdd vss tap_mux_drive
xdr11 tapb11 tapd11 vdd vss tap_mux_drive
xdr12 tapb12 tapd12 vdd vss tap_mux_drive
xdr13 tapb13 tapd13 vdd vss tap_mux_drive
xdr14 tapb14 tapd14 vdd vss tap_mux_drive
xdr15 tapb15 tapd15 vdd vss tap_mux_drive
xdr16 tapb16 tapd16 vdd vss tap_mux_drive
xdr17 tapb17 tapd17 vdd vss tap_mux_drive
xdr18 tapb18 tapd18 vdd vss tap_mux_drive
xdr19 tapb19 tapd19 vdd vss tap_mux_drive
xdr20 tapb20 tapd20 vdd vss tap_mux_drive
xdr21 tapb21 tapd21 vdd vss tap_mux_drive
xdr22 tapb22 tapd22 vdd vss tap_mux_drive
xdr23 tapb23 tapd23 vdd vss tap_mux_drive
xdr24 tapb24 tapd24 vdd vss tap_mux_drive
xdr25 tapb25 tapd25 vdd vss tap_mux_drive
xdr26 tapb26 tapd26 vdd vss tap_mux_drive
xdr27 tapb27 tapd27 vdd vss tap_mux_drive
xdr28 tapb28 tapd28 vdd vss tap_mux_drive
xdr29 tapb29 tapd29 vdd vss tap_mux_drive
xdr30 tapb30 tapd30 vdd vss tap_mux_drive
xdr31 tapb31 tapd31 vdd vss tap_mux_drive
xdr32 tapb32 tapd32 vdd vss tap_mux_drive
xdr33 tapb33 tapd33 vdd vss tap_mux_drive
xdr34 tapb34 tapd34 vdd vss tap_mux_drive
xdr35 tapb35 tapd35 vdd vss tap_mux_drive
xdr36 tapb36 tapd36 vdd vss tap_mux_drive
xdr37 tapb37 tapd37 vdd vss tap_mux_drive
xdr38 tapb38 tapd38 vdd vss tap_mux_drive
xdr39 tapb39 tapd39 vdd vss tap_mux_drive
xdr40 tapb40 tapd40 vdd vss tap_mux_drive
xdr41 tapb41 tapd41 vdd vss tap_mux_drive
xdr42 tapb42 tapd42 vdd vss tap_mux_drive
xdr43 tapb43 tapd43 vdd vss tap_mux_drive
xdr44 tapb44 tapd44 vdd vss tap_mux_drive
xdr45 tapb45 tapd45 vdd vss tap_mux_drive
xdr46 tapb46 tapd46 vdd vss tap_mux_drive
xdr47 tapb47 tapd47 vdd vss tap_mux_drive
xdr48 tapb48 tapd48 vdd vss tap_mux_drive
xdr49 tapb49 tapd49 vdd vss tap_mux_drive
xdr50 tapb50 tapd50 vdd vss tap_mux_drive
xdr51 tapb51 tapd51 vdd vss tap_mux_drive
xdr52 tapb52 tapd52 vdd vss tap_mux_drive
xdr53 tapb53 tapd53 vdd vss tap_mux_drive
xdr54 tapb54 tapd54 vdd vss tap_mux_drive
xdr55 tapb55 tapd55 vdd vss tap_mux_drive
xdr56 tapb56 tapd56 vdd vss tap_mux_drive
xdr57 tapb57 tapd57 vdd vss tap_mux_drive
xdr58 tapb58 tapd58 vdd vss tap_mux_drive
xdr59 tapb59 tapd59 vdd vss tap_mux_drive
xdr60 tapb60 tapd60 vdd vss tap_mux_drive
xdr61 tapb61 tapd61 vdd vss tap_mux_drive
xdr62 tapb62 tapd62 vdd vss tap_mux_drive
xdr63 tapb63 tapd63 vdd vss tap_mux_drive

* FIRST LEVEL
* Odd groups run in reverse, so a step of one code moves either the group or the position select, never both.
xtg0_0 tapd0 group0 pos0 posb0 vdd vss tap_mux_pass
xtg0_1 tapd1 group0 pos1 posb1 vdd vss tap_mux_pass
xtg0_2 tapd2 group0 pos2 posb2 vdd vss tap_mux_pass
xtg0_3 tapd3 group0 pos3 posb3 vdd vss tap_mux_pass
xtg0_4 tapd4 group0 pos4 posb4 vdd vss tap_mux_pass
xtg0_5 tapd5 group0 pos5 posb5 vdd vss tap_mux_pass
xtg0_6 tapd6 group0 pos6 posb6 vdd vss tap_mux_pass
xtg0_7 tapd7 group0 pos7 posb7 vdd vss tap_mux_pass
xtg1_0 tapd15 group1 pos0 posb0 vdd vss tap_mux_pass
xtg1_1 tapd14 group1 pos1 posb1 vdd vss tap_mux_pass
xtg1_2 tapd13 group1 pos2 posb2 vdd vss tap_mux_pass
xtg1_3 tapd12 group1 pos3 posb3 vdd vss tap_mux_pass
xtg1_4 tapd11 group1 pos4 posb4 vdd vss tap_mux_pass
xtg1_5 tapd10 group1 pos5 posb5 vdd vss tap_mux_pass
xtg1_6 tapd9 group1 pos6 posb6 vdd vss tap_mux_pass
xtg1_7 tapd8 group1 pos7 posb7 vdd vss tap_mux_pass
xtg2_0 tapd16 group2 pos0 posb0 vdd vss tap_mux_pass
xtg2_1 tapd17 group2 pos1 posb1 vdd vss tap_mux_pass
xtg2_2 tapd18 group2 pos2 posb2 vdd vss tap_mux_pass
xtg2_3 tapd19 group2 pos3 posb3 vdd vss tap_mux_pass
xtg2_4 tapd20 group2 pos4 posb4 vdd vss tap_mux_pass
xtg2_5 tapd21 group2 pos5 posb5 vdd vss tap_mux_pass
xtg2_6 tapd22 group2 pos6 posb6 vdd vss tap_mux_pass
xtg2_7 tapd23 group2 pos7 posb7 vdd vss tap_mux_pass
xtg3_0 tapd31 group3 pos0 posb0 vdd vss tap_mux_pass
xtg3_1 tapd30 group3 pos1 posb1 vdd vss tap_mux_pass
xtg3_2 tapd29 group3 pos2 posb2 vdd vss tap_mux_pass
xtg3_3 tapd28 group3 pos3 posb3 vdd vss tap_mux_pass
xtg3_4 tapd27 group3 pos4 posb4 vdd vss tap_mux_pass
xtg3_5 tapd26 group3 pos5 posb5 vdd vss tap_mux_pass
xtg3_6 tapd25 group3 pos6 posb6 vdd vss tap_mux_pass
xtg3_7 tapd24 group3 pos7 posb7 vdd vss tap_mux_pass
xtg4_0 tapd32 group4 pos0 posb0 vdd vss tap_mux_pass
xtg4_1 tapd33 group4 pos1 posb1 vdd vss tap_mux_pass
xtg4_2 tapd34 group4 pos2 posb2 vdd vss tap_mux_pass
xtg4_3 tapd35 group4 pos3 posb3 vdd vss tap_mux_pass
xtg4_4 tapd36 group4 pos4 posb4 vdd vss tap_mux_pass
xtg4_5 tapd37 group4 pos5 posb5 vdd vss tap_mux_pass
xtg4_6 tapd38 group4 pos6 posb6 vdd vss tap_mux_pass
xtg4_7 tapd39 group4 pos7 posb7 vdd vss tap_mux_pass
xtg5_0 tapd47 group5 pos0 posb0 vdd vss tap_mux_pass
xtg5_1 tapd46 group5 pos1 posb1 vdd vss tap_mux_pass
xtg5_2 tapd45 group5 pos2 posb2 vdd vss tap_mux_pass
xtg5_3 tapd44 group5 pos3 posb3 vdd vss tap_mux_pass
xtg5_4 tapd43 group5 pos4 posb4 vdd vss tap_mux_pass
xtg5_5 tapd42 group5 pos5 posb5 vdd vss tap_mux_pass
xtg5_6 tapd41 group5 pos6 posb6 vdd vss tap_mux_pass
xtg5_7 tapd40 group5 pos7 posb7 vdd vss tap_mux_pass
xtg6_0 tapd48 group6 pos0 posb0 vdd vss tap_mux_pass
xtg6_1 tapd49 group6 pos1 posb1 vdd vss tap_mux_pass
xtg6_2 tapd50 group6 pos2 posb2 vdd vss tap_mux_pass
xtg6_3 tapd51 group6 pos3 posb3 vdd vss tap_mux_pass
xtg6_4 tapd52 group6 pos4 posb4 vdd vss tap_mux_pass
xtg6_5 tapd53 group6 pos5 posb5 vdd vss tap_mux_pass
xtg6_6 tapd54 group6 pos6 posb6 vdd vss tap_mux_pass
xtg6_7 tapd55 group6 pos7 posb7 vdd vss tap_mux_pass
xtg7_0 tapd63 group7 pos0 posb0 vdd vss tap_mux_pass
xtg7_1 tapd62 group7 pos1 posb1 vdd vss tap_mux_pass
xtg7_2 tapd61 group7 pos2 posb2 vdd vss tap_mux_pass
xtg7_3 tapd60 group7 pos3 posb3 vdd vss tap_mux_pass
xtg7_4 tapd59 group7 pos4 posb4 vdd vss tap_mux_pass
xtg7_5 tapd58 group7 pos5 posb5 vdd vss tap_mux_pass
xtg7_6 tapd57 group7 pos6 posb6 vdd vss tap_mux_pass
xtg7_7 tapd56 group7 pos7 posb7 vdd vss tap_mux_pass

* GROUP BUFFERS
* Two inverters restore each group node, so the group nodes, the merge node and every node between
* them rest low on a quiet line, where they also settle in steady running, and the first pulse
* starts from the same levels as the next ones. The group node still reaches only about 1.6 V in a
* half period at ss. The first inverter's strong nfet puts its threshold low, which lengthens the
* high phase most at ss, where the node is slowest.
xgi0 group0 groupb0 vdd vss tap_mux_fast wn=1.26 wp=0.84
xgo0 groupb0 groupbuf0 vdd vss tap_mux_fast wn=0.84 wp=1.68
xgi1 group1 groupb1 vdd vss tap_mux_fast wn=1.26 wp=0.84
xgo1 groupb1 groupbuf1 vdd vss tap_mux_fast wn=0.84 wp=1.68
xgi2 group2 groupb2 vdd vss tap_mux_fast wn=1.26 wp=0.84
xgo2 groupb2 groupbuf2 vdd vss tap_mux_fast wn=0.84 wp=1.68
xgi3 group3 groupb3 vdd vss tap_mux_fast wn=1.26 wp=0.84
xgo3 groupb3 groupbuf3 vdd vss tap_mux_fast wn=0.84 wp=1.68
xgi4 group4 groupb4 vdd vss tap_mux_fast wn=1.26 wp=0.84
xgo4 groupb4 groupbuf4 vdd vss tap_mux_fast wn=0.84 wp=1.68
xgi5 group5 groupb5 vdd vss tap_mux_fast wn=1.26 wp=0.84
xgo5 groupb5 groupbuf5 vdd vss tap_mux_fast wn=0.84 wp=1.68
xgi6 group6 groupb6 vdd vss tap_mux_fast wn=1.26 wp=0.84
xgo6 groupb6 groupbuf6 vdd vss tap_mux_fast wn=0.84 wp=1.68
xgi7 group7 groupb7 vdd vss tap_mux_fast wn=1.26 wp=0.84
xgo7 groupb7 groupbuf7 vdd vss tap_mux_fast wn=0.84 wp=1.68

* SECOND LEVEL
* twice the first level's width, for the merge column's load
xtg0 groupbuf0 merge grp0 grpb0 vdd vss tap_mux_pass w=0.84
xtg1 groupbuf1 merge grp1 grpb1 vdd vss tap_mux_pass w=0.84
xtg2 groupbuf2 merge grp2 grpb2 vdd vss tap_mux_pass w=0.84
xtg3 groupbuf3 merge grp3 grpb3 vdd vss tap_mux_pass w=0.84
xtg4 groupbuf4 merge grp4 grpb4 vdd vss tap_mux_pass w=0.84
xtg5 groupbuf5 merge grp5 grpb5 vdd vss tap_mux_pass w=0.84
xtg6 groupbuf6 merge grp6 grpb6 vdd vss tap_mux_pass w=0.84
xtg7 groupbuf7 merge grp7 grpb7 vdd vss tap_mux_pass w=0.84

* OUTPUT BUFFER
xob1 merge out1 vdd vss tap_mux_fast wn=0.84 wp=1.26
* The nfet is widened to put the leaf's high time near half a period at every corner. It drives
* the fine line input, the window chain, the load sampler and the code enable
xob2 out1 out vdd vss tap_mux_fast wn=2.2 wp=3.26
xoutb out outb vdd vss tap_mux_fast wn=0.84 wp=1.68

* SELECT WINDOW
* Open from two cells after out falls until out rises. The code latches stay closed through the low
* phase, so the selects move once, at the opening. The opening comes the mux path, two cells and
* the enable chain after the old tap falls. At tt and ff that keeps the old and the new tap both
* low; at ss the mux path alone is about half a period at 800 MHz, and the opening can meet a
* neighbouring tap's edge.
xdel1 out late1 vdd vss tap_mux_delay
xdel2 late1 late2 vdd vss tap_mux_delay
* The chain from out to the select latch enables is sized to stay short against half a period at
* ss, since the code latches wait for the select latches to close.
xlate2b late2 late2b vdd vss tap_mux_buf wn=0.84 wp=1.68
xwin late2b outb windowb vdd vss tap_mux_nand2 wn=1.26 wp=0.84
xwindow windowb window vdd vss tap_mux_buf

* IDLE DETECT
* A rising and then a falling edge of idle_clock with no window between them, counted only from
* six cells after out rises, mean that out has stopped high, and then every latch turns
* transparent, so a tap is selected from any state at power-up. In normal running the count has
* out's high time plus two cells less six cells, well under the half period it needs, at any
* frequency or phase. idle_clock is a copy of the reference from the detector side, which keeps
* running while the line gate holds the line low, so the mux also takes a new code in reset and
* standby with no edge on its taps.
xidlein idle_clock idle_clockb vdd vss tap_mux_buf wn=0.42 wp=0.84
xidleclk idle_clockb idleclk vdd vss tap_mux_buf wn=0.42 wp=0.84
xidleclkb idleclk idleclkb vdd vss tap_mux_inv
xlate1 quiet_clear out_late1 vdd vss tap_mux_delay
xlate2 out_late1 out_late2 vdd vss tap_mux_delay
xlate3 out_late2 out_late3 vdd vss tap_mux_delay
xlate4 out_late3 out_late4 vdd vss tap_mux_delay
xlate5 out_late4 out_late5 vdd vss tap_mux_delay
xlate6 out_late5 out_late vdd vss tap_mux_delay
xidle1 out_late idle1 window idle_clockb idleclk vdd vss tap_mux_clear_latch
xidle2 idle1 idle2 window idleclk idle_clockb vdd vss tap_mux_clear_latch
* The last stage sets idle_n straight from the falling clock edge and holds it on a weak keeper,
* so that at ss and 800 MHz the selects reach a tap while it is still high and discharge its
* group node before the first counted output edge.
xidlesetp idle_n idle2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xidlesetn1 idle_n idle2 idle_set vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xidlesetn2 idle_set idle_clockb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xidleinv idle_n idle vdd vss tap_mux_inv
xidlekeepp idle_n idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidlekeepn idle_n idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* QUIET DETECT
* Two rising edges of idle_clock while out stays low mean that the line gate holds the line, in
* reset or standby. The code latches then open, and the window, open while out is low, passes the
* new code to the selects while every tap is low, so the line restarts at the new code. out's
* first rise clears the count. The clear comes from outb, to keep the four gates off out.
xquietclr outb quiet_clear vdd vss tap_mux_inv
xquiet1 vdd quiet1 quiet_clear idleclkb idleclk vdd vss tap_mux_clear_latch
xquiet2 quiet1 quiet2 quiet_clear idleclk idleclkb vdd vss tap_mux_clear_latch
xquiet3 quiet2 quiet3 quiet_clear idleclkb idleclk vdd vss tap_mux_clear_latch
xquiet4 quiet3 quiet quiet_clear idleclk idleclkb vdd vss tap_mux_clear_latch
xquietn quiet quiet_n vdd vss tap_mux_buf

* SELECT ENABLE
xwen windowb idle_n win vdd vss tap_mux_nand2 wn=1.68 wp=1.26
* winb and wen each carry 16 latches and 54 um of wire, about 32 fF
xwb1 win winb vdd vss tap_mux_buf wn=1.68 wp=3.36
xwb2 winb wen vdd vss tap_mux_buf wn=1.68 wp=3.36

* LOAD SAMPLER
* Rising-edge flop on out. Its one output opens the code latches here and the fine line's latches,
* so coarse and fine always take their codes in the same out cycle. A metastable sample only moves
* the load to the next cycle, because the codes are steady for cycles on either side of load.
xsclkb out sclkb vdd vss tap_mux_inv
xsm1 load sm1 sclkb out vdd vss tap_mux_tgate
xsmp2 sm2 sm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsmn2 sm2 sm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keepers at twice the minimum length, so the pass gates overwrite them easily
xsmp3 sm3 sm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmn3 sm3 sm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsm4 sm3 sm1 out sclkb vdd vss tap_mux_tgate
xss1 sm2 ss1 out sclkb vdd vss tap_mux_tgate
xssp2 ss2 ss1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xssn2 ss2 ss1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xssp3 ss3 ss2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xssn3 ss3 ss2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xss4 ss3 ss1 sclkb out vdd vss tap_mux_tgate
* 1.68/3.36 drives the fine line's 32 latch gates and the wire to them (about 45 fF) with an edge
* under 100 ps at ss
xlo1 ss2 load_outb vdd vss tap_mux_buf wn=0.42 wp=0.84
xlo2 load_outb load_out vdd vss tap_mux_buf wn=1.68 wp=3.36

* CODE ENABLE
* Open while out is high in a loaded cycle and the select latches are closed, or while idle or
* quiet, so a new code never runs through both sets of latches on a running line. In the cycle
* after the last loaded one, out rises before load_out falls, which opens the latches for one
* clock-to-output time. The codes have been steady for several cycles by then, so that runt changes
* nothing.
xload_high out load_out winb loadedb vdd vss tap_mux_nand3
xcen loadedb idle_n quiet_n cen vdd vss tap_mux_nand3
* The code latches must close well before the select window opens, two cells after out falls.
xcb1 cen cenb vdd vss tap_mux_buf wn=0.84 wp=1.68
xcb2 cenb cenl vdd vss tap_mux_buf wn=0.84 wp=1.68

* CODE LATCHES
xcl0 sel0 c0 cn0 cenl cenb vdd vss tap_mux_latch
xcl1 sel1 c1 cn1 cenl cenb vdd vss tap_mux_latch
xcl2 sel2 c2 cn2 cenl cenb vdd vss tap_mux_latch
xcl3 sel3 c3 cn3 cenl cenb vdd vss tap_mux_latch
xcl4 sel4 c4 cn4 cenl cenb vdd vss tap_mux_latch
xcl5 sel5 c5 cn5 cenl cenb vdd vss tap_mux_latch

* POSITION CODE
* j = c[2:0] inverted in odd groups (c3 = 1)
xjt0 c0 j0 cn3 c3 vdd vss tap_mux_tgate
xjf0 cn0 j0 c3 cn3 vdd vss tap_mux_tgate
xjnt0 cn0 jn0 cn3 c3 vdd vss tap_mux_tgate
xjnf0 c0 jn0 c3 cn3 vdd vss tap_mux_tgate
xjt1 c1 j1 cn3 c3 vdd vss tap_mux_tgate
xjf1 cn1 j1 c3 cn3 vdd vss tap_mux_tgate
xjnt1 cn1 jn1 cn3 c3 vdd vss tap_mux_tgate
xjnf1 c1 jn1 c3 cn3 vdd vss tap_mux_tgate
xjt2 c2 j2 cn3 c3 vdd vss tap_mux_tgate
xjf2 cn2 j2 c3 cn3 vdd vss tap_mux_tgate
xjnt2 cn2 jn2 cn3 c3 vdd vss tap_mux_tgate
xjnf2 c2 jn2 c3 cn3 vdd vss tap_mux_tgate

* DECODE
xdp0 jn0 jn1 jn2 posd0 vdd vss tap_mux_nand3
xdp1 j0 jn1 jn2 posd1 vdd vss tap_mux_nand3
xdp2 jn0 j1 jn2 posd2 vdd vss tap_mux_nand3
xdp3 j0 j1 jn2 posd3 vdd vss tap_mux_nand3
xdp4 jn0 jn1 j2 posd4 vdd vss tap_mux_nand3
xdp5 j0 jn1 j2 posd5 vdd vss tap_mux_nand3
xdp6 jn0 j1 j2 posd6 vdd vss tap_mux_nand3
xdp7 j0 j1 j2 posd7 vdd vss tap_mux_nand3
xdg0 cn3 cn4 cn5 grpd0 vdd vss tap_mux_nand3
xdg1 c3 cn4 cn5 grpd1 vdd vss tap_mux_nand3
xdg2 cn3 c4 cn5 grpd2 vdd vss tap_mux_nand3
xdg3 c3 c4 cn5 grpd3 vdd vss tap_mux_nand3
xdg4 cn3 cn4 c5 grpd4 vdd vss tap_mux_nand3
xdg5 c3 cn4 c5 grpd5 vdd vss tap_mux_nand3
xdg6 cn3 c4 c5 grpd6 vdd vss tap_mux_nand3
xdg7 c3 c4 c5 grpd7 vdd vss tap_mux_nand3

* SELECT LATCHES
* Decoded selects are active low at the latch input, so q drives the pfet gates and qn the nfet gates.
xlp0 posd0 posb0 pos0 wen winb vdd vss tap_mux_latch
xlp1 posd1 posb1 pos1 wen winb vdd vss tap_mux_latch
xlp2 posd2 posb2 pos2 wen winb vdd vss tap_mux_latch
xlp3 posd3 posb3 pos3 wen winb vdd vss tap_mux_latch
xlp4 posd4 posb4 pos4 wen winb vdd vss tap_mux_latch
xlp5 posd5 posb5 pos5 wen winb vdd vss tap_mux_latch
xlp6 posd6 posb6 pos6 wen winb vdd vss tap_mux_latch
xlp7 posd7 posb7 pos7 wen winb vdd vss tap_mux_latch
xlg0 grpd0 grpb0 grp0 wen winb vdd vss tap_mux_latch
xlg1 grpd1 grpb1 grp1 wen winb vdd vss tap_mux_latch
xlg2 grpd2 grpb2 grp2 wen winb vdd vss tap_mux_latch
xlg3 grpd3 grpb3 grp3 wen winb vdd vss tap_mux_latch
xlg4 grpd4 grpb4 grp4 wen winb vdd vss tap_mux_latch
xlg5 grpd5 grpb5 grp5 wen winb vdd vss tap_mux_latch
xlg6 grpd6 grpb6 grp6 wen winb vdd vss tap_mux_latch
xlg7 grpd7 grpb7 grp7 wen winb vdd vss tap_mux_latch

* WIRES
* group: along its row of eight slices to the group buffer, 44 um
cgroup0 group0 vss {44*cspaced}
cgroup1 group1 vss {44*cspaced}
cgroup2 group2 vss {44*cspaced}
cgroup3 group3 vss {44*cspaced}
cgroup4 group4 vss {44*cspaced}
cgroup5 group5 vss {44*cspaced}
cgroup6 group6 vss {44*cspaced}
cgroup7 group7 vss {44*cspaced}
* merge: down the column of second-level gates and on to the output buffer, 27 um
cmerge merge vss {27*cmetal}
* position selects: up a slice column through the eight rows from the latch below, 27 um
cpos0 pos0 vss {27*cmetal}
cposb0 posb0 vss {27*cmetal}
cpos1 pos1 vss {27*cmetal}
cposb1 posb1 vss {27*cmetal}
cpos2 pos2 vss {27*cmetal}
cposb2 posb2 vss {27*cmetal}
cpos3 pos3 vss {27*cmetal}
cposb3 posb3 vss {27*cmetal}
cpos4 pos4 vss {27*cmetal}
cposb4 posb4 vss {27*cmetal}
cpos5 pos5 vss {27*cmetal}
cposb5 posb5 vss {27*cmetal}
cpos6 pos6 vss {27*cmetal}
cposb6 posb6 vss {27*cmetal}
cpos7 pos7 vss {27*cmetal}
cposb7 posb7 vss {27*cmetal}
* group selects: up the right-hand column to their own row, 5 um plus 2.72 um a row
cgrp0 grp0 vss {6.4*cmetal}
cgrpb0 grpb0 vss {6.4*cmetal}
cgrp1 grp1 vss {9.1*cmetal}
cgrpb1 grpb1 vss {9.1*cmetal}
cgrp2 grp2 vss {11.8*cmetal}
cgrpb2 grpb2 vss {11.8*cmetal}
cgrp3 grp3 vss {14.5*cmetal}
cgrpb3 grpb3 vss {14.5*cmetal}
cgrp4 grp4 vss {17.2*cmetal}
cgrpb4 grpb4 vss {17.2*cmetal}
cgrp5 grp5 vss {20.0*cmetal}
cgrpb5 grpb5 vss {20.0*cmetal}
cgrp6 grp6 vss {22.7*cmetal}
cgrpb6 grpb6 vss {22.7*cmetal}
cgrp7 grp7 vss {25.4*cmetal}
cgrpb7 grpb7 vss {25.4*cmetal}
* code inputs: from the block edge to the code latches, 10 um
csel0 sel0 vss {10*cmetal}
csel1 sel1 vss {10*cmetal}
csel2 sel2 vss {10*cmetal}
csel3 sel3 vss {10*cmetal}
csel4 sel4 vss {10*cmetal}
csel5 sel5 vss {10*cmetal}
* c3 reaches the position code gates and the group decode, 15 um; c4 and c5 the group decode only, 10 um
cc3 c3 vss {15*cmetal}
ccn3 cn3 vss {15*cmetal}
cc4 c4 vss {10*cmetal}
ccn4 cn4 vss {10*cmetal}
cc5 c5 vss {10*cmetal}
ccn5 cn5 vss {10*cmetal}
* position code: across the eight position decoders under the slice columns, 44 um
cj0 j0 vss {44*cmetal}
cjn0 jn0 vss {44*cmetal}
cj1 j1 vss {44*cmetal}
cjn1 jn1 vss {44*cmetal}
cj2 j2 vss {44*cmetal}
cjn2 jn2 vss {44*cmetal}
* select enable: to the eight position latches across the block and the eight group latches, 54 um
cwen wen vss {54*cmetal}
cwinb winb vss {54*cmetal}
* code enable: to the six code latches, 12 um
ccenl cenl vss {12*cmetal}
ccenb cenb vss {12*cmetal}
* out and load_out: on to the fine line beside the block, 20 um each
cout out vss {20*cmetal}
cload_out load_out vss {20*cmetal}
.ends tap_mux
