.subckt fine_line in out fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 vdd vss

* LATCH CLOCKS
* One small inverter is all that in drives.
xinbp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinbn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The second latches open once in is low and mid is high, when neither stage input moves,
* and close one gate after in rises. The stage B output may still be falling then, which
* moves only that falling edge.
xopenbp1 openb inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xopenbp2 openb mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xopenbn1 openb inb openm vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xopenbn2 openm mid vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xopenp open openb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xopenn open openb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The first latches are transparent while in is high, but only once the second latches
* have closed, so a code never runs through both on a rising edge.
xpassbp1 passm inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpassbp2 passx open passm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpassbn1 passx inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassbn2 passx open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassbp passb passx vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpassbn passb passx vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpassp pass passb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpassn pass passb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CODE LATCHES
xfa0_first fa0 fa0_x1 fa0_y1 pass passb vdd vss fine_line_latch
xfa0_second fa0_y1 fa0_x2 fa0_en open openb vdd vss fine_line_latch
xfa0_enb fa0_en fa0_enb vdd vss fine_line_inv
xfa1_first fa1 fa1_x1 fa1_y1 pass passb vdd vss fine_line_latch
xfa1_second fa1_y1 fa1_x2 fa1_en open openb vdd vss fine_line_latch
xfa1_enb fa1_en fa1_enb vdd vss fine_line_inv
xfa2_first fa2 fa2_x1 fa2_y1 pass passb vdd vss fine_line_latch
xfa2_second fa2_y1 fa2_x2 fa2_en open openb vdd vss fine_line_latch
xfa2_enb fa2_en fa2_enb vdd vss fine_line_inv
xfa3_first fa3 fa3_x1 fa3_y1 pass passb vdd vss fine_line_latch
xfa3_second fa3_y1 fa3_x2 fa3_en open openb vdd vss fine_line_latch
xfa3_enb fa3_en fa3_enb vdd vss fine_line_inv
xfa4_first fa4 fa4_x1 fa4_y1 pass passb vdd vss fine_line_latch
xfa4_second fa4_y1 fa4_x2 fa4_en open openb vdd vss fine_line_latch
xfa4_enb fa4_en fa4_enb vdd vss fine_line_inv
xfa5_first fa5 fa5_x1 fa5_y1 pass passb vdd vss fine_line_latch
xfa5_second fa5_y1 fa5_x2 fa5_en open openb vdd vss fine_line_latch
xfa5_enb fa5_en fa5_enb vdd vss fine_line_inv
xfa6_first fa6 fa6_x1 fa6_y1 pass passb vdd vss fine_line_latch
xfa6_second fa6_y1 fa6_x2 fa6_en open openb vdd vss fine_line_latch
xfa6_enb fa6_en fa6_enb vdd vss fine_line_inv
xfa7_first fa7 fa7_x1 fa7_y1 pass passb vdd vss fine_line_latch
xfa7_second fa7_y1 fa7_x2 fa7_en open openb vdd vss fine_line_latch
xfa7_enb fa7_en fa7_enb vdd vss fine_line_inv
xfb0_first fb0 fb0_x1 fb0_y1 pass passb vdd vss fine_line_latch
xfb0_second fb0_y1 fb0_x2 fb0_en open openb vdd vss fine_line_latch
xfb0_enb fb0_en fb0_enb vdd vss fine_line_inv
xfb1_first fb1 fb1_x1 fb1_y1 pass passb vdd vss fine_line_latch
xfb1_second fb1_y1 fb1_x2 fb1_en open openb vdd vss fine_line_latch
xfb1_enb fb1_en fb1_enb vdd vss fine_line_inv
xfb2_first fb2 fb2_x1 fb2_y1 pass passb vdd vss fine_line_latch
xfb2_second fb2_y1 fb2_x2 fb2_en open openb vdd vss fine_line_latch
xfb2_enb fb2_en fb2_enb vdd vss fine_line_inv
xfb3_first fb3 fb3_x1 fb3_y1 pass passb vdd vss fine_line_latch
xfb3_second fb3_y1 fb3_x2 fb3_en open openb vdd vss fine_line_latch
xfb3_enb fb3_en fb3_enb vdd vss fine_line_inv
xfb4_first fb4 fb4_x1 fb4_y1 pass passb vdd vss fine_line_latch
xfb4_second fb4_y1 fb4_x2 fb4_en open openb vdd vss fine_line_latch
xfb4_enb fb4_en fb4_enb vdd vss fine_line_inv
xfb5_first fb5 fb5_x1 fb5_y1 pass passb vdd vss fine_line_latch
xfb5_second fb5_y1 fb5_x2 fb5_en open openb vdd vss fine_line_latch
xfb5_enb fb5_en fb5_enb vdd vss fine_line_inv
xfb6_first fb6 fb6_x1 fb6_y1 pass passb vdd vss fine_line_latch
xfb6_second fb6_y1 fb6_x2 fb6_en open openb vdd vss fine_line_latch
xfb6_enb fb6_en fb6_enb vdd vss fine_line_inv
xfb7_first fb7 fb7_x1 fb7_y1 pass passb vdd vss fine_line_latch
xfb7_second fb7_y1 fb7_x2 fb7_en open openb vdd vss fine_line_latch
xfb7_enb fb7_en fb7_enb vdd vss fine_line_inv

