* Plumwell power-up clamps of one row

.subckt plumwell_wellclamp PON PWA WL VRBB VSS

* Native devices on the substrate conduct from about 0.15 V of gate drive, which PON has while VDD is
* still below every other threshold. Once PON sits at VRBB the well clamp sees no voltage in standby. In
* an access it leaks into VRBB at zero gate drive, which the long channel holds to about 0.12 uA at ff,
* 105 C, where the reverse rail's dip at the fastest cycle has half a millivolt left. Each diffusion at
* VRBB is forward biased by 0.3 V to the substrate, so the clamp has the narrowest channel.
XCA PWA PON VRBB VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ access well under 0.3 V at ss

* word line keeper, off at -0.3 V of gate drive once PON is low
XCW WL PON VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ outpulls the driver's half-on PMOS at low VDD

.ends plumwell_wellclamp
