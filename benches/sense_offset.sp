Plumwell sense amplifier offset: one amplifier on its column, a slow differential ramp up and back down
.include common/rails.sp

* supplies; the idle cells' wells sit on the reverse rail through its 1 kOhm
Vvdd vdd 0 {vdd}
Vvrbb vrbb_src 0 {vrbb}
Rvrbb vrbb_src vrbb 1k

* BL - BLB runs from -70 mV to +70 mV and back at 1 mV/ns, around VDD - 50 mV, and the amplifier decides
* every 2 ns, so neighbouring decisions are 2 mV apart. Each bitline is driven through 10 kOhm: with its
* 25 fF or so it floats through the 0.2 ns of a decision, as in the macro, and settles before the next one.
VBL bl_drive 0 PWL(0 {vdd-0.085} 140n {vdd-0.015} 280n {vdd-0.085})
VBLB blb_drive 0 PWL(0 {vdd-0.015} 140n {vdd-0.085} 280n {vdd-0.015})
RBL bl_drive BL 10k
RBLB blb_drive BLB 10k

* the column as SAE fires: precharge off, write drivers idle
Vpch pch_drive 0 {vdd}
Rpch pch_drive PCH_N 500
Rwe WE 0 500
Rdq DQ 0 500
XCOL BL BLB PCH_N WE DQ vdd 0 plumwell_column

* the sixteen cells of the column, every word line low and both wells at the reverse rail
Rwl WL 0 500
XCELL0 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
XCELL1 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
XCELL2 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
XCELL3 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
XCELL4 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
XCELL5 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
XCELL6 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
XCELL7 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
XCELL8 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
XCELL9 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
XCELL10 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
XCELL11 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
XCELL12 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
XCELL13 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
XCELL14 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
XCELL15 BL BLB WL vrbb vrbb vdd 0 plumwell_bitcell
CBL BL 0 6f
CBLB BLB 0 6f

* SAE with 100 ps edges, as the sequencer's buffer gives them
VSAE sae_drive 0 PULSE(0 {vdd} 1n 100p 100p 0.9n 2n)
RSAE sae_drive SAE 100

XSA BL BLB SAE Q vdd 0 plumwell_sense
CQ Q 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(bl) v(blb) v(sae) v(q)
tran 5p 281n 0 20p
wrdata sense_offset.txt v(vdd) v(bl) v(blb) v(sae) v(q)
.endc
.end
