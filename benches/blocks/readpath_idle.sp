* Plumwell decoder and replica idle current, clock stopped, each block on its own supply
.param vdd=1.98
.temp 105
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../common/rails.sp
.include ../../build/plumwell_pw2dn.spice
.include ../../spice/plumwell_decoder.sp
.include ../../spice/plumwell_replica.sp
.include ../../spice/plumwell_sense.sp
.include ../../spice/plumwell_rowctl.sp
.include ../../spice/plumwell_wells.sp
.include ../../spice/plumwell_bitcell.sp
.include ../../spice/plumwell_row.sp
.include ../../spice/plumwell_wlkeeper.sp
.include ../../spice/plumwell_poweron.sp
.csparam supply={vdd}

* supplies: decoder, replica, and the loads on a third
VDDD VDDD 0 {vdd}
VDDR VDDR 0 {vdd}
VDD VDD 0 {vdd}
VSS VSS 0 0

* bias rails through their 1 kOhm feed
VFB FBSRC 0 {vfbb}
RFB FBSRC VFBB 1k
VRB RBSRC 0 {vrbb}
RRB RBSRC VRBB 1k

* The last access was to row 5. The address moves from row 0 to row 5 at 1 ns, so the
* decoder settles from a real edge rather than from the operating point alone.
VA0 A0S 0 PWL(0 0 1n 0 1.1n {vdd})
VA2 A2S 0 PWL(0 0 1n 0 1.1n {vdd})
RA0 A0S AQ0 500
RA1 0 AQ1 500
RA2 A2S AQ2 500
RA3 0 AQ3 500

* DEC_EN, WL_EN and SAE_REQ held low by the sequencer's output buffers, with their wires
RDEC 0 DEC_EN 100
RWLE 0 WL_EN 100
RSRQ 0 SAE_REQ 100
CDEC DEC_EN VSS 12f
CWLE WL_EN VSS 12f
CSRQ SAE_REQ VSS 3f

XDEC AQ0 AQ1 AQ2 AQ3 DEC_EN WL_EN RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDD VSS plumwell_decoder
XREP WL_EN SAE_REQ SAE VDDR VSS plumwell_replica

* row 5: the row leaf (16 cells on precharged bitlines and their controller) and both well loads
XWA PWAT PWA VDD plumwell_wellload
XWD PWDT PWD VDD plumwell_wellload
XROW VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD WL5 RS5 PWAT PWDT PWA PWD VFBB VRBB VDD VSS plumwell_row
.ic v(xrow.xcell0.q)={vdd} v(xrow.xcell1.q)=0 v(xrow.xcell2.q)={vdd} v(xrow.xcell3.q)=0
.ic v(xrow.xcell4.q)={vdd} v(xrow.xcell5.q)=0 v(xrow.xcell6.q)={vdd} v(xrow.xcell7.q)=0
.ic v(xrow.xcell8.q)={vdd} v(xrow.xcell9.q)=0 v(xrow.xcell10.q)={vdd} v(xrow.xcell11.q)=0
.ic v(xrow.xcell12.q)={vdd} v(xrow.xcell13.q)=0 v(xrow.xcell14.q)={vdd} v(xrow.xcell15.q)=0