* STAGE A
* always-on section: sets the stage's half of the span and keeps rise and fall equal
* Sections are weakest first. Enable lengths stop near 2 um (n) and 0.5 um (p), because a
* longer channel stores enough charge on the stack node to make the section faster again.
* A section weaker than that gets a narrower data pfet instead.
xaonp mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.09 l=0.15 ad=0.6061 as=0.6061 pd=4.76 ps=4.76
xaonn mid in vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* section 0: 8.2 ps rising and 8.6 ps falling step at tt
xasec0 in mid fa0_en fa0_enb vdd vss fine_line_section wn=0.42 lne=2 wp=0.84 wpe=0.42 lpe=0.37
* section 1: 8.0 ps rising and 8.4 ps falling step at tt
xasec1 in mid fa1_en fa1_enb vdd vss fine_line_section wn=0.42 lne=1.69 wp=0.84 wpe=0.42 lpe=0.3
* section 2: 8.1 ps rising and 8.2 ps falling step at tt
xasec2 in mid fa2_en fa2_enb vdd vss fine_line_section wn=0.42 lne=1.35 wp=0.84 wpe=0.42 lpe=0.23
* section 3: 8.1 ps rising and 8.2 ps falling step at tt
xasec3 in mid fa3_en fa3_enb vdd vss fine_line_section wn=0.42 lne=1.01 wp=0.84 wpe=0.42 lpe=0.18
* section 4: 8.2 ps rising and 8.3 ps falling step at tt
xasec4 in mid fa4_en fa4_enb vdd vss fine_line_section wn=0.42 lne=0.76 wp=0.84 wpe=0.49 lpe=0.15
* section 5: 8.1 ps rising and 8.2 ps falling step at tt
xasec5 in mid fa5_en fa5_enb vdd vss fine_line_section wn=0.42 lne=0.54 wp=0.84 wpe=0.68 lpe=0.15
* section 6: 8.2 ps rising and 8.2 ps falling step at tt
xasec6 in mid fa6_en fa6_enb vdd vss fine_line_section wn=0.42 lne=0.34 wp=0.97 wpe=0.97 lpe=0.15
* section 7: 8.1 ps rising and 8.2 ps falling step at tt
xasec7 in mid fa7_en fa7_enb vdd vss fine_line_section wn=0.43 lne=0.15 wp=1.29 wpe=1.29 lpe=0.15

* STAGE B
* always-on section: sets the stage's half of the span and keeps rise and fall equal
xbonp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xbonn out mid vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
* section 0: 8.5 ps rising and 8.5 ps falling step at tt
xbsec0 mid out fb0_en fb0_enb vdd vss fine_line_section wn=0.42 lne=1.2 wp=0.42 wpe=0.42 lpe=0.5
* section 1: 8.2 ps rising and 8.4 ps falling step at tt
xbsec1 mid out fb1_en fb1_enb vdd vss fine_line_section wn=0.42 lne=1 wp=0.84 wpe=0.42 lpe=0.49
* section 2: 8.2 ps rising and 8.3 ps falling step at tt
xbsec2 mid out fb2_en fb2_enb vdd vss fine_line_section wn=0.42 lne=0.72 wp=0.84 wpe=0.42 lpe=0.27
* section 3: 8.3 ps rising and 8.1 ps falling step at tt
xbsec3 mid out fb3_en fb3_enb vdd vss fine_line_section wn=0.42 lne=0.53 wp=0.84 wpe=0.42 lpe=0.16
* section 4: 8.2 ps rising and 8.0 ps falling step at tt
xbsec4 mid out fb4_en fb4_enb vdd vss fine_line_section wn=0.42 lne=0.35 wp=0.84 wpe=0.77 lpe=0.15
* section 5: 8.2 ps rising and 7.6 ps falling step at tt
xbsec5 mid out fb5_en fb5_enb vdd vss fine_line_section wn=0.42 lne=0.19 wp=1.28 wpe=1.28 lpe=0.15
* section 6: 8.2 ps rising and 8.1 ps falling step at tt
xbsec6 mid out fb6_en fb6_enb vdd vss fine_line_section wn=0.58 lne=0.15 wp=2.27 wpe=2.27 lpe=0.15
* section 7: 7.7 ps rising and 8.0 ps falling step at tt
xbsec7 mid out fb7_en fb7_enb vdd vss fine_line_section wn=0.83 lne=0.15 wp=4.2 wpe=4.2 lpe=0.15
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
.subckt fine_line_latch d x y clk clkb vdd vss
xgaten x clk d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xgatep x clkb d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutp y x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xoutn y x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeepp x y keepp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xweakp keepp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepn x y keepn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xweakn keepn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fine_line_latch

.subckt fine_line_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fine_line_inv
