.subckt spine in far far_b vdd vdd_sink vss

* FLOORPLAN
* Four repeaters, each at the head of its 1 mm of 2 um met4, in a straight run. At the far end the
* spine splits to two leaves that stand side by side, their drivers beside the last wire's end.
* Leaf a's far tap starts the return path; leaf b's far tap carries a twin of that load.
*
*   in ─[rep1]═ 1 mm ═[rep2]═ 1 mm ═[rep3]═ 1 mm ═[rep4]═ 1 mm ═ s4 ─┬─ leaf a ─ far ─ return path
*                                                                      └─ leaf b ─ far_b ─ tap load
*
* The leaf drivers' inputs sit within 10 um of s4, so the split carries no wire load of its own.

* SEGMENTS
* Size 4 with a taper of 4, as the single segment, on 2 um met4 with 3 um to each neighbour
* (0.143 pF a mm against 0.196 at 1.2 um). Four-segment runs outside signoff (schematic, copies
* not kept): size 8 with a taper of 3 takes a segment from about 190 to 127 ps at ss, but at tt and
* 800 MHz it adds about 1.1 mW, and the full spine's loop has no power to spare; the spine's speed
* does not bring the 500 MHz lock at ss back to one period either (design notes, Full spine).
xrep1 in s1a vdd vss repeater size=4
xwire1 s1a s1 vss wire_1mm w=2 space=3
xrep2 s1 s2a vdd vss repeater size=4
xwire2 s2a s2 vss wire_1mm w=2 space=3
xrep3 s2 s3a vdd vss repeater size=4
xwire3 s3a s3 vss wire_1mm w=2 space=3
xrep4 s3 s4a vdd vss repeater size=4
xwire4 s4a s4 vss wire_1mm w=2 space=3

* LEAVES
xleaf_a s4 far vdd vdd_sink vss leaf
xleaf_b s4 far_b vdd vdd_sink vss leaf

* TAP LOAD
* The return path's first repeater input on leaf b's far tap, so that both leaves see one load.
* Its output drives only its own strap.
xtap_b far_b tap_b_out vdd vss repeater size=2 taper=8
.ends spine
