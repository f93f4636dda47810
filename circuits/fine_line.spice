.subckt fine_line in out fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 load vdd vss

* FLOORPLAN
* Drawn by layout/fine_line.py: six rows 69.3 um long, 55.3 um in all, from the bottom:
*
*   fa units 4-7     pass, open, openb, passb rails along each unit row
*   fa units 0-3
*   clock generator, first half (open, openb, openn's NAND)   input inverter (in)   stage A
*   clock generator, second half (passn, pass, passb)         stage B   output inverter, out
*   fb units 0-3
*   fb units 4-7
*
* A unit is one bit's two latches and its enable inverter. The clocks rise from their drivers on
* met2 trunks at the input end and run each unit row as met1 rails. Each enable runs on met2 from
* its unit to a met3 jog beside its stage. Each net's capacitance in the capacitance-only
* extraction, couplings included (fine bench at tt, clean-clone CI run on commit f888fd2): in
* 2.7 fF, inx 16.1, mid 19.4, stage_b 7.9, openn 8.2, pass 53.3, passb 50.1, open 67.0, openb
* 61.6, en 8.3 to 18.9 and enb 4.6 to 14.1. The extraction stands in for these wires in every
* bench, so this netlist holds no wire load.

* INPUT INVERTER
* The drawn line puts 15 fF of wire and about 20 fF of gates on inx, so one inverter takes them
* off the mux's output, which then drives only its gate and 1 fF of wire. The stages run on the
* inverted clock, and the line's rising edge at in is a falling edge at inx. 7.5/3.75 um keeps the
* forward path at coarse 0 short enough at ss for the 500 MHz lock within one period, and puts
* the open-loop leaf at 51.6, 49.0 and 51.9 % high at tt, ss and ff (twins deck, extracted).
xinxp inx in vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xinxn inx in vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* LATCH CLOCKS
* Both ranks open only while load is high. In the cycle after a loaded one, load stays high for the
* mux flop's clock to q after in rises, so the first rank may open for a moment again. That runt
* is harmless, since the codes never move within a cycle of load.

* The second latches are open while in is low: openn = not (inx and load). The window starts
* one gate after in falls, so that after a coarse step down at ss and 800 MHz, which shortens in's
* low phase by a step, the enables settle before in rises. An enable may change while the falling
* edge is in the stages, which moves only that falling edge. inx sits next to the output, since
* it arrives last, and its pullup alone closes the window.
xopennp1 openn inx vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xopennp2 openn load vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xopennn1 openn inx openm vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xopennn2 openm load vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* Each clock driver carries 16 latch gates and 50 to 63 fF of drawn rail; openb follows open by
* one inverter. The second rank's drivers, pass gates, output inverters and enable inverters are
* 1.5 to 2 times the first rank's, so that after a coarse step down at ss the enables settle before
* the stage input moves.
xopenp open openn vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
xopenn open openn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xopenbp openb open vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
xopenbn openb open vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18

* The first latches are transparent while load is high and the second latches are closed, from
* openb's rise after in rises to openb's fall in the low phase, so a code never runs through both
* on a rising edge and the first rank keeps its window when in's high phase is short (460 ps
* at coarse 0 at ss, 1.71 V and -40 C, drift bench). Where the two ranks overlap as the second opens, the codes are
* steady: they never move within a cycle of load.
xpassnp1 passn openb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpassnp2 passn load vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xpassnn1 passn openb passl vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpassnn2 passl load vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpassp pass passn vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
xpassn pass passn vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xpassbp passb pass vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
xpassbn passb pass vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* CODE LATCHES
xfa0_first fa0 fa0_x1 fa0_y1 pass passb vdd vss fine_line_latch
xfa0_second fa0_y1 fa0_x2 fa0_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfa0_enb fa0_en fa0_enb vdd vss fine_line_inv
xfa1_first fa1 fa1_x1 fa1_y1 pass passb vdd vss fine_line_latch
xfa1_second fa1_y1 fa1_x2 fa1_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfa1_enb fa1_en fa1_enb vdd vss fine_line_inv
xfa2_first fa2 fa2_x1 fa2_y1 pass passb vdd vss fine_line_latch
xfa2_second fa2_y1 fa2_x2 fa2_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfa2_enb fa2_en fa2_enb vdd vss fine_line_inv
xfa3_first fa3 fa3_x1 fa3_y1 pass passb vdd vss fine_line_latch
xfa3_second fa3_y1 fa3_x2 fa3_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfa3_enb fa3_en fa3_enb vdd vss fine_line_inv
xfa4_first fa4 fa4_x1 fa4_y1 pass passb vdd vss fine_line_latch
xfa4_second fa4_y1 fa4_x2 fa4_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfa4_enb fa4_en fa4_enb vdd vss fine_line_inv
xfa5_first fa5 fa5_x1 fa5_y1 pass passb vdd vss fine_line_latch
xfa5_second fa5_y1 fa5_x2 fa5_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfa5_enb fa5_en fa5_enb vdd vss fine_line_inv
xfa6_first fa6 fa6_x1 fa6_y1 pass passb vdd vss fine_line_latch
xfa6_second fa6_y1 fa6_x2 fa6_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfa6_enb fa6_en fa6_enb vdd vss fine_line_inv
xfa7_first fa7 fa7_x1 fa7_y1 pass passb vdd vss fine_line_latch
xfa7_second fa7_y1 fa7_x2 fa7_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfa7_enb fa7_en fa7_enb vdd vss fine_line_inv
xfb0_first fb0 fb0_x1 fb0_y1 pass passb vdd vss fine_line_latch
xfb0_second fb0_y1 fb0_x2 fb0_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfb0_enb fb0_en fb0_enb vdd vss fine_line_inv
xfb1_first fb1 fb1_x1 fb1_y1 pass passb vdd vss fine_line_latch
xfb1_second fb1_y1 fb1_x2 fb1_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfb1_enb fb1_en fb1_enb vdd vss fine_line_inv
xfb2_first fb2 fb2_x1 fb2_y1 pass passb vdd vss fine_line_latch
xfb2_second fb2_y1 fb2_x2 fb2_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfb2_enb fb2_en fb2_enb vdd vss fine_line_inv
xfb3_first fb3 fb3_x1 fb3_y1 pass passb vdd vss fine_line_latch
xfb3_second fb3_y1 fb3_x2 fb3_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfb3_enb fb3_en fb3_enb vdd vss fine_line_inv
xfb4_first fb4 fb4_x1 fb4_y1 pass passb vdd vss fine_line_latch
xfb4_second fb4_y1 fb4_x2 fb4_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfb4_enb fb4_en fb4_enb vdd vss fine_line_inv
xfb5_first fb5 fb5_x1 fb5_y1 pass passb vdd vss fine_line_latch
xfb5_second fb5_y1 fb5_x2 fb5_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfb5_enb fb5_en fb5_enb vdd vss fine_line_inv
xfb6_first fb6 fb6_x1 fb6_y1 pass passb vdd vss fine_line_latch
xfb6_second fb6_y1 fb6_x2 fb6_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfb6_enb fb6_en fb6_enb vdd vss fine_line_inv
xfb7_first fb7 fb7_x1 fb7_y1 pass passb vdd vss fine_line_latch
xfb7_second fb7_y1 fb7_x2 fb7_en open openb vdd vss fine_line_latch gn=1.28 gp=1.68 wn=1.68 wp=3.36
xfb7_enb fb7_en fb7_enb vdd vss fine_line_inv

