* Plumwell power-up clamps of one row

.subckt plumwell_wellclamp PON PWA WL VRBB VSS

* A native device on the substrate conducts from about 0.15 V of gate drive, which PON has while VDD is
* still below every other threshold.

* word line keeper, off at -0.3 V of gate drive once PON is low
XCW WL PON VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ outpulls the driver's half-on PMOS at low VDD

.ends plumwell_wellclamp
