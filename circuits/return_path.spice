.subckt return_path in out vdd vss

* FLOORPLAN
* Four repeaters, each at the head of its 1 mm of minimum met4 (0.3 um), running beside the spine
* back from the far leaf to the receiver. The dummy is the same subcircuit, driven by refr, and
* runs the same 4 mm beside it, so the two are twins in their devices and their wire.
*
*   in ─[rep1]═ 1 mm ═[rep2]═ 1 mm ═[rep3]═ 1 mm ═[rep4]═ 1 mm ═ out

* SEGMENTS
* The return path and the dummy carry no leaf, so they take size 2 with a taper of 8, as the
* single segment did (repeater), on minimum met4 with 3 um to each neighbour (0.129 pF a mm
* against 0.182 at 1.2 um, about 1.1 mW less for both paths at tt and 800 MHz). Each segment
* settles within a half period at ss, so its delay barely follows the duty cycle it carries. Size 4
* with a taper of 4 cut the path from 1257 to 694 ps at ss, but its 9 um input loads refr, and the
* receiver twin error rose to 16.6 ps at ss (design notes, Full spine).
xrep1 in r1a vdd vss repeater size=2 taper=8
xwire1 r1a r1 vss wire_1mm w=0.3 space=3
xrep2 r1 r2a vdd vss repeater size=2 taper=8
xwire2 r2a r2 vss wire_1mm w=0.3 space=3
xrep3 r2 r3a vdd vss repeater size=2 taper=8
xwire3 r3a r3 vss wire_1mm w=0.3 space=3
xrep4 r3 r4a vdd vss repeater size=2 taper=8
xwire4 r4a out vss wire_1mm w=0.3 space=3
.ends return_path
