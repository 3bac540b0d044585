* Plumwell row decoder and word-line driver

* 2-to-4 predecoder, active-high outputs
.subckt plumwell_predecode A0 A1 P0 P1 P2 P3 VDD VSS
XIA0 A0 A0B VDD VSS plumwell_dec_inv
XIA1 A1 A1B VDD VSS plumwell_dec_inv
XN0 A0B A1B P0B VDD VSS plumwell_dec_nand2h
XN1 A0 A1B P1B VDD VSS plumwell_dec_nand2h
XN2 A0B A1 P2B VDD VSS plumwell_dec_nand2h
XN3 A0 A1 P3B VDD VSS plumwell_dec_nand2h
XI0 P0B P0 VDD VSS plumwell_dec_inv4
XI1 P1B P1 VDD VSS plumwell_dec_inv4
XI2 P2B P2 VDD VSS plumwell_dec_inv4
XI3 P3B P3 VDD VSS plumwell_dec_inv4
.ends plumwell_predecode

* one row: match, row select and word line
.subckt plumwell_decrow PA PB DEC_EN WL_EN RS WL VDD VSS
XMATCH PA PB SELB VDD VSS plumwell_dec_nand2h
XSEL SELB SEL VDD VSS plumwell_dec_inv
XRSN SEL DEC_EN RSB VDD VSS plumwell_dec_nand2
XRS RSB RS VDD VSS plumwell_dec_inv4
XWLN SEL WL_EN WLB VDD VSS plumwell_dec_nand2
XWLP WL WLB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ off in idle, so high-Vt; left at 2 um, so WL 10-90% takes 0.4 ns at ss and kicks the access well less
XWLN2 WL WLB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds idle WL at VSS against coupling
.ends plumwell_decrow

* Every PMOS that is off in idle with VDD across it is the high-Vt device. At ff, 105 C, 1.98 V the
* standard PMOS passes about 90 nA per um of width at L = 0.15 um, the high-Vt one about 0.3 nA per um
* below 1 um of width, 0.04 nA per um from 1 to 3 um, and 0.015 nA per um at L = 0.18 um.

.subckt plumwell_dec_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.18 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ off in idle for a high input; settles while CLK is low, so 0.18 um high-Vt at 85% of the old drive
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum; off for a low input, but 0.04 nA at ff, 105 C
.ends plumwell_dec_inv

* drives four row NAND inputs and the predecode wire, or a row controller input (about 35 fF)
.subckt plumwell_dec_inv4 A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62 $ off in idle on RS, DECL, WLEL and three predecode lines; high-Vt, 1.5 times wider for the old drive
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ fan-out of four rows
.ends plumwell_dec_inv4

* B is DEC_EN or WL_EN, low in idle, so Y is high and neither PMOS has a voltage across it
.subckt plumwell_dec_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ one PMOS pulls up alone
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ one PMOS pulls up alone
XMNA Y A MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.2436 ps=1.14 pd=2.26 $ stack of two, so twice minimum
XMNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.126 ps=2.26 pd=1.14 $ stack of two, so twice minimum
.ends plumwell_dec_nand2

* NAND2 whose stack node is held at VDD while B is low. Both inputs of the predecoder and match gates
* can fall together, which leaves the node of a plain NAND2 floating between two off devices, and the
* inputs' edges then push it outside the rails.
.subckt plumwell_dec_nand2h A B Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.18 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ off in idle on the addressed line; settles while CLK is low, so 0.18 um high-Vt
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.18 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ as XMPA
XMNA Y A MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.2436 ps=1.14 pd=2.26 $ stack of two, so twice minimum
XMNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.126 ps=2.26 pd=1.14 $ stack of two, so twice minimum
XMPH MID B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, holds the stack node; off in idle while B is high
.ends plumwell_dec_nand2h

.subckt plumwell_decoder AQ0 AQ1 AQ2 AQ3 DEC_EN WL_EN RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* predecoders, settled while CLK is low
XPRELOW AQ0 AQ1 PA0 PA1 PA2 PA3 VDD VSS plumwell_predecode
XPREHIGH AQ2 AQ3 PB0 PB1 PB2 PB3 VDD VSS plumwell_predecode

* DEC_EN and WL_EN each fan out to 16 rows, so they are buffered locally
XDECB1 DEC_EN DECB VDD VSS plumwell_dec_inv4
XDECB2 DECB DECL VDD VSS plumwell_dec_inv4
XWLEB1 WL_EN WLEB VDD VSS plumwell_dec_inv4
XWLEB2 WLEB WLEL VDD VSS plumwell_dec_inv4

* rows, address = 4 * AQ[3:2] + AQ[1:0]
XROW0 PA0 PB0 DECL WLEL RS0 WL0 VDD VSS plumwell_decrow
XROW1 PA1 PB0 DECL WLEL RS1 WL1 VDD VSS plumwell_decrow
XROW2 PA2 PB0 DECL WLEL RS2 WL2 VDD VSS plumwell_decrow
XROW3 PA3 PB0 DECL WLEL RS3 WL3 VDD VSS plumwell_decrow
XROW4 PA0 PB1 DECL WLEL RS4 WL4 VDD VSS plumwell_decrow
XROW5 PA1 PB1 DECL WLEL RS5 WL5 VDD VSS plumwell_decrow
XROW6 PA2 PB1 DECL WLEL RS6 WL6 VDD VSS plumwell_decrow
XROW7 PA3 PB1 DECL WLEL RS7 WL7 VDD VSS plumwell_decrow
XROW8 PA0 PB2 DECL WLEL RS8 WL8 VDD VSS plumwell_decrow
XROW9 PA1 PB2 DECL WLEL RS9 WL9 VDD VSS plumwell_decrow
XROW10 PA2 PB2 DECL WLEL RS10 WL10 VDD VSS plumwell_decrow
XROW11 PA3 PB2 DECL WLEL RS11 WL11 VDD VSS plumwell_decrow
XROW12 PA0 PB3 DECL WLEL RS12 WL12 VDD VSS plumwell_decrow
XROW13 PA1 PB3 DECL WLEL RS13 WL13 VDD VSS plumwell_decrow
XROW14 PA2 PB3 DECL WLEL RS14 WL14 VDD VSS plumwell_decrow
XROW15 PA3 PB3 DECL WLEL RS15 WL15 VDD VSS plumwell_decrow

.ends plumwell_decoder
