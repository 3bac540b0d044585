* Plumwell decoder row select and word line into a row controller and a row of cells
.param vdd=1.62
.temp -40
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../common/rails.sp
.include ../../build/plumwell_pw2dn.spice
.include ../../spice/plumwell_decoder.sp
.include ../../spice/plumwell_rowctl.sp
.include ../../spice/plumwell_wells.sp
.include ../../spice/plumwell_bitcell.sp
.include ../../spice/plumwell_row.sp
.csparam supply={vdd}

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* bias rails, 1 kOhm feed and the macro's MIM
VFB FBSRC 0 {vfbb}
RFB FBSRC VFBB 1k
XCF1 VFBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 VFBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3 VFBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4 VFBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
VRB RBSRC 0 {vrbb}
RRB RBSRC VRBB 1k
XCR1 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR2 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR3 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR4 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR5 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR6 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR7 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR8 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR9 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR10 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR11 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR12 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* address from row 0 to row 5 while CLK is low, from the sequencer's latches
VA0 A0S 0 PWL(0 0 1n 0 1.1n {vdd})
VA2 A2S 0 PWL(0 0 1n 0 1.1n {vdd})
RA0 A0S AQ0 500
RA1 0 AQ1 500
RA2 A2S AQ2 500
RA3 0 AQ3 500

* DEC_EN and WL_EN from the sequencer's output buffers, with the wire across the columns
VDEC DECS 0 PWL(0 0 3n 0 3.08n {vdd} 9n {vdd} 9.08n 0)
VWLE WLES 0 PWL(0 0 6n 0 6.08n {vdd} 8n {vdd} 8.08n 0)
RDEC DECS DEC_EN 100
RWLE WLES WL_EN 100
CDEC DEC_EN VSS 12f
CWLE WL_EN VSS 12f

XDEC AQ0 AQ1 AQ2 AQ3 DEC_EN WL_EN RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS plumwell_decoder

* row 5: the row leaf (16 cells on precharged bitlines and their controller) and both well loads
XWA PWAT PWA VDD plumwell_wellload
XWD PWDT PWD VDD plumwell_wellload
XROW VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD WL5 RS5 PWAT PWDT PWA PWD VFBB VRBB VDD VSS plumwell_row
.ic v(xrow.xcell0.q)={vdd} v(xrow.xcell1.q)=0 v(xrow.xcell2.q)={vdd} v(xrow.xcell3.q)=0
.ic v(xrow.xcell4.q)={vdd} v(xrow.xcell5.q)=0 v(xrow.xcell6.q)={vdd} v(xrow.xcell7.q)=0
.ic v(xrow.xcell8.q)={vdd} v(xrow.xcell9.q)=0 v(xrow.xcell10.q)={vdd} v(xrow.xcell11.q)=0
.ic v(xrow.xcell12.q)={vdd} v(xrow.xcell13.q)=0 v(xrow.xcell14.q)={vdd} v(xrow.xcell15.q)=0

* word-line wires; the idle rows keep their wire alone, which holds them least
CWL0 WL0 VSS 8f
CWL1 WL1 VSS 8f
CWL2 WL2 VSS 8f
CWL3 WL3 VSS 8f
CWL4 WL4 VSS 8f
CWL5 WL5 VSS 8f
CWL6 WL6 VSS 8f
CWL7 WL7 VSS 8f
CWL8 WL8 VSS 8f
CWL9 WL9 VSS 8f
CWL10 WL10 VSS 8f
CWL11 WL11 VSS 8f
CWL12 WL12 VSS 8f
CWL13 WL13 VSS 8f
CWL14 WL14 VSS 8f
CWL15 WL15 VSS 8f

.control
set num_threads=1
save v(aq0) v(xdec.pa0) v(xdec.pa1) v(xdec.pb0) v(xdec.pb1) v(dec_en) v(wl_en) v(rs5) v(wl5) v(wl0) v(wl1) v(wl4) v(wl6) v(wl7) v(wl9) v(wl13)
tran 5p 12n 0 20p
let half = supply/2

* predecode, slowest of the four lines that move
meas tran t_aq when v(aq0)=half rise=1
meas tran t_pa0 when v(xdec.pa0)=half fall=1
meas tran t_pa1 when v(xdec.pa1)=half rise=1
meas tran t_pb0 when v(xdec.pb0)=half fall=1
meas tran t_pb1 when v(xdec.pb1)=half rise=1
let latest = t_pa0
if t_pa1 > latest
  let latest = t_pa1
end
if t_pb0 > latest
  let latest = t_pb0
end
if t_pb1 > latest
  let latest = t_pb1
end
let predecode = 1e9*(latest - t_aq)

* row select
meas tran t_dec_rise when v(dec_en)=half rise=1
meas tran t_rs_rise when v(rs5)=half rise=1
meas tran t_dec_fall when v(dec_en)=half fall=1
meas tran t_rs_fall when v(rs5)=half fall=1
let rs_rise = 1e9*(t_rs_rise - t_dec_rise)
let rs_fall = 1e9*(t_rs_fall - t_dec_fall)

* word line
meas tran t_wle_rise when v(wl_en)=half rise=1
meas tran t_wl_10 when v(wl5)=0.1*supply rise=1
meas tran t_wl_90 when v(wl5)=0.9*supply rise=1
meas tran t_wle_fall when v(wl_en)=half fall=1
meas tran t_wl_low when v(wl5)=0.1*supply fall=1
let wl_delay = 1e9*(t_wl_10 - t_wle_rise)
let wl_rise = 1e9*(t_wl_90 - t_wl_10)
let wl_fall = 1e9*(t_wl_low - t_wle_fall)

* idle word lines that share a predecode line with row 5 or held the old address
let idle = 0
foreach row 0 1 4 6 7 9 13
  meas tran peak max v(wl$row)
  if peak > idle
    let idle = peak
  end
end
let idle_share = idle/supply

echo "predecode_ns = $&predecode"
echo "rs_rise_ns = $&rs_rise"
echo "rs_fall_ns = $&rs_fall"
echo "wl_delay_ns = $&wl_delay"
echo "wl_rise_ns = $&wl_rise"
echo "wl_fall_ns = $&wl_fall"
echo "idle_wl_share = $&idle_share"
.endc
.end
