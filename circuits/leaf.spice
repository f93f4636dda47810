.subckt leaf in far vdd vdd_sink vss
xdriver in n0 vdd vss leaf_driver

* FLOORPLAN
* The flops stand in two facing rows of 32 (7.36 um pitch), so the trunk is 240 um of
* 0.6 um met3 between them, in eight 30 um sections. The driver sits at the near end and the
* far tap, where the return path starts, beside the farthest flop.
*
*   driver ─ n0 ═ n1 ═ n2 ═ n3 ═ n4 ═ n5 ═ n6 ═ n7 ═ n8 ─ far
*                 ┊    ┊    ┊    ┊    ┊    ┊    ┊    ┊
*                 8 flops at each node, four above the trunk and four below
*
* Per section: 30 um of met3 at 89 aF/um to substrate and 148 aF/um to neighbours 0.6 um away
* (sky130A.tech extraction rules), 7.1 fF in all, plus 0.4 fF for each flop's via stack and
* met1 stub.

* TRUNK
.param ctrunk={cwire*7.1e-15}
.param cstub={cwire*0.4e-15}
r1 n0 n1 sky130_fd_pr__res_generic_m3 w=0.6 l=30
r2 n1 n2 sky130_fd_pr__res_generic_m3 w=0.6 l=30
r3 n2 n3 sky130_fd_pr__res_generic_m3 w=0.6 l=30
r4 n3 n4 sky130_fd_pr__res_generic_m3 w=0.6 l=30
r5 n4 n5 sky130_fd_pr__res_generic_m3 w=0.6 l=30
r6 n5 n6 sky130_fd_pr__res_generic_m3 w=0.6 l=30
r7 n6 n7 sky130_fd_pr__res_generic_m3 w=0.6 l=30
r8 n7 n8 sky130_fd_pr__res_generic_m3 w=0.6 l=30

* far tap beside the farthest flop, where the return path starts
r9 n8 far sky130_fd_pr__res_generic_m3 w=0.6 l=5

c0 n0 vss {ctrunk/2}
c1 n1 vss {ctrunk + 8*cstub}
c2 n2 vss {ctrunk + 8*cstub}
c3 n3 vss {ctrunk + 8*cstub}
c4 n4 vss {ctrunk + 8*cstub}
c5 n5 vss {ctrunk + 8*cstub}
c6 n6 vss {ctrunk + 8*cstub}
c7 n7 vss {ctrunk + 8*cstub}
c8 n8 vss {ctrunk/2 + 8*cstub}

