* Plumwell hold SNM, one bitcell in standby bias
.include ../spice/plumwell_bitcell.sp
.include common/rails.sp

* supplies and pins
* The rails get 1 Ohm, not the 100 Ohm of the pins, because the forcing source's current
* returns through them and 100 Ohm would shift the cell's own rails and inflate the SNM.
VDD vdd_source 0 {vdd}
RVDD vdd_source vdd 1
RVSS vss 0 1
VWL wl_source 0 0
RWL wl_source wl 100
VBL bl_source 0 {vdd}
RBL bl_source bl 100
VBLB blb_source 0 {vdd}
RBLB blb_source blb 100
VPWA pwa_source 0 {vrbb}
RPWA pwa_source pwa 100
VPWD pwd_source 0 {vrbb}
RPWD pwd_source pwd 100

XCELL bl blb wl pwa pwd vdd vss plumwell_bitcell

* Each storage node has its own forcing source. The series resistor is switched between
* 1 mOhm (forcing) and 1e12 Ohm (released) so that one half of the butterfly is swept at a time.
VFQ force_q 0 0
RFQ force_q xcell.q 1e-3
VFQB force_qb 0 0
RFQB force_qb xcell.qb 1e12

.control
set num_threads=1
let top = @vdd[dc]
set sweep_top = $&top

* Q swept, QB read
dc vfq 0 $sweep_top 0.005
set sweep_q = $curplot
alter rfq 1e12
alter rfqb 1e-3

* QB swept, Q read
dc vfqb 0 $sweep_top 0.005
set sweep_qb = $curplot

* Columns: sweep value, then Q and QB with Q forced, then Q and QB with QB forced.
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt {$sweep_q}.v(xcell.q) {$sweep_q}.v(xcell.qb) {$sweep_qb}.v(xcell.q) {$sweep_qb}.v(xcell.qb)
.endc

.end
