Plumwell row wake: RS at 50% to both wells of the drawn row at their access levels, at the cell bodies
.include ../build/plumwell_wells.sp

.include common/rails.sp
.csparam rs_half={vdd/2}
.csparam pwa_awake={vfbb-0.15}

* supplies
Vvdd vdd 0 {vdd}

* bias rails through 1 kOhm, with the array's MIM units
Vvfbb vfbb_src 0 {vfbb}
Rvfbb vfbb_src vfbb 1k
XCF0 vfbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF1 vfbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 vfbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3 vfbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Vvrbb vrbb_src 0 {vrbb}
Rvrbb vrbb_src vrbb 1k
XCR0 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR1 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR2 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR3 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR4 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR5 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR6 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR7 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR8 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR9 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR10 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR11 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* row select from the decoder's RS inverter, its input fed through 200 Ohm
Vsel sel 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 8n 0 8.1n {vdd})
Rsel sel sel_in 200
XRSP rs sel_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XRSN rs sel_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* word line held low by the decoder's word-line driver
Vwlb wlb_src 0 {vdd}
Rwlb wlb_src wlb 500
XWLP wl wlb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XWLN wl wlb 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bitlines precharged through the column's precharge resistance
Rbl0 bl0 vdd 2k
Rbl1 bl1 vdd 2k
Rbl2 bl2 vdd 2k
Rbl3 bl3 vdd 2k
Rbl4 bl4 vdd 2k
Rbl5 bl5 vdd 2k
Rbl6 bl6 vdd 2k
Rbl7 bl7 vdd 2k
Rbl8 bl8 vdd 2k
Rbl9 bl9 vdd 2k
Rbl10 bl10 vdd 2k
Rbl11 bl11 vdd 2k
Rbl12 bl12 vdd 2k
Rbl13 bl13 vdd 2k
Rbl14 bl14 vdd 2k
Rbl15 bl15 vdd 2k
Rblb0 blb0 vdd 2k
Rblb1 blb1 vdd 2k
Rblb2 blb2 vdd 2k
Rblb3 blb3 vdd 2k
Rblb4 blb4 vdd 2k
Rblb5 blb5 vdd 2k
Rblb6 blb6 vdd 2k
Rblb7 blb7 vdd 2k
Rblb8 blb8 vdd 2k
Rblb9 blb9 vdd 2k
Rblb10 blb10 vdd 2k
Rblb11 blb11 vdd 2k
Rblb12 blb12 vdd 2k
Rblb13 blb13 vdd 2k
Rblb14 blb14 vdd 2k
Rblb15 blb15 vdd 2k

* the row, its well loads between the controller outputs and the cell bodies, and the controller's well
XROW bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl rs pwat pwdt pwa pwd vfbb vrbb vdd 0 plumwell_row
XWELLA pwat pwa vdd plumwell_wellload_pwa
XWELLD pwdt pwd vdd plumwell_wellload_pwd
XWELLR vrbb vdd plumwell_welljunction_vrbb

* checkerboard in the cells, so that the operating point holds a stored state
.nodeset v(xrow.xcell0.q)={vdd} v(xrow.xcell0.qb)=0 v(xrow.xcell1.q)=0 v(xrow.xcell1.qb)={vdd}
.nodeset v(xrow.xcell2.q)={vdd} v(xrow.xcell2.qb)=0 v(xrow.xcell3.q)=0 v(xrow.xcell3.qb)={vdd}
.nodeset v(xrow.xcell4.q)={vdd} v(xrow.xcell4.qb)=0 v(xrow.xcell5.q)=0 v(xrow.xcell5.qb)={vdd}
.nodeset v(xrow.xcell6.q)={vdd} v(xrow.xcell6.qb)=0 v(xrow.xcell7.q)=0 v(xrow.xcell7.qb)={vdd}
.nodeset v(xrow.xcell8.q)={vdd} v(xrow.xcell8.qb)=0 v(xrow.xcell9.q)=0 v(xrow.xcell9.qb)={vdd}
.nodeset v(xrow.xcell10.q)={vdd} v(xrow.xcell10.qb)=0 v(xrow.xcell11.q)=0 v(xrow.xcell11.qb)={vdd}
.nodeset v(xrow.xcell12.q)={vdd} v(xrow.xcell12.qb)=0 v(xrow.xcell13.q)=0 v(xrow.xcell13.qb)={vdd}
.nodeset v(xrow.xcell14.q)={vdd} v(xrow.xcell14.qb)=0 v(xrow.xcell15.q)=0 v(xrow.xcell15.qb)={vdd}

.control
set num_threads=1
save v(rs) v(pwa) v(pwd) v(pwat) v(pwdt) v(vfbb) v(vrbb)
tran 5p 12n 0 20p

* Each crossing is measured only where its wave starts below the level and reaches it, so that a well
* that never wakes leaves its time at -1 and nothing is printed, rather than an ngspice error.
let t_rs = -1
let t_pwd = -1
let t_pwa = -1
let start_rs = v(rs)[0]
let start_pwd = v(pwd)[0]
let start_pwa = v(pwa)[0]
if start_rs < $&rs_half & vecmax(v(rs)) > $&rs_half
  meas tran t_rs when v(rs)=$&rs_half rise=1
end
if start_pwd < -0.03 & vecmax(v(pwd)) > -0.03
  meas tran t_pwd when v(pwd)=-0.03 rise=1
end
if start_pwa < $&pwa_awake & vecmax(v(pwa)) > $&pwa_awake
  meas tran t_pwa when v(pwa)=$&pwa_awake rise=1
end
if t_rs > 0
  if t_pwd > t_rs
    let wake_pwd_ns = (t_pwd - t_rs) * 1e9
    echo "wake_pwd_ns = $&wake_pwd_ns"
  end
  if t_pwa > t_rs
    let wake_pwa_ns = (t_pwa - t_rs) * 1e9
    echo "wake_pwa_ns = $&wake_pwa_ns"
  end
  if t_pwd > t_rs & t_pwa > t_rs
    let late = t_pwd
    if t_pwa > late
      let late = t_pwa
    end
    let wake_ns = (late - t_rs) * 1e9
    echo "wake_ns = $&wake_ns"
  end
end
.endc

.end
