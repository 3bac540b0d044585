Plumwell write under mismatch at fs, -40 C: one cell of row 0 written to 1 and back to 0 through its column at the fastest cycle
.include ../build/plumwell_wells.sp
.include common/rails.sp

* We judge the write time, not only whether the cell flipped: a cell that flips late is as much a failure at
* 4.5 ns of CLK high as one that never flips, and a cell that never flips gives no time, so its sample fails.

* supplies and bias rails through 1 kOhm, with the array's MIM units on each rail
Vvdd vdd 0 {vdd}
Vvfbb vfbb_src 0 {vfbb}
Rvfbb vfbb_src vfbb 1k
Vvrbb vrbb_src 0 {vrbb}
Rvrbb vrbb_src vrbb 1k
XCFBB0 vfbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFBB1 vfbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFBB2 vfbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFBB3 vfbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRBB0 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRBB1 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRBB2 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRBB3 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRBB4 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRBB5 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRBB6 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRBB7 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRBB8 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRBB9 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRBB10 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCRBB11 vrbb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Sequencer outputs as the sequencer gives them at fs, -40 C, 1.62 V (the write bench at a 20 ps step), placed
* for accesses at 5 ns and 12 ns with CLK 4.5 ns high and 2.5 ns low. From CLK rising: DEC_EN 0.399 ns,
* PCH_N 0.831 ns, WE 1.409 ns, WL_EN 2.569 ns. From CLK falling: WL_EN 0.626 ns, WE 0.909 ns, DEC_EN 1.026 ns,
* PCH_N 1.592 ns. Each ramp has the 10-90% time of the edge in that bench. DQ writes 1, then 0.
VDEC dec_drive 0 PWL(0 0 5.337n 0 5.462n {vdd} 10.475n {vdd} 10.577n 0 12.337n 0 12.462n {vdd} 17.475n {vdd} 17.577n 0)
RDEC dec_drive DEC_EN 500
VPCH pch_drive 0 PWL(0 0 5.620n 0 6.042n {vdd} 10.956n {vdd} 11.228n 0 12.620n 0 13.042n {vdd} 17.956n {vdd} 18.228n 0)
RPCH pch_drive PCH_N 500
VWE we_drive 0 PWL(0 0 6.123n 0 6.695n {vdd} 10.299n {vdd} 10.519n 0 13.123n 0 13.695n {vdd} 17.299n {vdd} 17.519n 0)
RWE we_drive WE 500
VWLE wle_drive 0 PWL(0 0 7.406n 0 7.732n {vdd} 10.075n {vdd} 10.177n 0 14.406n 0 14.732n {vdd} 17.075n {vdd} 17.177n 0)
RWLE wle_drive WL_EN 500
VDQ dq_drive 0 PWL(0 0 4n 0 4.1n {vdd} 11n {vdd} 11.1n 0)
RDQ dq_drive DQ 500

* address 0 held by the input latches
RAQ0 AQ0 0 500
RAQ1 AQ1 0 500
RAQ2 AQ2 0 500
RAQ3 AQ3 0 500
XDEC AQ0 AQ1 AQ2 AQ3 DEC_EN WL_EN RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 vdd 0 plumwell_decoder

* row 0: its controller, both well loads, the cell written and its fifteen neighbours on the word line
XCTL RS0 PWAT PWDT vfbb vrbb vdd 0 plumwell_rowctl
XWELLA PWAT PWA vdd plumwell_wellload_pwa
XWELLD PWDT PWD vdd plumwell_wellload_pwd
XCELL BL BLB WL0 PWA PWD vdd 0 plumwell_bitcell
CWL WL0 0 8f