* FLOPS
* D is held low and Q left open, so vdd_sink carries only the flops' own clock power.
xflop1 n1 vss vss vss vdd_sink vdd_sink q1 sky130_fd_sc_hd__dfxtp_1
xflop2 n1 vss vss vss vdd_sink vdd_sink q2 sky130_fd_sc_hd__dfxtp_1
xflop3 n1 vss vss vss vdd_sink vdd_sink q3 sky130_fd_sc_hd__dfxtp_1
xflop4 n1 vss vss vss vdd_sink vdd_sink q4 sky130_fd_sc_hd__dfxtp_1
xflop5 n1 vss vss vss vdd_sink vdd_sink q5 sky130_fd_sc_hd__dfxtp_1
xflop6 n1 vss vss vss vdd_sink vdd_sink q6 sky130_fd_sc_hd__dfxtp_1
xflop7 n1 vss vss vss vdd_sink vdd_sink q7 sky130_fd_sc_hd__dfxtp_1
xflop8 n1 vss vss vss vdd_sink vdd_sink q8 sky130_fd_sc_hd__dfxtp_1
xflop9 n2 vss vss vss vdd_sink vdd_sink q9 sky130_fd_sc_hd__dfxtp_1
xflop10 n2 vss vss vss vdd_sink vdd_sink q10 sky130_fd_sc_hd__dfxtp_1
xflop11 n2 vss vss vss vdd_sink vdd_sink q11 sky130_fd_sc_hd__dfxtp_1
xflop12 n2 vss vss vss vdd_sink vdd_sink q12 sky130_fd_sc_hd__dfxtp_1
xflop13 n2 vss vss vss vdd_sink vdd_sink q13 sky130_fd_sc_hd__dfxtp_1
xflop14 n2 vss vss vss vdd_sink vdd_sink q14 sky130_fd_sc_hd__dfxtp_1
xflop15 n2 vss vss vss vdd_sink vdd_sink q15 sky130_fd_sc_hd__dfxtp_1
xflop16 n2 vss vss vss vdd_sink vdd_sink q16 sky130_fd_sc_hd__dfxtp_1
xflop17 n3 vss vss vss vdd_sink vdd_sink q17 sky130_fd_sc_hd__dfxtp_1
xflop18 n3 vss vss vss vdd_sink vdd_sink q18 sky130_fd_sc_hd__dfxtp_1
xflop19 n3 vss vss vss vdd_sink vdd_sink q19 sky130_fd_sc_hd__dfxtp_1
xflop20 n3 vss vss vss vdd_sink vdd_sink q20 sky130_fd_sc_hd__dfxtp_1
xflop21 n3 vss vss vss vdd_sink vdd_sink q21 sky130_fd_sc_hd__dfxtp_1
xflop22 n3 vss vss vss vdd_sink vdd_sink q22 sky130_fd_sc_hd__dfxtp_1
xflop23 n3 vss vss vss vdd_sink vdd_sink q23 sky130_fd_sc_hd__dfxtp_1
xflop24 n3 vss vss vss vdd_sink vdd_sink q24 sky130_fd_sc_hd__dfxtp_1
xflop25 n4 vss vss vss vdd_sink vdd_sink q25 sky130_fd_sc_hd__dfxtp_1
xflop26 n4 vss vss vss vdd_sink vdd_sink q26 sky130_fd_sc_hd__dfxtp_1
xflop27 n4 vss vss vss vdd_sink vdd_sink q27 sky130_fd_sc_hd__dfxtp_1
xflop28 n4 vss vss vss vdd_sink vdd_sink q28 sky130_fd_sc_hd__dfxtp_1
xflop29 n4 vss vss vss vdd_sink vdd_sink q29 sky130_fd_sc_hd__dfxtp_1
xflop30 n4 vss vss vss vdd_sink vdd_sink q30 sky130_fd_sc_hd__dfxtp_1
xflop31 n4 vss vss vss vdd_sink vdd_sink q31 sky130_fd_sc_hd__dfxtp_1
xflop32 n4 vss vss vss vdd_sink vdd_sink q32 sky130_fd_sc_hd__dfxtp_1
xflop33 n5 vss vss vss vdd_sink vdd_sink q33 sky130_fd_sc_hd__dfxtp_1
xflop34 n5 vss vss vss vdd_sink vdd_sink q34 sky130_fd_sc_hd__dfxtp_1
xflop35 n5 vss vss vss vdd_sink vdd_sink q35 sky130_fd_sc_hd__dfxtp_1
xflop36 n5 vss vss vss vdd_sink vdd_sink q36 sky130_fd_sc_hd__dfxtp_1
xflop37 n5 vss vss vss vdd_sink vdd_sink q37 sky130_fd_sc_hd__dfxtp_1
xflop38 n5 vss vss vss vdd_sink vdd_sink q38 sky130_fd_sc_hd__dfxtp_1
xflop39 n5 vss vss vss vdd_sink vdd_sink q39 sky130_fd_sc_hd__dfxtp_1
xflop40 n5 vss vss vss vdd_sink vdd_sink q40 sky130_fd_sc_hd__dfxtp_1
xflop41 n6 vss vss vss vdd_sink vdd_sink q41 sky130_fd_sc_hd__dfxtp_1
xflop42 n6 vss vss vss vdd_sink vdd_sink q42 sky130_fd_sc_hd__dfxtp_1
xflop43 n6 vss vss vss vdd_sink vdd_sink q43 sky130_fd_sc_hd__dfxtp_1
xflop44 n6 vss vss vss vdd_sink vdd_sink q44 sky130_fd_sc_hd__dfxtp_1
xflop45 n6 vss vss vss vdd_sink vdd_sink q45 sky130_fd_sc_hd__dfxtp_1
xflop46 n6 vss vss vss vdd_sink vdd_sink q46 sky130_fd_sc_hd__dfxtp_1
xflop47 n6 vss vss vss vdd_sink vdd_sink q47 sky130_fd_sc_hd__dfxtp_1
xflop48 n6 vss vss vss vdd_sink vdd_sink q48 sky130_fd_sc_hd__dfxtp_1
xflop49 n7 vss vss vss vdd_sink vdd_sink q49 sky130_fd_sc_hd__dfxtp_1
xflop50 n7 vss vss vss vdd_sink vdd_sink q50 sky130_fd_sc_hd__dfxtp_1
xflop51 n7 vss vss vss vdd_sink vdd_sink q51 sky130_fd_sc_hd__dfxtp_1
xflop52 n7 vss vss vss vdd_sink vdd_sink q52 sky130_fd_sc_hd__dfxtp_1
xflop53 n7 vss vss vss vdd_sink vdd_sink q53 sky130_fd_sc_hd__dfxtp_1
xflop54 n7 vss vss vss vdd_sink vdd_sink q54 sky130_fd_sc_hd__dfxtp_1
xflop55 n7 vss vss vss vdd_sink vdd_sink q55 sky130_fd_sc_hd__dfxtp_1
xflop56 n7 vss vss vss vdd_sink vdd_sink q56 sky130_fd_sc_hd__dfxtp_1
xflop57 n8 vss vss vss vdd_sink vdd_sink q57 sky130_fd_sc_hd__dfxtp_1
xflop58 n8 vss vss vss vdd_sink vdd_sink q58 sky130_fd_sc_hd__dfxtp_1
xflop59 n8 vss vss vss vdd_sink vdd_sink q59 sky130_fd_sc_hd__dfxtp_1
xflop60 n8 vss vss vss vdd_sink vdd_sink q60 sky130_fd_sc_hd__dfxtp_1
xflop61 n8 vss vss vss vdd_sink vdd_sink q61 sky130_fd_sc_hd__dfxtp_1
xflop62 n8 vss vss vss vdd_sink vdd_sink q62 sky130_fd_sc_hd__dfxtp_1
xflop63 n8 vss vss vss vdd_sink vdd_sink q63 sky130_fd_sc_hd__dfxtp_1
xflop64 n8 vss vss vss vdd_sink vdd_sink q64 sky130_fd_sc_hd__dfxtp_1
.ends leaf
