* Plumwell bitcell standby leakage split
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice fs
.temp 105
.param vdd=1.98 vbias=-0.23
.include ../../spice/plumwell_bitcell.sp

* supplies and pins
VDD vdd_source 0 {vdd}
RVDD vdd_source vdd 1
RVSS vss 0 1
VWL wl_source 0 0
RWL wl_source wl 100
VBL bl_source 0 {vdd}
RBL bl_source bl 100
VBLB blb_source 0 {vdd}
RBLB blb_source blb 100
VPWA pwa_source 0 {vbias}
RPWA pwa_source pwa 100
VPWD pwd_source 0 {vbias}
RPWD pwd_source pwd 100

* Q holds 1, so the off channels are XMP2, XMA2 and XMD1
XCELL bl blb wl pwa pwd vdd vss plumwell_bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
op

* state held
let held = v(xcell.q) - v(xcell.qb)
if held < 0.9 * v(vdd_source)
  echo "the cell lost its state, no leakage printed"
  quit 1
end

* channels of the off devices
let pullup = abs(@m.xcell.xmp2.msky130_fd_pr__pfet_01v8[id])
let access = abs(@m.xcell.xma2.msky130_fd_pr__nfet_01v8[id])
let driver = abs(@m.xcell.xmd1.msky130_fd_pr__nfet_01v8[id])

* junctions
let junction_n = abs(@m.xcell.xma1.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xcell.xma1.msky130_fd_pr__nfet_01v8[ibs])
let junction_n = junction_n + abs(@m.xcell.xma2.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xcell.xma2.msky130_fd_pr__nfet_01v8[ibs])
let junction_n = junction_n + abs(@m.xcell.xmd1.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xcell.xmd1.msky130_fd_pr__nfet_01v8[ibs])
let junction_n = junction_n + abs(@m.xcell.xmd2.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xcell.xmd2.msky130_fd_pr__nfet_01v8[ibs])
let junction_p = abs(@m.xcell.xmp1.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xcell.xmp1.msky130_fd_pr__pfet_01v8[ibs])
let junction_p = junction_p + abs(@m.xcell.xmp2.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xcell.xmp2.msky130_fd_pr__pfet_01v8[ibs])
let total = pullup + access + driver + junction_n + junction_p

* power from every source
let supply = v(vdd_source) * (i(vdd) + i(vbl) + i(vblb))
let wells = v(pwa_source) * i(vpwa) + v(pwd_source) * i(vpwd)
let power = -(supply + wells)

let pullup_pa = pullup * 1e12
let access_pa = access * 1e12
let driver_pa = driver * 1e12
let junction_n_pa = junction_n * 1e12
let junction_p_pa = junction_p * 1e12
let total_pa = total * 1e12
let pullup_share = pullup / total
let power_pw = power * 1e12
echo "leak_pullup_pa = $&pullup_pa"
echo "leak_access_pa = $&access_pa"
echo "leak_driver_pa = $&driver_pa"
echo "leak_junction_n_pa = $&junction_n_pa"
echo "leak_junction_p_pa = $&junction_p_pa"
echo "leak_total_pa = $&total_pa"
echo "pullup_share = $&pullup_share"
echo "power_pw = $&power_pw"
.endc

.end