* STAGE A
* Steps are the fine bench's at tt on the schematic with the estimated wire loads that came before
* the drawing, measured at the spine repeater's output; the drawn line's steps are 11 to 14 ps at
* tt under mismatch (extracted, signoff sim signoff/fine_line.toml fine). Sections
* are weakest first. Enable lengths stop near 2 um (n) and 0.5 um (p), because a longer channel
* stores enough charge on the stack node to make the section faster again. A section weaker
* than that gets a narrower data pfet instead.
* always-on: the nfet is 1.65 um where the sections were sized with 1.44, so that under the drawn
* wiring the rising steps at ss stay within those of the falling edge (the drawn fine line)
xaonp mid inx vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xaonn mid inx vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
* section 0: 9.4 ps rising and 9.5 ps falling step at tt
xasec0 inx mid fa0_en fa0_enb vdd vss fine_line_section wn=0.42 lne=0.64 wp=0.84 wpe=0.42 lpe=0.17
* section 1: 9.3 ps rising and 9.4 ps falling step at tt
xasec1 inx mid fa1_en fa1_enb vdd vss fine_line_section wn=0.42 lne=0.47 wp=0.84 wpe=0.47 lpe=0.15
* section 2: 9.4 ps rising and 9.4 ps falling step at tt
xasec2 inx mid fa2_en fa2_enb vdd vss fine_line_section wn=0.42 lne=0.32 wp=0.84 wpe=0.62 lpe=0.15
* section 3: 9.3 ps rising and 9.5 ps falling step at tt
xasec3 inx mid fa3_en fa3_enb vdd vss fine_line_section wn=0.42 lne=0.16 wp=0.87 wpe=0.87 lpe=0.15
* section 4: 9.4 ps rising and 9.5 ps falling step at tt
xasec4 inx mid fa4_en fa4_enb vdd vss fine_line_section wn=0.54 lne=0.15 wp=1.09 wpe=1.09 lpe=0.15
* section 5: 9.1 ps rising and 9.5 ps falling step at tt
xasec5 inx mid fa5_en fa5_enb vdd vss fine_line_section wn=0.64 lne=0.15 wp=1.39 wpe=1.39 lpe=0.15
* section 6: 9.5 ps rising and 9.5 ps falling step at tt
xasec6 inx mid fa6_en fa6_enb vdd vss fine_line_section wn=0.81 lne=0.15 wp=1.84 wpe=1.84 lpe=0.15
* section 7: 9.1 ps rising and 9.6 ps falling step at tt
xasec7 inx mid fa7_en fa7_enb vdd vss fine_line_section wn=1.03 lne=0.15 wp=2.58 wpe=2.58 lpe=0.15

