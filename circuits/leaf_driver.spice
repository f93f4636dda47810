.subckt leaf_driver in out vdd vss
.param wn1=4.5
.param wp1=9
.param wn2=21
.param wp2=42

* INPUT STAGE
* a fifth of the output stage, 17 fF on the spine end
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w={wn1} nf=2 l=0.15 ad={0.29*wn1/2} as={0.29*wn1} pd={2*(wn1/2+0.29)} ps={4*(wn1/2+0.29)}
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} nf=2 l=0.15 ad={0.29*wp1/2} as={0.29*wp1} pd={2*(wp1/2+0.29)} ps={4*(wp1/2+0.29)}

* OUTPUT STAGE
* The far-leaf edge must track the receiver edge that feeds the dummy within 8 ps at every
* corner. This size gives 43 ps at tt against 45 ps from the receiver; the leaf edge moves more
* across corners, so it is set a little sharp at tt to split the error between ss and ff.
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w={wn2} nf=6 l=0.15 ad={0.29*wn2/2} as={0.29*wn2*4/6} pd={6*(wn2/6+0.29)} ps={8*(wn2/6+0.29)}
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} nf=6 l=0.15 ad={0.29*wp2/2} as={0.29*wp2*4/6} pd={6*(wp2/6+0.29)} ps={8*(wp2/6+0.29)}
.ends leaf_driver
