Device list known answer: two levels of hierarchy, a standard-cell-like leaf and the devices to leave out
.include devices_small_cells.sp
.global vpwr_global
.param supply=1.8

* top level
VDD vdd 0 {supply}
XTOP in out vdd 0 buffer
XM1 out in 0 0 sky130_fd_pr__nfet_01v8 w = 1 l = 0.15 $ thin, at the top level
XTHICK out in vdd 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
MDIRECT out vpwr_global 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XCAP out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
RLOAD out 0 10k ; a load

.control
XNOT a b c d sky130_fd_pr__nfet_01v8
.endc
.end
XAFTER a b c d sky130_fd_pr__nfet_01v8
