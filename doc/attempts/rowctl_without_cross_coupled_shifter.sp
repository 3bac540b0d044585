* Record of a controller attempt that was measured and not adopted (see the design notes, row controller).
* It replaces the cross-coupled level shifter that the specification names, so it is not a product cell.
* Its standby figures came from benches/blocks/rowctl_standby.sp run for 30 us instead of 3 us.
* Plumwell row well controller

.subckt plumwell_rowctl_attempt RS PWA PWD VFBB VRBB VDD VSS

* select complement
XMI1 RSB RS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.18 um bin, lower off current than 0.15 um
XMI2 RSB RS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ release starts here, not critical

* access switch gate
* There is no level shifter. RSB low is VSS, which leaves 0.23 V on XMN1 during an access only
* (tens of nA at hot, fast corners), while in standby RSB at VDD holds ACG firmly at VRBB. Every
* node that sits at VDD in standby is pulled down by a device whose gate is at or below its source.
XMP1 ACG RSB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 23 um of switch gate, wake 1.05 ns at ss
XMN1 ACG RSB VRBB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ access switches off 0.3 ns into release

* standby switch gate, NOR of RS and ACG
* STG falls with RS, ahead of ACG, and rises only once ACG is low, so the access and standby
* switches never conduct together. Between RS falling and ACG falling STG floats for about
* 0.3 ns, and ACG's fall through XMP3 pulls it to about VRBB, which only holds those switches off.
XMP2 N1 RS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 as=3.48 ad=1.74 ps=24.58 pd=12.29 $ series pair, wells back in 1.1 ns at ss
XMP3 STG ACG N1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 as=1.74 ad=3.48 ps=12.29 pd=24.58 $ matches its upper device
XMN2 STG RS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ standby switches off before ACG rises, 0.18 um bin

* access switches
* The VFBB switch is a series pair. In standby their middle node rises about 40 mV above VRBB,
* which cuts the off current to 0.6 of a single 6 um switch with about the same wake time. That
* node takes some 20 us to settle through leakage, so standby currents are read late.
XMS1 PWA ACG M1 VRBB sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=1.45 ad=2.9 ps=20.29 pd=20.58 $ stack of two, body effect near VFBB at ss cold
XMS2 M1 ACG VFBB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=1.45 ps=20.58 pd=20.29 $ matches its lower device
XMS3 PWD ACG VSS VRBB sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ PWD within 30 mV in 1.05 ns at ss

* standby switches
XMS4 PWA STG VRBB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ discharges 0.63 V of access well
XMS5 PWD STG VRBB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ driver well moves only 0.23 V

.ends plumwell_rowctl_attempt
