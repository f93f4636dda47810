* ETSPC divide-by-2 after "Comparison of parameters of ring and LC-tank digitally controlled
* oscillators in 0.13 um CMOS", section 2.3
.subckt div2 clk out vdd vss

* RATIOED INPUT STAGE
* xn1 must overpower xp1 while clk is low, so x1 sits well under the nfet threshold.
xp1 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 x1 qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGED STAGE
* Small stages toggle up to 1.6 GHz at ss and hold their dynamic nodes for 4 ns at 125 C.
xp2 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 x2 x1 m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3 m2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT LATCH
xp4 qb x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4 qb clk m4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5 m4 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BUFFER
* 2x minimum: drives the next div2 (3.6 fF) or the controller clock pins (10 fF)
xn6 out qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp6 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends div2
