* Plumwell word-line keeper of one row, on while VDD is low

.subckt plumwell_wlkeeper PON WL VSS

* A native device on the substrate conducts from about 0.15 V of gate drive, which PON has while VDD is
* still below every other threshold. Once PON is at VRBB its gate is 0.3 V below its source.
XCW WL PON VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ outpulls the driver's half-on PMOS at low VDD

.ends plumwell_wlkeeper
