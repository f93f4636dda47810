.subckt repeater in out vdd vss size=1 taper=4
.param wn1={3*size/taper}
.param wp1={6*size/taper}
.param wn2={3*size}
.param wp2={6*size}

* FLOORPLAN
* Each stage's pfet stands over its nfet, the input stage beside the four-finger output stage.
* mid and out each run the output column's height, 2.25 um per unit of size plus 2 um between
* the devices: 11 um at size 4 and 4.3 um at size 1.
*
*          ┌───────┬────────────┐
*          │ pfet  │ pfet 4 x   │
*     in ──┤       ├─ mid       ├── out, to the wire
*          │ nfet  │ nfet 4 x   │
*          └───────┴────────────┘
*
* Both nets are met1, 0.14 um wide with neighbours 0.28 um away: 3.6 aF/um area, 81 aF/um
* fringe and 166 aF/um sidewall (sky130A.tech extraction rules), 250 aF/um.
.param cstrap={cwire*(2.25*size + 2)*0.25e-15}
cmid mid vss {cstrap}
cout out vss {cstrap}

* INPUT STAGE
* the output stage divided by the taper
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w={wn1} l=0.15 ad={0.29*wn1} as={0.29*wn1} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)}
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} l=0.15 ad={0.29*wp1} as={0.29*wp1} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)}

* OUTPUT STAGE
* Size 4 drives 1 mm of 2 um spine and a leaf driver. The return path and dummy take size 2 with
* a taper of 8, which keeps the size-1 input stage and so the loads on refr and the far-leaf tap.
* The 1 mm of minimum wire then settles within a half period at ss, and the segment's delay moves
* 0.01 to 0.02 ps per ps of duty-cycle difference there, against 0.18 at size 1.
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w={wn2} nf=4 l=0.15 ad={0.29*wn2/2} as={0.29*wn2*3/4} pd={4*(wn2/4+0.29)} ps={6*(wn2/4+0.29)}
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} nf=4 l=0.15 ad={0.29*wp2/2} as={0.29*wp2*3/4} pd={4*(wp2/4+0.29)} ps={6*(wp2/4+0.29)}
.ends repeater
