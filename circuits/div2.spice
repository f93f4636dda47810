* ETSPC divide-by-2 after "Comparison of parameters of ring and LC-tank digitally controlled
* oscillators in 0.13 um CMOS", section 2.3
.subckt div2 clk out vdd vss

* FLOORPLAN
* Ten devices in one pair of rows, about 6 um by 5 um, so no internal net reaches 10 um and
* none carries a wire load. The routes between dividers are in the block decks.
*
*   clk ─[ input stage ]─ x1 ─[ precharged stage ]─ x2 ─[ output latch ]─ qb ─[ buffer ]─ out

* RATIOED INPUT STAGE
* xn1 must overpower xp1 while clk is low, so x1 sits well under the nfet threshold.
xp1 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 x1 qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGED STAGE
* Small stages hold their dynamic nodes for 4 ns at 125 C. The falling output, through x2's
* discharge and qb's charge, is the slower edge and sets when the capture's enable rises. With
* 0.84 um devices and the route loads of the block decks, the capture missed every update at
* ss and 800 MHz (block deck divider, schematic), so these devices are 1.5x.
xp2 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 x2 x1 m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn3 m2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* OUTPUT LATCH
xp4 qb x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn4 qb clk m4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn5 m4 x2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* BUFFER
* 3x minimum: drives the next div2 and capture, or clk_ctl (60 um to the controller's clock root)
xn6 out qb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp6 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

.ends div2
