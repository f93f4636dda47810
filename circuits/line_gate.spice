.subckt line_gate in en out vdd vss

* FLOORPLAN
* The gate sits left of cell 0 at the head of the folded coarse line (sketch in tap_mux), in
* four 2.72 um rows about 9 um wide: the input stage and NOR in row 0 beside cell 0, the clocks
* and qb driver above, then the slave, then the master and split. refr ends here as it ended at
* cell 0, so its 20 um route is unchanged, and en arrives with the code bus (its route is in
* dll_core). out abuts cell 0, about 3 um of met1 with one neighbour 0.5 um away at 0.14 fF/um,
* as a coarse cell's own links (sky130A.tech). The other nets stay under 10 um.
*
*   in ─[ input ]─ inb ─┬─────────────────────────[ nor ]─ out ─ cell 0
*                       │                            │ qb
*                       └─ clk1..clk3 ─[ master ]─[ slave ]─[ qb driver ]
*                       en ─[ split ]─ enb, enp ─┘
cout out vss {cwire*3*0.144e-15}

* INPUT STAGE
* A copy of the coarse cell's first inverter, so refr keeps the load it had and the receiver
* keeps its delay against its copies.
xmpi inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmni inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* AND, AS A NOR OF INB AND QB
* The qb pfet sits at the supply and is wide, so the stack acts as the inb pfet alone and inb
* carries little gate. The inb pair (1.1 and 0.45 um) keeps the rising and falling delays through
* the gate within 2 ps of each other at tt, ss and ff (block deck rx, schematic), so the gate
* leaves the line's duty cycle alone.
xmpq stack qb vdd vdd sky130_fd_pr__pfet_01v8 w=5 nf=2 l=0.15 ad=0.725 as=1.45 pd=5.58 ps=11.16
xmpa out inb stack vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmna out inb vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmnq out qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOCAL CLOCKS
* Only clk1 loads inb. The slave passes close on clk2 and the master's open on clk3, so at a
* rising edge of in the slave is shut a stage before the master takes a new en.
xnc1 clk1 inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc1 clk1 inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc2 clk2 clk1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc2 clk2 clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc3 clk3 clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x: drives both write gates
xpc3 clk3 clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* SPLIT
* Each side of the master is written from its own driver. The cell drags the driver of its high
* side down through the pass until it flips, and with en itself on that pass (kit buffer and
* 80 um route) the sag reached the other side's inverter and the write never completed.
xne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x: pulls mb down through the pass
xpe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xne1 enx en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpe1 enx en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xne2 enp enx vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xne, for ma
xpe2 enp enx vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* MASTER, WRITTEN WHILE IN IS HIGH
* The cell never stops regenerating, and the write passes pull its low side down against it.
* A sample that lands near the balance point therefore starts to resolve before in falls. A
* master with clocked feedback waited for the clocks and missed the next rising edge at ss
* (see the design notes). The 1.26 um cell sets the resolving time, and 0.84 um passes still
* write it at every corner.
xnma ma mb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpma ma mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnmb mb ma vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpmb mb ma vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnwa ma clk3 enp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnwb mb clk3 enb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SLAVE, WRITTEN WHILE IN IS LOW
* two thirds of the master, so the master wins whenever they disagree
xnsa sa sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsa sa sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsb sb sa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsb sb sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnta sa clk2 ma vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntb sb clk2 mb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* QB DRIVER
* small, to keep the slave's load light, and qb still settles within the low phase
xnqb qb sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpqb qb sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends line_gate
