* Plumwell row well load, from the row floorplan
* The extraction of a row gives neither the well junction nor the well resistance, so every
* well carries this load between its controller output (TAP) and the cells' bodies (WELL).
* Floorplan: 16 cells of 2.6 um on a 1.4 um well stripe (41.6 um x 1.4 um, 58.2 um2,
* 86 um of edge), taps every two cells. The array now takes the loads measured from the drawn
* row (build/plumwell_wells.sp); this estimate stays for the controller's block decks.

.subckt plumwell_wellload TAP WELL DNW

* Tap to the farthest body point: 16 half-spacings of 2.6 um in parallel, 1.4 um wide each, at the
* kit's 3 kOhm per square of isolated p-well and its temperature coefficients (from 30 C).
R1 TAP WELL 420 tc1=3.531e-3 tc2=7.238e-6

* p-well to deep n-well junction, the drawn area and edge split between the two ends. plumwell_pw2dn is
* the kit's diode_pw2dn card less its 3e-11 Ohm series resistance, typed out from the kit into build/ by
* scripts/well_diode.py: that resistance gave about 1 uA of false current a diode in ngspice.
XD1 TAP DNW plumwell_pw2dn area=29.1 perim=43
XD2 WELL DNW plumwell_pw2dn area=29.1 perim=43

.ends plumwell_wellload
