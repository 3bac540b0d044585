* Plumwell replica word line and sense enable gate

.subckt plumwell_replica WL_EN SAE_REQ SAE VDD VSS

* WL_EN buffer pair, as the decoder's
XBUF1P WLEB WL_EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62 $ same as the decoder's inv4
XBUF1N WLEB WL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as the decoder's inv4
XBUF2P WLEL WLEB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62 $ same as the decoder's inv4
XBUF2N WLEL WLEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as the decoder's inv4

* replica row NAND, its select input held high
XRNPA WLRB WLEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as the row's NAND2
XRNPB WLRB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ off, carries the row NAND's output load
XRNNA WLRB WLEL RMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.2436 ps=1.14 pd=2.26 $ same as the row's NAND2
XRNNB RMID VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.126 ps=2.26 pd=1.14 $ same as the row's NAND2

* replica word-line driver, as the rows'
XRWP WLR WLRB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as the row's driver
XRWN WLR WLRB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as the row's driver

* Replica load: the drawn row's 32 access gates and its 13.3 fF of word-line wiring. Half the gates see a
* stored 1 on both sides and half a 0, as the access devices of a read row do, so none carries current.
XRA0 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA1 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA2 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA3 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA4 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA5 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA6 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA7 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA8 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA9 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA10 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA11 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA12 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA13 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA14 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA15 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA16 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA17 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA18 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA19 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA20 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA21 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA22 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA23 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA24 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA25 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA26 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA27 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA28 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA29 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA30 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRA31 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ access device of the row
XRW WLR VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ the drawn row's word-line wiring, 13.3 fF extracted

* Sense enable once both the sequencer's request and the replica word line are high. The replica arrives
* last at the fast corners, so it drives the devices next to the output.
XSNPA SAEB WLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ one PMOS pulls up alone
XSNPB SAEB SAE_REQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ one PMOS pulls up alone
XSNNA SAEB WLR SMID VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 as=0.315 ad=0.609 ps=2.4 pd=4.78 $ stack of two into the wider high-Vt driver, which turns on later on SAEB's edge
XSNNB SMID SAE_REQ VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 as=0.609 ad=0.315 ps=4.78 pd=2.4 $ stack of two into the wider high-Vt driver, which turns on later on SAEB's edge

* SAE driver into 16 sense amplifiers and the wire across them (about 120 fF)
XSDP SAE SAEB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6.3 l=0.15 as=1.827 ad=1.827 ps=13.18 pd=13.18 $ off in idle, so high-Vt, 1.5 times wider to keep SAE's edge (10-90% in 0.4 ns at ss)
XSDN SAE SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 as=0.609 ad=0.609 ps=4.78 pd=4.78 $ half the PMOS, falling edge ends the read only

.ends plumwell_replica
