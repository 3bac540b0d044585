* Plumwell row well controller

.subckt plumwell_rowctl RS PWA PWD VFBB VRBB VDD VSS

* select complement
XMI1 RSB RS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ 0.18 um bin for standby leakage, wider to keep 0.1 ns
XMI2 RSB RS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the nfet for a balanced edge

* level shifter
* Each side pulls up through its own input PMOS and pulls down through a stack that holds a
* device on that same input, so the two sides never fight (the weak thick PMOS at sf, cold)
* and the state follows RS as soon as VDD is up. On the standby-high side the cross-coupled
* device sits on top, where it sees zero gate drive, because RS low still leaves 0.23 V on
* a device whose source is at VRBB.
XMP1 SBY RS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ release starts here, 0.5 ns at ss
XMN2 SBY ACC N1 VRBB sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6 as=0.58 ad=1.16 ps=4.29 pd=8.58 $ holds 2.2 V in standby, longer for leakage
XMN1 N1 RS VRBB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6 as=1.16 ad=0.58 ps=8.58 pd=4.29 $ matches its upper device
XMP2 ACC RSB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ first wake stage, 0.3 ns at ss and sf
XMN3 ACC RSB N2 VRBB sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.29 ad=0.58 ps=2.29 pd=4.58 $ release only, not critical
XMN4 N2 SBY VRBB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.29 ps=4.58 pd=2.29 $ matches its upper device

* access switch gate
XMP5 ACG SBY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 26 um of switch gate in 0.3 ns at ss
XMN5 ACG SBY VRBB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ access switches off 0.3 ns into release

* standby switch gate
* The low level is VSS, not VRBB, so that this gate's charge does not land on the reverse
* rail. The standby switches then sit at 0.23 V of gate drive during an access only.
XMP6 STG ACC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ wells back to VRBB in 1.5 ns at ss
XMN6 STG ACC VSS VRBB sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ standby switches off before access ones turn on

* access switches
XMS1 PWA ACG VFBB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ wide bin, body effect near VFBB at ss and fs cold
XMS2 PWD ACG VSS VRBB sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ PWD within 30 mV as PWA settles

* standby switches
XMS3 PWA STG VRBB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ discharges 0.63 V of access well
XMS4 PWD STG VRBB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ driver well moves only 0.23 V

.ends plumwell_rowctl
