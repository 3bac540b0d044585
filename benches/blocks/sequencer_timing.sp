* Plumwell sequencer and decoder, back-to-back accesses at the shortest CLK low time
.param vdd=1.62
.temp -40
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
* the sequencer's kit cells as extracted from their layouts (make all)
.include ../../build/extracted/kit_cells.spice
.include ../../spice/plumwell_sequencer.sp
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
.csparam supply={vdd}

* The kit's high-threshold PMOS in the delay cells fails ngspice's model check; the kit's own set-up turns it off.
.control
set ng_nomodcheck
set num_threads=1
save v(clk) v(dec_en) v(wl_en) v(sae) v(pch_n) v(we) v(aq0) v(xseq.latch_open)
tran 10p 128n 0 100p
let half = supply/2

* first access, a write: CLK rises at 10 ns and falls at 14.5 ns
meas tran t_clk_rise when v(clk)=half rise=1
meas tran t_dec_en when v(dec_en)=half rise=1
meas tran t_wl_en when v(wl_en)=half rise=1
meas tran t_pch_off when v(pch_n)=half rise=1
meas tran t_we_on when v(we)=half rise=1
meas tran t_we_off when v(we)=half fall=1
meas tran t_wl_en_fall when v(wl_en)=half fall=1
meas tran t_dec_en_fall when v(dec_en)=half fall=1
meas tran t_pch_on when v(pch_n)=half fall=1
let clk_to_dec_en = 1e9*(t_dec_en - t_clk_rise)
let dec_en_to_wl_en = 1e9*(t_wl_en - t_dec_en)
let we_after_pch = 1e9*(t_we_on - t_pch_off)
let pch_after_we = 1e9*(t_pch_on - t_we_off)
let release = 1e9*(t_dec_en_fall - t_wl_en_fall)
let precharge_after_wl_en = 1e9*(t_pch_on - t_wl_en_fall)

* second access: the latches reopen after DEC_EN falls, A0 changes at 16 ns, the third access starts at 17 ns
meas tran t_latch_open when v(xseq.latch_open)=half rise=1 td=14.5n
meas tran t_aq0 when v(aq0)=half rise=1 td=14.5n
meas tran t_dec_en_next when v(dec_en)=half rise=1 td=16n
meas tran latch_open_peak max v(xseq.latch_open) from=14.5n to=17n
let open_after_dec_en = 1e9*(t_latch_open - t_dec_en_fall)
let aq0_before_dec_en = 1e9*(t_dec_en_next - t_aq0)
let latch_open_share = latch_open_peak/supply

* the sixteen writes raise no SAE, and the first read (CLK up from 122 to 126.5 ns) does
meas tran sae_in_writes max v(sae) from=0 to=121n
meas tran t_read when v(clk)=half rise=1 td=121n
meas tran t_sae when v(sae)=half rise=1 td=121n
meas tran t_sae_off when v(sae)=half fall=1 td=121n
let sae_in_writes_share = sae_in_writes/supply
let clk_to_sae = 1e9*(t_sae - t_read)
let sae_width = 1e9*(t_sae_off - t_sae)

echo "clk_to_dec_en_ns = $&clk_to_dec_en"
echo "dec_en_to_wl_en_ns = $&dec_en_to_wl_en"
echo "we_after_pch_n_ns = $&we_after_pch"
echo "pch_n_after_we_ns = $&pch_after_we"
echo "wl_en_to_dec_en_fall_ns = $&release"
echo "wl_en_to_pch_n_fall_ns = $&precharge_after_wl_en"
echo "open_after_dec_en_ns = $&open_after_dec_en"
echo "aq0_before_dec_en_ns = $&aq0_before_dec_en"
echo "latch_open_share = $&latch_open_share"
echo "sae_in_writes_share = $&sae_in_writes_share"
echo "clk_to_sae_ns = $&clk_to_sae"
echo "sae_width_ns = $&sae_width"
.endc

.end
