* Plumwell row well controller

.subckt plumwell_rowctl RS PWA PWD VFBB VRBB VDD VSS

* Every device that is off in standby either has its gate below its source or sits in a
* stack whose middle node gives it one. A thick NMOS at zero gate drive leaks about 270 pA
* as a 2 um finger at sf, 105 C, mostly at its edges, so only the two well-side switches are
* left at zero drive, each as one wide finger.

* select complement
XMI1 RSB RS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 0.18 um bin for standby leakage; a stacked pair saved 2 pA and slowed RS
XMI2 RSB RS VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ release edge, not critical

* level shifter
* ACG is one side of the cross-coupled pair and drives the switches itself. The other side,
* Z, only has to reach VSS, so its pull-down returns to VSS and sits at -0.23 V of gate
* drive in standby. Each pull-down stack holds a device on its own side's input, so neither
* input PMOS fights the pair (the weak thick PMOS at sf, cold).
XMPA ACG RSB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ wake path, 16 um of switch gate in 0.4 ns at ss
XMNA ACG Z NA VRBB sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.29 ad=0.58 ps=2.29 pd=4.58 $ switches off 0.3 ns into release
XMNA2 NA RSB VRBB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.29 ps=4.58 pd=2.29 $ matches its upper device
XMPB Z RS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ release only, not critical
XMNB Z ACG NB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.145 ad=0.29 ps=1.29 pd=2.58 $ holds Z at VSS during an access
XMNB2 NB RS VSS VRBB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.145 ps=2.58 pd=1.29 $ matches its upper device

* standby switch gate, NOR of RS and ACG
* RS pulls STG down before ACG rises, and STG rises only once ACG has fallen, so the access
* and standby switches never conduct together. STG stays in VSS..VDD.
XMPS1 NS RS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=0.87 ps=12.58 pd=6.29 $ wells back in 1.5 ns at ss
XMPS2 STG ACG NS VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 as=0.87 ad=1.74 ps=6.29 pd=12.58 $ matches its upper device
XMNS1 STG RS NS1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 as=0.29 ad=0.58 ps=2.29 pd=4.58 $ stacked pair, a tenth of one device's off current; STG off before ACG rises
XMNS1B NS1 RS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 as=0.58 ad=0.29 ps=4.58 pd=2.29 $ matches its upper device
XMNS2 STG ACG VSS VRBB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds STG low through the access

* access switches
* The VFBB switch is split, and its middle node M is held at VSS in standby. Its VFBB half
* then sits at -0.23 V of gate drive, and the well half has 0.23 V across it instead of 0.63 V.
XMS1A M ACG VFBB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=1.45 ad=2.9 ps=10.29 pd=20.58 $ wide, leaks nothing in standby
XMS1B PWA ACG M VRBB sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one 4 um finger, edge leakage rather than width sets its standby current
XMS1C M STG VSS VRBB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds M only, carries the well half's leakage
XMS2 PWD ACG VSS VRBB sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one 4 um finger for its edge leakage, PWD within 30 mV in 1.2 ns at ss, 105 C

* standby switches
XMS3 PWA STG VRBB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ discharges 0.63 V of access well
XMS4 PWD STG VRBB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ driver well moves only 0.23 V

.ends plumwell_rowctl
