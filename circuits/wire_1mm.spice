.subckt wire_1mm a b vss w=2 space=1.2

* FLOORPLAN
* A straight 1 mm run of met4, w um wide, in ten 100 um sections.
*
*   a ═ n1 ═ n2 ═ n3 ═ n4 ═ n5 ═ n6 ═ n7 ═ n8 ═ n9 ═ b
*
* Capacitance from the met4 rows of the PDK's Magic extraction rules (sky130A.tech, extract
* style ngspice): 8.42 aF/um2 area and 36.68 aF/um fringe per edge to substrate, and sidewall
* coupling of 94 aF/um over (space + 0.57 um). A wire keeps `space` um to a quiet neighbour on
* each side, 1.2 um unless its instance says otherwise. The PDK's cap corner does not reach plain
* capacitors, so cwire scales them instead.
.param csection={cwire*100e-18*(8.42*w + 2*36.68 + 2*94/(space + 0.57))}

* SECTIONS
r1 a n1 sky130_fd_pr__res_generic_m4 w={w} l=100
r2 n1 n2 sky130_fd_pr__res_generic_m4 w={w} l=100
r3 n2 n3 sky130_fd_pr__res_generic_m4 w={w} l=100
r4 n3 n4 sky130_fd_pr__res_generic_m4 w={w} l=100
r5 n4 n5 sky130_fd_pr__res_generic_m4 w={w} l=100
r6 n5 n6 sky130_fd_pr__res_generic_m4 w={w} l=100
r7 n6 n7 sky130_fd_pr__res_generic_m4 w={w} l=100
r8 n7 n8 sky130_fd_pr__res_generic_m4 w={w} l=100
r9 n8 n9 sky130_fd_pr__res_generic_m4 w={w} l=100
r10 n9 b sky130_fd_pr__res_generic_m4 w={w} l=100

* SHUNT CAPACITANCE
c0 a vss {csection/2}
c1 n1 vss {csection}
c2 n2 vss {csection}
c3 n3 vss {csection}
c4 n4 vss {csection}
c5 n5 vss {csection}
c6 n6 vss {csection}
c7 n7 vss {csection}
c8 n8 vss {csection}
c9 n9 vss {csection}
c10 b vss {csection/2}
.ends wire_1mm
