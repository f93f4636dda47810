.subckt rx in out vdd vss

* FLOORPLAN
* Four inverters abut in one pair of rows, about 7 um by 5 um, so no internal net reaches
* 10 um and none carries a wire load.
*
*   in ─[ first ]─ a ─[ second ]─ b ─[ third ]─ c ─[ output ]─ out

* FIRST STAGE
* The detector compares rising edges only, so this stage is built for a fast pull-down: the
* wide nfet puts the switching point at 0.74 V (41% of the supply at tt) and the small second
* stage keeps its load light. The rising delay then moves 0.06 ps per ps of input edge at tt
* and 0.12 at ss (block deck rx, schematic). The gate area also sets the 6 fF input, near
* the detector's clock pin, which the return path's spare copy stands in for.
xmn1 a in vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmp1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND STAGE
* The nfet matches the pfet so that the falling delay matches the rising one. A longer high
* phase at refr would shorten the low phase of the 1 mm dummy wire, which does not settle at ss.
xmn2 b a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* THIRD STAGE
xmn3 c b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* OUTPUT STAGE
* Drives two receiver inputs and 20 um of route with a 44 to 64 ps edge across corners, near
* the 60 ps pin edge, and moves under 2 ps per fF of load (block deck rx, schematic).
xmn4 out c vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmp4 out c vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78

.ends rx
