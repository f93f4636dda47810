.subckt repeater in out vdd vss size=1
.param wn1={0.75*size}
.param wp1={1.5*size}
.param wn2={3*size}
.param wp2={6*size}

* INPUT STAGE
* a quarter of the output stage: 11 fF on the wire end at size 4, 2.9 fF at size 1
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w={wn1} l=0.15 ad={0.29*wn1} as={0.29*wn1} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)}
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} l=0.15 ad={0.29*wp1} as={0.29*wp1} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)}

* OUTPUT STAGE
* size 4 drives 1 mm of 2 um spine and a leaf driver in 132 ps at tt; size 1 drives 1 mm of
* minimum wire in 264 ps, which is enough for the return path and dummy
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w={wn2} nf=4 l=0.15 ad={0.29*wn2/2} as={0.29*wn2*3/4} pd={4*(wn2/4+0.29)} ps={6*(wn2/4+0.29)}
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} nf=4 l=0.15 ad={0.29*wp2/2} as={0.29*wp2*3/4} pd={4*(wp2/4+0.29)} ps={6*(wp2/4+0.29)}
.ends repeater
