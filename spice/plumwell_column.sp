* Plumwell column precharge and write driver
.subckt plumwell_column BL BLB PCH_N WE DQ VDD VSS

* precharge and equaliser
XP1 BL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ bitline from 0 V to VDD-50 mV in 1.5 ns at ss
XP2 BLB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ matches XP1
XP3 BL PCH_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ equaliser, closes the last tens of mV

* data buffer
XN10 DQB DQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow for a small DQ load, 0.18 for a fifth of the idle leakage with DQ low
XP10 DQB DQ VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ high Vt, a 0.42 um pfet_01v8 at 0.25 leaks 0.14 nA at ff and 0.35 nA at fs, 105 C
XN11 DT DQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives one stack gate, 0.18 against idle leakage with DQ high
XP11 DT DQB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ high Vt and long for idle leakage, drives one stack gate

* BL pull-down for DQ low
XN1 BL WE NBL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 as=0.29 ad=0.58 ps=2.29 pd=4.58 $ stack top on BL, 0.18 because it alone holds off the precharged BL when its data device is on
XN2 NBL DQB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29 $ data device, same width as XN1

* BLB pull-down for DQ high
XN3 BLB WE NBLB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 as=0.29 ad=0.58 ps=2.29 pd=4.58 $ matches XN1
XN4 NBLB DT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29 $ matches XN2

.ends plumwell_column
