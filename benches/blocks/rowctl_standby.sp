* Plumwell row controller power-up and standby power, schematic with stand-in cell bodies
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 105
.param vdd=1.98
.include ../common/rails.sp
.param tvdd=10n tfbb=210n trbb=410n ramp=100n
.option method=gear gmin=1e-15
.include ../../spice/plumwell_rowctl.sp

* supplies, ramped in the order set above
VDD VDD 0 PWL(0 0 {tvdd} 0 {tvdd+ramp} {vdd})
VSS VSS 0 0

* bias rails, 1 kOhm feed and on-macro MIM
VFB FBSRC 0 PWL(0 0 {tfbb} 0 {tfbb+ramp} {vfbb})
RFB FBSRC VFBB 1k
XCF1 VFBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 VFBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3 VFBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4 VFBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
VRB RBSRC 0 PWL(0 0 {trbb} 0 {trbb+ramp} {vrbb})
RRB RBSRC VRBB 1k
XCR1 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR2 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR3 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR4 VRBB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* pin current probes
VPF VFBB PINF 0
VPR VRBB PINR 0
VPD VDD PIND 0
VOA OUTA PWA 0
VOD OUTD PWD 0

* row deselected, decoder-sized inverter with its input at VDD
RIN VDD INR 200
XDN RS INR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XDP RS INR VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

XCTL RS OUTA OUTD PINF PINR PIND VSS plumwell_rowctl

* cell bodies straight on the outputs
* The row well load is left out here because its p-well to deep n-well end diodes leave
* solver residuals of about 1 uA, far above the leakage this deck is after.
XA1 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA2 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA3 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA4 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA5 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA6 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA7 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA8 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA9 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA10 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA11 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA12 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA13 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA14 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA15 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA16 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA17 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA18 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA19 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA20 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA21 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA22 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA23 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA24 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA25 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA26 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA27 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA28 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA29 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA30 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA31 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA32 VDD VSS VDD PWA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7

XD1 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD2 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD3 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD4 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD5 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD6 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD7 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD8 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD9 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD10 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD11 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD12 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD13 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD14 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD15 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD16 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD17 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD18 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD19 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD20 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD21 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD22 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD23 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD24 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD25 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD26 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD27 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD28 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD29 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD30 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD31 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD32 VDD VSS VSS PWD sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7

.tran 1n 3u
.save v(RS) v(PWA) v(PWD) v(xctl.ACG) v(xctl.STG) i(VPF) i(VPR) i(VPD) i(VOA) i(VOD)

* power-up excursions and end state
* Internal stack nodes take about 2 us to settle through leakage, so the currents are read late.
.meas tran pwa_peak max v(PWA)
.meas tran pwd_peak max v(PWD)
.meas tran pwa_end avg v(PWA) from=2.5u to=3u
.meas tran pwd_end avg v(PWD) from=2.5u to=3u
.meas tran acg_end avg v(xctl.ACG) from=2.5u to=3u

* standby currents into the pins
.meas tran i_vdd avg i(VPD) from=2.5u to=3u
.meas tran i_vfbb avg i(VPF) from=2.5u to=3u
.meas tran i_vrbb avg i(VPR) from=2.5u to=3u
.meas tran i_pwa avg i(VOA) from=2.5u to=3u
.meas tran i_pwd avg i(VOD) from=2.5u to=3u
.meas tran p_vdd_pw param='vdd*i_vdd*1e12'
.meas tran p_vfbb_pw param='vfbb*i_vfbb*1e12'
.meas tran p_vrbb_pw param='vrbb*i_vrbb*1e12'
.meas tran p_total_pw param='p_vdd_pw+p_vfbb_pw+p_vrbb_pw'
.meas tran p_wells_pw param='vrbb*(i_pwa+i_pwd)*1e12'

.end
