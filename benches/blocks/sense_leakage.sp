* Plumwell sense amplifier idle current, Q held high and held low
.param vdd=1.98
.temp 105
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../spice/plumwell_sense.sp

* The default gmin of 1 pS a junction carries about as much as the devices themselves, so it is cut.
.option gmin=1e-15 abstol=1e-16

* one supply an amplifier, so each current is read alone
VDDH VDDH 0 {vdd}
VDDL VDDL 0 {vdd}

* idle: bitlines precharged, SAE low
VBL BLS 0 {vdd}
VBLB BLBS 0 {vdd}
RBL BLS BL 2k
RBLB BLBS BLB 2k
CBL BL 0 50f
CBLB BLB 0 50f
VSAE SAES 0 0
RSAE SAES SAE 100

XSH BL BLB SAE QH VDDH 0 plumwell_sense
XSL BL BLB SAE QL VDDL 0 plumwell_sense
CQH QH 0 20f
CQL QL 0 20f
.ic v(xsh.qb)=0 v(xsh.qt)={vdd} v(xsl.qb)={vdd} v(xsl.qt)=0

* The tail node floats while SAE is low and creeps up for tens of ns, so the current is the mean of the last
* 100 ns of 400 ns.
.control
set num_threads=1
tran 0.5n 400n
meas tran i_high avg i(vddh) from=300n to=400n
meas tran i_low avg i(vddl) from=300n to=400n
meas tran q_high find v(qh) at=400n
meas tran q_low find v(ql) at=400n
let idle_high = -1e9*i_high
let idle_low = -1e9*i_low
echo "idle_current_q_high_na = $&idle_high"
echo "idle_current_q_low_na = $&idle_low"
echo "q_high_v = $&q_high"
echo "q_low_v = $&q_low"
.endc
.end
