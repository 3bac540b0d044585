* Plumwell column idle current, DQ held low and held high
.param vdd=1.98
.temp 105
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../spice/plumwell_column.sp

* The default gmin of 1 pS a junction carries about as much as the devices themselves, so it is cut.
.option gmin=1e-15 abstol=1e-16

* one supply a column, so each current is read alone
VDDL VDDL 0 {vdd}
VDDH VDDH 0 {vdd}

* idle: precharge on, write off, DQ at the last data
VPCH PCHS 0 0
VWE WES 0 0
VDQL DQLS 0 0
VDQH DQHS 0 {vdd}
RPCH PCHS PCH_N 100
RWE WES WE 100
RDQL DQLS DQL 100
RDQH DQHS DQH 100

* Only wire loads the bitlines here. The cells' access junctions and the sense amplifier's gates are counted
* with their own blocks.
XCL BLL BLBL PCH_N WE DQL VDDL 0 plumwell_column
XCH BLH BLBH PCH_N WE DQH VDDH 0 plumwell_column
CBLL BLL 0 30f
CBLBL BLBL 0 30f
CBLH BLH 0 30f
CBLBH BLBH 0 30f

* The stack nodes between the write devices float and settle over tens of ns, so the current is the mean of
* the last 100 ns of 400 ns.
.control
set num_threads=1
tran 0.5n 400n
meas tran i_low avg i(vddl) from=300n to=400n
meas tran i_high avg i(vddh) from=300n to=400n
meas tran bl_low find v(bll) at=400n
meas tran bl_high find v(blh) at=400n
let idle_low = -1e9*i_low
let idle_high = -1e9*i_high
echo "idle_current_dq_low_na = $&idle_low"
echo "idle_current_dq_high_na = $&idle_high"
echo "bl_dq_low_v = $&bl_low"
echo "bl_dq_high_v = $&bl_high"
.endc
.end
