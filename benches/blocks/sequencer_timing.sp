* Plumwell sequencer and decoder, back-to-back accesses at the shortest CLK low time
.param vdd=1.62
.temp -40
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/plumwell_sequencer.sp
.include ../../spice/plumwell_decoder.sp
.option klu

VDD VDD 0 {vdd}
VSS VSS 0 0
VTRIM TRIM 0 0
.include ../stimulus/function.sp

XSEQ CLK RSTN CEN WEN TRIM A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DEC_EN WL_EN SAE PCH_N WE AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ VDD VSS plumwell_sequencer
XDEC AQ0 AQ1 AQ2 AQ3 DEC_EN WL_EN RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS plumwell_decoder

* column loads, estimated
CPCH PCH_N 0 200f
CWE WE 0 100f
CSAE SAE 0 200f


* second access: CLK falls at 14.5 ns, A0 changes at 16 ns, the third access starts at 17 ns
.meas tran t_dec_en_fall when v(DEC_EN)='vdd/2' fall=1 td=14.5n
.meas tran t_latch_open when v(xseq.latch_open)='vdd/2' rise=1 td=14.5n
.meas tran t_aq0 when v(AQ0)='vdd/2' rise=1 td=14.5n
.meas tran t_dec_en_next when v(DEC_EN)='vdd/2' rise=1 td=16n
.meas tran open_after_dec_en_ns param='(t_latch_open-t_dec_en_fall)*1e9'
.meas tran aq0_before_dec_en_ns param='(t_dec_en_next-t_aq0)*1e9'
.meas tran latch_open_peak max v(xseq.latch_open) from=14.5n to=17n

* The kit's high-threshold PMOS in the delay cells fails ngspice's model check; the kit's own set-up turns it off.
.control
set ng_nomodcheck
set num_threads=1
tran 10p 40n 0 100p
.endc

.end