* STAGE B
* Stage B drives only its wiring and the output buffer, so its edge, which slows with the
* code, never reaches the spine.
* always-on: the pfet is 1.5 um where the sections were sized with 1.31, for the same reason
xbonp stage_b mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbonn stage_b mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* section 0: 9.3 ps rising and 8.6 ps falling step at tt
xbsec0 mid stage_b fb0_en fb0_enb vdd vss fine_line_section wn=0.42 lne=1.09 wp=0.42 wpe=0.42 lpe=0.5
* section 1: 9.3 ps rising and 8.8 ps falling step at tt
xbsec1 mid stage_b fb1_en fb1_enb vdd vss fine_line_section wn=0.42 lne=0.89 wp=0.84 wpe=0.42 lpe=0.5
* section 2: 9.4 ps rising and 8.9 ps falling step at tt
xbsec2 mid stage_b fb2_en fb2_enb vdd vss fine_line_section wn=0.42 lne=0.66 wp=0.84 wpe=0.42 lpe=0.36
* section 3: 9.4 ps rising and 9.0 ps falling step at tt
xbsec3 mid stage_b fb3_en fb3_enb vdd vss fine_line_section wn=0.42 lne=0.46 wp=0.84 wpe=0.42 lpe=0.24
* section 4: 9.4 ps rising and 9.2 ps falling step at tt
xbsec4 mid stage_b fb4_en fb4_enb vdd vss fine_line_section wn=0.42 lne=0.27 wp=0.84 wpe=0.42 lpe=0.18
* section 5: 9.2 ps rising and 9.2 ps falling step at tt
xbsec5 mid stage_b fb5_en fb5_enb vdd vss fine_line_section wn=0.47 lne=0.15 wp=0.84 wpe=0.51 lpe=0.15
* section 6: 9.3 ps rising and 9.1 ps falling step at tt
xbsec6 mid stage_b fb6_en fb6_enb vdd vss fine_line_section wn=0.62 lne=0.15 wp=0.84 wpe=0.82 lpe=0.15
* section 7: 9.3 ps rising and 9.1 ps falling step at tt
xbsec7 mid stage_b fb7_en fb7_enb vdd vss fine_line_section wn=0.83 lne=0.15 wp=1.13 wpe=1.13 lpe=0.15

* OUTPUT INVERTER
* Drives the first spine repeater (11 fF) and 30 um of wire. One inverter in place of two takes
* about 100 ps off the forward path at ss, and the 3 um pfet sets the open-loop leaf's high time
* (design notes, Leaf duty and forward delay).
xoutp out stage_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoutn out stage_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends fine_line

* Tristate inverter with the enable devices on the rails. A weak section gets a long enable
* device rather than a long data device, so in and mid carry no extra gate area.
.subckt fine_line_section in out en enb vdd vss wn=0.42 lne=0.15 wp=0.84 wpe=0.84 lpe=0.15
xdatap out in pmid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xenp pmid enb vdd vdd sky130_fd_pr__pfet_01v8 w={wpe} l={lpe} ad={0.29*wpe} as={0.29*wpe} pd={2*(wpe+0.29)} ps={2*(wpe+0.29)}
xdatan out in nmid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xenn nmid en vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lne} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends fine_line_section

* Transparent while clk is high. The keeper is a plain inverter behind a long device, weak
* enough for the gate to overwrite it at ss, so the latch needs one clock phase per gate.
* The long devices sit on the rails: with their gates on y they would load the enables.
.subckt fine_line_latch d x y clk clkb vdd vss gn=0.64 gp=0.84 wn=0.84 wp=1.68
xgaten x clk d vss sky130_fd_pr__nfet_01v8 w={gn} l=0.15 ad={0.29*gn} as={0.29*gn} pd={2*(gn+0.29)} ps={2*(gn+0.29)}
xgatep x clkb d vdd sky130_fd_pr__pfet_01v8 w={gp} l=0.15 ad={0.29*gp} as={0.29*gp} pd={2*(gp+0.29)} ps={2*(gp+0.29)}
xoutp y x vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xoutn y x vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xkeepp x y keepp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xweakp keepp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepn x y keepn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xweakn keepn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fine_line_latch

* The enable inverter drives a section's pfet enable and 5 to 14 fF of drawn wire.
.subckt fine_line_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.4 ps=7.4
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends fine_line_inv
