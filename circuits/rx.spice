.subckt rx in out vdd vss

* INPUT STAGE
* Strong nfet puts the switching point low, so the rising-edge delay barely moves with the input edge.
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* OUTPUT STAGE
* Weak on purpose: 60 ps out edge into one rx input, matching the ref_in edge at the pin
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.36 l=0.15 ad=0.3944 as=0.3944 pd=3.3 ps=3.3

.ends rx
