* Plumwell row well load, from the row floorplan
* The extraction of a row gives neither the well junction nor the well resistance, so every
* well carries this load between its controller output (TAP) and the cells' bodies (WELL).
* Floorplan: 16 cells of 2.6 um on a 1.4 um well stripe (41.6 um x 1.4 um, 58.2 um2,
* 86 um of edge), taps every two cells.

.subckt plumwell_wellload TAP WELL DNW

* tap to the farthest body point: 16 half-spacings of 2.6 um in parallel, 1.4 um wide each
* l + dl = 2.6 um, so the two end diodes carry the whole drawn area (2 x 29.1 um2)
XR1 TAP WELL DNW sky130_fd_pr__res_iso_pw w=22.4 l=2.08

* Edge not carried by the resistor's own end diodes (86 um - 2 x 25 um). It sits at the tap end
* because on the body end ngspice needed five to eight times the Newton iterations at 105 C.
XD1 TAP DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=36

.ends plumwell_wellload
