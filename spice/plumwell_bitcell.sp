* Plumwell 6T bitcell
.subckt plumwell_bitcell BL BLB WL PWA PWD VDD VSS

* Junction areas and perimeters are those of the drawn row's extraction. The two drivers
* share one VSS contact and the two pull-ups one VDD contact, so each carries half of it.
* The bitline contacts sit in each row's own access well, so they are not shared with the
* next row, and Q and QB each carry two full terminals (access and driver wells apart).

* access devices
XMA1 BL WL Q PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ minimum device, speed comes from the forward-biased well
XMA2 BLB WL QB PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ minimum device, speed comes from the forward-biased well

* drivers
XMD1 Q QB VSS PWD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.1218 ps=1.13 $ twice the access width, cell ratio 2 for read margin
XMD2 QB Q VSS PWD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.1218 ps=1.13 $ twice the access width, cell ratio 2 for read margin

* pull-ups
XMP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 $ long channel, off leakage 4% of the cell at fs hot
XMP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 $ long channel, off leakage 4% of the cell at fs hot

.ends plumwell_bitcell