* The other rows: each word line's keeper and its 32 access gates with 13.3 fF of wiring (about
* 40 fF), and each row select into its controller's inputs (about 25 fF).
XKEEP0 PON WL0 VSS plumwell_wlkeeper
XKEEP1 PON WL1 VSS plumwell_wlkeeper
XKEEP2 PON WL2 VSS plumwell_wlkeeper
XKEEP3 PON WL3 VSS plumwell_wlkeeper
XKEEP4 PON WL4 VSS plumwell_wlkeeper
XKEEP5 PON WL5 VSS plumwell_wlkeeper
XKEEP6 PON WL6 VSS plumwell_wlkeeper
XKEEP7 PON WL7 VSS plumwell_wlkeeper
XKEEP8 PON WL8 VSS plumwell_wlkeeper
XKEEP9 PON WL9 VSS plumwell_wlkeeper
XKEEP10 PON WL10 VSS plumwell_wlkeeper
XKEEP11 PON WL11 VSS plumwell_wlkeeper
XKEEP12 PON WL12 VSS plumwell_wlkeeper
XKEEP13 PON WL13 VSS plumwell_wlkeeper
XKEEP14 PON WL14 VSS plumwell_wlkeeper
XKEEP15 PON WL15 VSS plumwell_wlkeeper
CWL0 WL0 VSS 40f
CRS0 RS0 VSS 25f
CWL1 WL1 VSS 40f
CRS1 RS1 VSS 25f
CWL2 WL2 VSS 40f
CRS2 RS2 VSS 25f
CWL3 WL3 VSS 40f
CRS3 RS3 VSS 25f
CWL4 WL4 VSS 40f
CRS4 RS4 VSS 25f
CWL6 WL6 VSS 40f
CRS6 RS6 VSS 25f
CWL7 WL7 VSS 40f
CRS7 RS7 VSS 25f
CWL8 WL8 VSS 40f
CRS8 RS8 VSS 25f
CWL9 WL9 VSS 40f
CRS9 RS9 VSS 25f
CWL10 WL10 VSS 40f
CRS10 RS10 VSS 25f
CWL11 WL11 VSS 40f
CRS11 RS11 VSS 25f
CWL12 WL12 VSS 40f
CRS12 RS12 VSS 25f
CWL13 WL13 VSS 40f
CRS13 RS13 VSS 25f
CWL14 WL14 VSS 40f
CRS14 RS14 VSS 25f
CWL15 WL15 VSS 40f
CRS15 RS15 VSS 25f
XPON PON VDD VRBB VSS plumwell_poweron

* SAE into the 16 sense amplifiers on precharged bitlines, and the wire across them
VBL BLS 0 {vdd}
RBL BLS BL 2k
RBLB BLS BLB 2k
CWSAE SAE VSS 12f
XSA0 BL BLB SAE Q0 VDD VSS plumwell_sense
XSA1 BL BLB SAE Q1 VDD VSS plumwell_sense
XSA2 BL BLB SAE Q2 VDD VSS plumwell_sense
XSA3 BL BLB SAE Q3 VDD VSS plumwell_sense
XSA4 BL BLB SAE Q4 VDD VSS plumwell_sense
XSA5 BL BLB SAE Q5 VDD VSS plumwell_sense
XSA6 BL BLB SAE Q6 VDD VSS plumwell_sense
XSA7 BL BLB SAE Q7 VDD VSS plumwell_sense
XSA8 BL BLB SAE Q8 VDD VSS plumwell_sense
XSA9 BL BLB SAE Q9 VDD VSS plumwell_sense
XSA10 BL BLB SAE Q10 VDD VSS plumwell_sense
XSA11 BL BLB SAE Q11 VDD VSS plumwell_sense
XSA12 BL BLB SAE Q12 VDD VSS plumwell_sense
XSA13 BL BLB SAE Q13 VDD VSS plumwell_sense
XSA14 BL BLB SAE Q14 VDD VSS plumwell_sense
XSA15 BL BLB SAE Q15 VDD VSS plumwell_sense

.control
set num_threads=1
save i(vddd) i(vddr) v(sae) v(rs5) v(wl5) v(wl0) v(xrep.wlr)
tran 0.5n 400n
meas tran i_decoder avg i(vddd) from=300n to=400n
meas tran i_replica avg i(vddr) from=300n to=400n
meas tran wl_peak max v(wl5) from=300n to=400n
meas tran rs_peak max v(rs5) from=300n to=400n
meas tran sae_peak max v(sae) from=300n to=400n
let decoder = -1e9*i_decoder
let replica = -1e9*i_replica
let total = decoder + replica
echo "decoder_idle_na = $&decoder"
echo "replica_idle_na = $&replica"
echo "read_path_idle_na = $&total"
echo "wl5_peak_v = $&wl_peak"
echo "rs5_peak_v = $&rs_peak"
echo "sae_peak_v = $&sae_peak"
.endc
.end
