.subckt leaf_driver in out vdd vss
.param wn1=6.75
.param wp1=13.5
.param wn2=31.5
.param wp2=63

* FLOORPLAN
* The output stage's six fingers of each device stand in a column, pfet over nfet, with the
* input stage beside them, about 10 um by 20 um. mid and out each run the column's height.
*
*          ┌─────────┬──────────────┐
*          │ pfet    │ pfet         │
*          │ 2 x 6.8 │ 6 x 10.5     │
*     in ──┤         ├─ mid         ├── out, to the trunk
*          │ nfet    │ nfet         │
*          │ 2 x 3.4 │ 6 x 5.25     │
*          └─────────┴──────────────┘
*
* Both nets are 18 um of met1 or met2, 0.14 um wide with neighbours 0.28 um away: 3.6 aF/um
* area, 81 aF/um fringe and 166 aF/um sidewall (sky130A.tech extraction rules), 250 aF/um.
cmid mid vss {cwire*18*0.25e-15}
cout out vss {cwire*18*0.25e-15}

* INPUT STAGE
* a fifth of the output stage
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w={wn1} nf=2 l=0.15 ad={0.29*wn1/2} as={0.29*wn1} pd={2*(wn1/2+0.29)} ps={4*(wn1/2+0.29)}
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} nf=2 l=0.15 ad={0.29*wp1/2} as={0.29*wp1} pd={2*(wp1/2+0.29)} ps={4*(wp1/2+0.29)}

* OUTPUT STAGE
* The far-leaf tap drives the return repeater, whose twin in the dummy is driven by the
* receiver. This size puts the far-leaf edge within 6 ps of the receiver's edge at every
* corner (block deck spine, schematic), and the two edges scale alike across corners.
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w={wn2} nf=6 l=0.15 ad={0.29*wn2/2} as={0.29*wn2*4/6} pd={6*(wn2/6+0.29)} ps={8*(wn2/6+0.29)}
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} nf=6 l=0.15 ad={0.29*wp2/2} as={0.29*wp2*4/6} pd={6*(wp2/6+0.29)} ps={8*(wp2/6+0.29)}
.ends leaf_driver
