* Plumwell StrongARM sense amplifier with output latch
.subckt plumwell_sense BL BLB SAE Q VDD VSS

* clocked tail and input pair
XN0 TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 as=0.58 ad=0.29 ps=4.58 pd=2.29 $ tail current sets resolve time at ss, 0.18 because the idle tail sits near VDD
XN1 XL BL TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 as=0.435 ad=0.87 ps=3.29 pd=6.58 $ area for offset sigma under 15 mV
XN2 XR BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 as=0.435 ad=0.87 ps=3.29 pd=6.58 $ matches XN1

* cross-coupled latch
XN3 OL OR XL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ long and wide, its mismatch adds to the offset
XN4 OR OL XR VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ matches XN3
XP3 OL OR VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ long for matching, restores the high side
XP4 OR OL VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ matches XP3

* reset while SAE low
XP5 OL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ full reset of the large latch nodes
XP6 OR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ matches XP5
XP7 XL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ clears input pair memory
XP8 XR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matches XP7

* Each latch node sees only an inverter that starts every decision in the same state. A gate whose
* drain follows the held Q loaded the nodes unequally and gave about 5 mV of hysteresis.
XN30 S OL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small load on OL
XP30 S OL VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ long, an idle pfet at 0.15 leaks about 0.1 uA/um at ff 105 C
XN31 R OR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matches XN30
XP31 R OR VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ matches XP30

* set and reset drive, each node pulled both ways
XN36 SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ light load on S, 0.18 as it is off with VDD across it in idle
XP36 SB S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long for idle leakage
XN37 RB R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matches XN36
XP37 RB R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matches XP36
XN32 QB S VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sets, Q rises, 0.18 as it is off in idle with Q low
XP32 QB RB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ resets, raises the Q buffer gates
XN33 QT R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches XN32
XP33 QT SB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ lighter load than QB

* output latch keeper
XN34 QB QT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper, holds through SAE low, 0.18 as it is off with Q low
XP34 QB QT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper, long because this width at 0.25 leaks 0.14 nA at ff, 105 C
XN35 QT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matches XN34
XP35 QT QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matches XP34

* Q buffer
XN20 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 20 fF load, 0.18 as it is off while Q is high
XP20 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ long for idle leakage, 20 fF load

.ends plumwell_sense
