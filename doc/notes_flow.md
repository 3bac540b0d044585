# Sequencer flow notes

Each entry was met while taking the sequencer through the kit's OpenROAD flow (`scripts/sequencer_flow.sh`,
flow/config.mk, sky130hd, slow corner ss_n40C_1v60 and fast corner ff_n40C_1v95, 5% derate).

**The clock tree step put 80 delay buffers into the wake-up chain.** The stock CTS found eight clock nets
behind the clock gate (the wake-up taps, DEC_EN, the latch gate) and balanced their latency, so the gated
clock to the first wake-up stage went through a chain of 80 clkbuf_8. CTS_ARGS now names CLK as the only
root (`-clk_nets CLK -no_insertion_delay`), and nothing behind the clock gate is buffered.

**The clock tree step refused the kept cells.** Before building the tree, the flow clones the inverters that
drive clock loads and moves each load over, which stops with ODB-0370 on a dont_touch load (u_release).
The kept cells are released in PRE_CTS_TCL and kept again in POST_CTS_TCL, and the step's own timing repair
is skipped (SKIP_CTS_REPAIR_TIMING = 1) so that it runs in POST_CTS_TCL after the cells are kept again.

**A tree of three clkbuf_8 on a net with two sinks.** CLK drives only the clock gate and the latch gate's
NOR, which sit side by side, and the tree added 0.57 ns at the slow corner to every access. It is taken
out again after CTS. remove_buffers left the last buffer as a port buffer, so the tree is undone in the
database.

**The flow dropped the high phase of CLK after global routing.** Its reference-SDC step recreates the clock
with the period alone, so routing and the final report timed a 3.5 ns high phase. The SDC is read again in
POST_GLOBAL_ROUTE_TCL, and the bench checks the final SDC for the 4.5 ns high phase and the derates.

**Hold at the input latches read -2.47 ns.** STA closes the latches through the slowest input of the NOR
that makes their gate (the release delay), although CLK, which rises first, always closes them. With
inputs held 0.5 ns after the rising edge the flow reported -2.47 ns at the slow corner. The SDC now holds
the inputs 3 ns after the rising edge (the benches hold them 6 ns), and hold is met by 0.06 ns.

**Setup reads -1.56 ns at the slow corner: the latches reopen after the next rising edge.** The latches
open when the release delay has fallen after CLK (DEC_EN low), and at ss_n40C_1v60 with the 5% derate the
path from the falling CLK to the latch gate takes 3.02 ns, of which the dlygate4sd3 release stage is
1.17 ns. With a 2.5 ns low phase the latched address settles 1.56 ns after the next rising edge
(`scripts/sequencer_flow.sh`, output delay 0 on AQ and DQ). The transistor-level deck at ss, -40 C, 1.62 V (benches/blocks/sequencer_timing.sp on the routed netlist)
opens the latches 0.17 ns after DEC_EN falls and settles AQ0 1.14 ns before the next DEC_EN rises, so the
kit's slow Liberty is far more pessimistic than its ss models on this path. The row stays open until the
sequencer's rework settles which of the two binds.

**The routed sequencer reads 0.31 ns slower at ss, -40 C.** The access bench at ss reads in 4.857 ns at
-40 C and 4.581 ns at 105 C against 4.548 ns and 4.132 ns on the synthesised sequencer (`signoff sim
signoff/plumwell.toml access --corner ss`, extracted row, commit bbe3deb against 65aae35). DEC_EN comes
0.24 ns later. The flow's own synthesis maps the gates on the clock gate's output to and3_2 and nand2_2,
twice the input load of the project's and3_1 and nand2_1, and the dlclkp_1 also drives 4.8 fF of wire.
The read stays within 5 ns by 0.14 ns.

**The whole macro at tt lost two reads on the routed sequencer.** `signoff sim signoff/plumwell.toml macro
--corner tt` read words 11 and 14 of the first pass as the previous word (32 wrong bits, 0 on the
synthesised sequencer). SAE rises as the word line passes 50% at tt on both netlists, which is the open
sense timing case. A scratch copy of the deck that also saved the bitlines and stopped at 230 ns read both
words right, with 55 to 80 mV on column 0 at SAE (24 to 304 mV on the synthesised netlist), so the outcome
turns on numerical noise until the sense delay follows the word line.
