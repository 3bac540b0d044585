* Plumwell power-up clamps of one row

.subckt plumwell_wellclamp PON PWA PWD WL VRBB VSS

* Native devices on the substrate conduct from about 0.15 V of gate drive, which PON has while VDD is
* still below every other threshold. Once PON sits at VRBB the well clamps see no voltage in standby, and
* in an access they leak about 0.4 uA a well at ff, 105 C. Each diffusion at VRBB is forward biased by
* 0.3 V to the substrate, so the clamps are kept narrow.
XCA PWA PON VRBB VSS sky130_fd_pr__nfet_05v0_nvt w=0.5 l=0.9 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ access well under 0.2 V at ss
XCD PWD PON VRBB VSS sky130_fd_pr__nfet_05v0_nvt w=0.5 l=0.9 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ matches the access well's

* word line keeper, off at -0.3 V of gate drive once PON is low
XCW WL PON VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ outpulls the driver's half-on PMOS at low VDD

.ends plumwell_wellclamp