* The neighbours are written with the same data by one more column, so that the word line, the wells and the
* rails carry the load of a whole row; their own timing is not judged.
XCOLN BLN BLBN PCH_N WE DQ vdd 0 plumwell_column
XNEXT1 BLN BLBN WL0 PWA PWD vdd 0 plumwell_bitcell
XNEXT2 BLN BLBN WL0 PWA PWD vdd 0 plumwell_bitcell
XNEXT3 BLN BLBN WL0 PWA PWD vdd 0 plumwell_bitcell
XNEXT4 BLN BLBN WL0 PWA PWD vdd 0 plumwell_bitcell
XNEXT5 BLN BLBN WL0 PWA PWD vdd 0 plumwell_bitcell
XNEXT6 BLN BLBN WL0 PWA PWD vdd 0 plumwell_bitcell
XNEXT7 BLN BLBN WL0 PWA PWD vdd 0 plumwell_bitcell
XNEXT8 BLN BLBN WL0 PWA PWD vdd 0 plumwell_bitcell
XNEXT9 BLN BLBN WL0 PWA PWD vdd 0 plumwell_bitcell
XNEXT10 BLN BLBN WL0 PWA PWD vdd 0 plumwell_bitcell
XNEXT11 BLN BLBN WL0 PWA PWD vdd 0 plumwell_bitcell
XNEXT12 BLN BLBN WL0 PWA PWD vdd 0 plumwell_bitcell
XNEXT13 BLN BLBN WL0 PWA PWD vdd 0 plumwell_bitcell
XNEXT14 BLN BLBN WL0 PWA PWD vdd 0 plumwell_bitcell
XNEXT15 BLN BLBN WL0 PWA PWD vdd 0 plumwell_bitcell
CBLN BLN 0 6f
CBLBN BLBN 0 6f

* the written cell's column: precharge and write driver, its sense amplifier idle, and the other fifteen
* cells of the column on their idle word lines with their wells at the reverse rail
XCOL BL BLB PCH_N WE DQ vdd 0 plumwell_column
RSAE SAE 0 500
XSA BL BLB SAE Q vdd 0 plumwell_sense
CQ Q 0 20f
XIDLE1 BL BLB WL1 vrbb vrbb vdd 0 plumwell_bitcell
XIDLE2 BL BLB WL2 vrbb vrbb vdd 0 plumwell_bitcell
XIDLE3 BL BLB WL3 vrbb vrbb vdd 0 plumwell_bitcell
XIDLE4 BL BLB WL4 vrbb vrbb vdd 0 plumwell_bitcell
XIDLE5 BL BLB WL5 vrbb vrbb vdd 0 plumwell_bitcell
XIDLE6 BL BLB WL6 vrbb vrbb vdd 0 plumwell_bitcell
XIDLE7 BL BLB WL7 vrbb vrbb vdd 0 plumwell_bitcell
XIDLE8 BL BLB WL8 vrbb vrbb vdd 0 plumwell_bitcell
XIDLE9 BL BLB WL9 vrbb vrbb vdd 0 plumwell_bitcell
XIDLE10 BL BLB WL10 vrbb vrbb vdd 0 plumwell_bitcell
XIDLE11 BL BLB WL11 vrbb vrbb vdd 0 plumwell_bitcell
XIDLE12 BL BLB WL12 vrbb vrbb vdd 0 plumwell_bitcell
XIDLE13 BL BLB WL13 vrbb vrbb vdd 0 plumwell_bitcell
XIDLE14 BL BLB WL14 vrbb vrbb vdd 0 plumwell_bitcell
XIDLE15 BL BLB WL15 vrbb vrbb vdd 0 plumwell_bitcell
CBL BL 0 6f
CBLB BLB 0 6f

* the cell starts at 0, so both writes flip it
.ic v(xcell.q)=0
.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(dq) v(wl0) v(xcell.q) v(xcell.qb)
tran 5p 20n 0 20p
wrdata write_mismatch.txt v(vdd) v(dq) v(wl0) v(xcell.q) v(xcell.qb)

* word line high time, the window the write has
let half = supply/2
meas tran wl_rise1_s when v(wl0)=$&half rise=1
meas tran wl_fall1_s when v(wl0)=$&half fall=1
meas tran wl_rise2_s when v(wl0)=$&half rise=2
meas tran wl_fall2_s when v(wl0)=$&half fall=2
let high = wl_fall1_s - wl_rise1_s
if wl_fall2_s - wl_rise2_s < high
  let high = wl_fall2_s - wl_rise2_s
end
let high_ns = 1e9*high
echo "word_line_high_ns = $&high_ns"
.endc
.end
