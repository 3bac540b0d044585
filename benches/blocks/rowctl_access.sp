* Plumwell row controller wake-up and release, schematic with stand-in cell bodies
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.62
.include ../common/rails.sp
* Gear, a 1e15 Ohm shunt, a 10 pA current tolerance and a 10 ps step cap keep the well load
* from stalling the time step.
.option method=gear rshunt=1e15 abstol=1e-11
.include ../../build/plumwell_pw2dn.spice
.include ../../spice/plumwell_wells.sp
.include ../../spice/plumwell_rowctl.sp

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* bias rails, 1 kOhm feed and on-macro MIM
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

* pin current probes
VPF VFBB PINF 0
VPR VRBB PINR 0
VPD VDD PIND 0

* row select from a decoder-sized inverter
VIN IN 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 8n 0 8.1n {vdd})
RIN IN INR 200
XDN RS INR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XDP RS INR VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
CRS RS VSS 5f

XCTL RS PWA PWD PINF PINR PIND VSS plumwell_rowctl

* row wells and cell bodies
VNA VDD DNWA 0
VND VDD DNWD 0
XWA PWA PWAW DNWA plumwell_wellload
XWD PWD PWDW DNWD plumwell_wellload
XA1 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA2 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA3 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA4 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA5 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA6 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA7 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA8 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA9 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA10 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA11 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA12 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA13 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA14 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA15 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA16 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA17 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA18 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA19 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA20 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA21 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA22 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA23 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA24 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA25 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA26 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA27 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA28 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA29 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA30 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA31 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XA32 VDD VSS VDD PWAW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7

XD1 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD2 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD3 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD4 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD5 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD6 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD7 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD8 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD9 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD10 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD11 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD12 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD13 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD14 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD15 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD16 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD17 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD18 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD19 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD20 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD21 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD22 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD23 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD24 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD25 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD26 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD27 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD28 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD29 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD30 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD31 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7
XD32 VDD VSS VSS PWDW sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.06 ad=0.06 ps=0.7 pd=0.7

.tran 5p 16n 0 10p
.save v(RS) v(PWAW) v(PWDW) v(VFBB) v(VRBB) i(VPF) i(VPR) i(VPD) i(VNA) i(VND)

* wake-up
.meas tran t_rs_rise when v(RS)='vdd/2' rise=1
.meas tran t_pwd_ok when v(PWDW)=-0.03 rise=1
.meas tran t_pwa_ok when v(PWAW)='vfbb-0.15' rise=1
.meas tran wake_pwd_ns param='(t_pwd_ok-t_rs_rise)*1e9'
.meas tran wake_pwa_ns param='(t_pwa_ok-t_rs_rise)*1e9'
.meas tran pwa_at_2ns find v(PWAW) at=4.05n
.meas tran pwd_at_2ns find v(PWDW) at=4.05n

* release
.meas tran t_rs_fall when v(RS)='vdd/2' fall=1
.meas tran t_pwa_back when par('v(PWAW)-v(VRBB)')=0.03 fall=1
.meas tran t_pwd_back when par('v(PWDW)-v(VRBB)')=0.03 fall=1
.meas tran release_pwa_ns param='(t_pwa_back-t_rs_fall)*1e9'
.meas tran release_pwd_ns param='(t_pwd_back-t_rs_fall)*1e9'

* rail charge and dip per access
* The well diodes carry a drifting false current of up to a few uA, which runs from the deep
* n-well probes through the wells and the controller into the rails. Its charge over the whole
* access, read at the probes, is taken off the reverse rail (where the wells sit outside the
* access). Their real junction charge nets to zero over the access.
.meas tran q_vfbb integ i(VPF) from=1.9n to=11.9n
.meas tran q_vrbb integ i(VPR) from=1.9n to=11.9n
.meas tran q_wells integ par('i(VNA)+i(VND)') from=1.9n to=11.9n
.meas tran q_vfbb_fc param='q_vfbb*1e15'
.meas tran q_vrbb_fc param='(q_vrbb+q_wells)*1e15'
.meas tran vfbb_min min v(VFBB) from=1.5n to=16n
.meas tran vrbb_max max v(VRBB) from=1.5n to=16n

.end
