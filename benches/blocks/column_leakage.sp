* Plumwell column idle current and floating bitline droop
.param vdd=1.98
.temp 105
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../spice/plumwell_column.sp
.include ../../spice/plumwell_sense.sp
.csparam supply={vdd}

* stand-in 6T cell, access devices forward biased
.subckt test_cell BL BLB WL PWA PWD VDD VSS
XA1 BL WL Q PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XA2 BLB WL QB PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XD1 Q QB VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.087 ad=0.087 ps=0.89 pd=0.89
XD2 QB Q VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.087 ad=0.087 ps=0.89 pd=0.89
XU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
.ends test_cell

* access junctions of the 15 idle cells on one bitline, wells at VRBB
.subckt idle_cells BL VRBB
XA1 BL 0 0 VRBB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XA2 BL 0 0 VRBB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XA3 BL 0 0 VRBB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XA4 BL 0 0 VRBB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XA5 BL 0 0 VRBB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XA6 BL 0 0 VRBB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XA7 BL 0 0 VRBB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XA8 BL 0 0 VRBB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XA9 BL 0 0 VRBB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XA10 BL 0 0 VRBB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XA11 BL 0 0 VRBB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XA12 BL 0 0 VRBB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XA13 BL 0 0 VRBB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XA14 BL 0 0 VRBB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
XA15 BL 0 0 VRBB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
.ends idle_cells

* supplies and rails
VDD VDD 0 {vdd}
VDDC VDDC 0 {vdd}
VPWA PWA 0 -0.23
VRBB VRBB 0 -0.23

* idle with precharge on, then bitlines left floating from 3 ns
VPCH PCHS 0 PWL(0 0 3n 0 3.08n {vdd})
VWE WES 0 0
VDQ DQS 0 0
VWL WLS 0 0
RPCH PCHS PCH_N 100
RWE WES WE 100
RDQ DQS DQ 100
RWL WLS WL 100

* column, its bitline load and the sense amplifier it feeds
XC BL BLB PCH_N WE DQ VDDC 0 plumwell_column
CWBL BL 0 30f
CWBLB BLB 0 30f
XIBL BL VRBB idle_cells
XIBLB BLB VRBB idle_cells
XCELL BL BLB WL PWA VRBB VDD 0 test_cell
XSA BL BLB 0 SQ VDD 0 plumwell_sense
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
set wr_singlescale
tran 5p 6.1n
meas tran i_idle avg i(vddc) from=1n to=2.9n
meas tran bl_start find v(bl) at=3.3n
meas tran blb_start find v(blb) at=3.3n
meas tran bl_end find v(bl) at=6.08n
meas tran blb_end find v(blb) at=6.08n
let idle_na = -1e9*i_idle
let lift = 1e3*(bl_start - supply)
let droop_bl = 1e3*(bl_start - bl_end)
let droop_blb = 1e3*(blb_start - blb_end)
echo "column_idle_current_na = $&idle_na"
echo "bitline_lift_at_pch_off_mv = $&lift"
echo "bl_droop_floating_mv = $&droop_bl"
echo "blb_droop_floating_mv = $&droop_blb"
.endc
.end
