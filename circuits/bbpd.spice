.subckt bbpd clk d out vdd vss

* FLOORPLAN
* One pair of rows, pfets over nfets, about 17 um by 7 um. clk enters at the sense
* amplifier and reaches only the tail and the precharge devices beside it, so no internal net
* reaches 10 um and none carries a wire load.
*
*   d ─[ split ]─ dp, dn ─[ sense amplifier ]─ setb, resetb ─[ buffers ]─[ latch ]─[ out ]─ out
*        3 um                    6 um                           2 um        4 um      2 um

* INPUT SPLIT
* dp and dn follow d through one inverter and then a matched inverter and pass gate, so they
* cross two gate delays after d. That delay tracks the sense amplifier's own sampling lag at
* every corner. The sizes below set the aperture offset (within 1 ps at tt, ss and ff, block
* deck bbpd, schematic, with the receivers' edges and loads of the loop).
xmna x d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x: sets the split delay, trimmed for zero offset
xmpa x d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb dp x vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmpb dp x vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xmnt dn vdd x vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ matches xmnb and xmpb
xmpt dn vss x vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14

* SENSE AMPLIFIER
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets sampling lag and clk load
xmin1 sp dp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2 sn dn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn1 setb resetb sp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn2 resetb setb sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp1 setb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcp2 resetb setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PRECHARGE
xmpr1 setb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmpr2 resetb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmpr3 sp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpr4 sn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE BUFFERS
* Inverters give both sense nodes the same load whatever the latch holds. Driving the latch
* directly made the aperture depend on the previous decision by about 4 ps.
xmbs1 set setb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbs2 set setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbr1 reset resetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbr2 reset resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR LATCH
xmls1 ls1 set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmls2 qb q ls1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmls3 qb set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmls4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmlr1 lr1 reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmlr2 q qb lr1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmlr3 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmlr4 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT
* The spare inverter on q mirrors the load on qb.
xmon out qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmop out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmsn spare q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsp spare q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends bbpd
