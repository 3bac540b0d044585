* Plumwell column write and precharge timing with one cell and an estimated bitline
.param vdd=1.62
.temp -40
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../spice/plumwell_column.sp
.include ../../spice/plumwell_sense.sp
.include ../../spice/plumwell_bitcell.sp
.csparam supply={vdd}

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

* controls: write DQ=0 then DQ=1, each followed by a precharge
VPCH PCHS 0 PWL(0 0 1n 0 1.08n {vdd} 3.5n {vdd} 3.58n 0 6n 0 6.08n {vdd} 8.5n {vdd} 8.58n 0)
VWE WES 0 PWL(0 0 1.5n 0 1.58n {vdd} 3n {vdd} 3.08n 0 6.5n 0 6.58n {vdd} 8n {vdd} 8.08n 0)
VDQ DQS 0 PWL(0 0 5n 0 5.08n {vdd})
VWL WLS 0 PWL(0 0 1.3n 0 1.38n {vdd} 3n {vdd} 3.08n 0 6.3n 0 6.38n {vdd} 8n {vdd} 8.08n 0)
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
XCELL BL BLB WL PWA 0 VDD 0 plumwell_bitcell
XSA BL BLB 0 SQ VDD 0 plumwell_sense
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
set wr_singlescale
tran 2p 11n
let half = supply/2
let top = supply - 0.05
meas tran t_we1 when v(we)=half rise=1
meas tran t_bl_low when v(bl)=0.1 fall=1
meas tran t_we2 when v(we)=half rise=2
meas tran t_blb_low when v(blb)=0.1 fall=1
meas tran t_pch1 when v(pch_n)=half fall=1
meas tran t_bl_up when v(bl)=top rise=1 td=3n
meas tran t_blb_up1 when v(blb)=top rise=1 td=3n
meas tran t_pch2 when v(pch_n)=half fall=2
meas tran t_blb_up when v(blb)=top rise=1 td=8n
meas tran t_bl_up2 when v(bl)=top rise=1 td=8n
meas tran q_after_write0 find v(xcell.q) at=3n
meas tran q_after_write1 find v(xcell.q) at=8n
meas tran bl_min min v(bl) from=1.5n to=3n

* write time: word line at 50% to the rising storage node at 90% of its final level
meas tran t_wl1 when v(wl)=half rise=1
meas tran t_wl2 when v(wl)=half rise=2
meas tran qb_final find v(xcell.qb) at=3n
meas tran q_final find v(xcell.q) at=8n
let qb_mark = 0.9*qb_final
let q_mark = 0.9*q_final
meas tran t_qb_written when v(xcell.qb)=$&qb_mark rise=1 td=1.3n
meas tran t_q_written when v(xcell.q)=$&q_mark rise=1 td=6.3n
let write0 = 1e9*(t_qb_written - t_wl1)
let write1 = 1e9*(t_q_written - t_wl2)
let write_bl = 1e9*(t_bl_low - t_we1)
let write_blb = 1e9*(t_blb_low - t_we2)
let precharge_bl = 1e9*(t_bl_up - t_pch1)
let precharge_blb = 1e9*(t_blb_up - t_pch2)
echo "write_bl_ns = $&write_bl"
echo "write_blb_ns = $&write_blb"
echo "precharge_bl_ns = $&precharge_bl"
echo "precharge_blb_ns = $&precharge_blb"
echo "cell_q_after_write0_v = $&q_after_write0"
echo "cell_q_after_write1_v = $&q_after_write1"
echo "cell_write0_ns = $&write0"
echo "cell_write1_ns = $&write1"
.endc
.end
