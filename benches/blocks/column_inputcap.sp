* Plumwell column input capacitance of PCH_N, DQ and WE
.param vdd=1.8
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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
VPWA PWA 0 0.4
VRBB VRBB 0 -0.23

* one rising edge each: PCH_N, then DQ, then WE (a write of DQ=1, WL low)
VPCH PCHS 0 PWL(0 0 1n 0 1.08n {vdd})
VDQ DQS 0 PWL(0 0 2n 0 2.08n {vdd})
VWE WES 0 PWL(0 0 3n 0 3.08n {vdd})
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
XCELL BL BLB WL PWA 0 VDD 0 test_cell
XSA BL BLB 0 SQ VDD 0 plumwell_sense
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* The charge each source delivers over its edge, over the swing, is the capacitance that the
* driver sees, Miller charge included.
.control
set wr_singlescale
tran 1p 4n
meas tran q_pch integ i(vpch) from=0.95n to=1.95n
meas tran q_dq integ i(vdq) from=1.95n to=2.95n
meas tran q_we integ i(vwe) from=2.95n to=3.95n
let c_pch = -1e15*q_pch/supply
let c_dq = -1e15*q_dq/supply
let c_we = -1e15*q_we/supply
echo "pch_n_input_ff = $&c_pch"
echo "dq_input_ff = $&c_dq"
echo "we_input_ff = $&c_we"
.endc
.end
