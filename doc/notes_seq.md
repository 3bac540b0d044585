# Sequencer bench notes

**A reset inside an access selected row 0.** The 21 input latches took RSTN straight on their RESET_B pins,
so a reset in the middle of an access cleared AQ at once while DEC_EN still stood high for the release
delay. The decoder then dropped the accessed row's RS and raised row 0's. With the word line up (RSTN low 1
ns before the end of a 4.5 ns read) RS of row 9 fell 0.4 ns before its word line, which the bench counts as
a word line without its row select, and the wells of row 0 started to wake. The gate-level bench of commit
dc71f1b, run on the sequencer of commit 65aae35, printed failures = 4 over the tt and ff SDF
(word_line_unsafe = 4, core model e72bad9; 16 with the core model 5669353, where row 0's word line rose as
well). The latches now take RSTN OR DEC_EN, so reset reaches them only once DEC_EN has fallen, after the
word line. Yosys maps it to one or2_0 from RSTN and the release tap. The bench then prints failures = 0
(`signoff sim signoff/plumwell.toml sequencer` on commit dc71f1b, gate level with the kit's Liberty delays).

**The kit's slow Liberty does not fit the 4.5 ns CLK high time.** With the SDF from ss_n40C_1v60 the netlist
raises WL_EN 4.6 ns after the rising CLK edge (first access of the sequencer bench's slow run, commit
dc71f1b), after CLK has fallen, and DEC_EN falls 2.5 ns after CLK falls, so the latches never reopen within
the 2.5 ns low time and every access repeats the previous address (failures_slow_sdf = 458, same run). The
transistor-level sequencer at ss is far faster. The access bench raises WL_EN 3.12 ns after CLK at ss, -40 C
and 2.86 ns at 105 C, and reads in 4.547 ns and 4.132 ns (`signoff sim signoff/plumwell.toml access --corner
ss` on the sequencer of commit dc71f1b, as the run reports it, on the schematic). The slow SDF run is
therefore printed on its own and judged by no row. It is listed in signoff/pending.

**The core model keeps a row's wells awake after a short row select.** The core schedules WELLS_AWAKE high
t_wake_ns after RS rises and low t_well_leave_ns after it falls, both as delayed nonblocking assignments. An
RS pulse shorter than their difference (0.33 ns at the defaults of e72bad9, 0.75 ns at those of 5669353) leaves
WELLS_AWAKE high with RS low until the row is selected again. The old reset behaviour above made such a
pulse on row 5 with the defaults of 5669353. The same holds for RS itself under a DEC_EN pulse shorter than
t_decoder_ns less t_decoder_release_ns. The fixed sequencer makes no such pulse in the bench.

**Icarus and the kit's Verilog models.** These were met while building the gate-level run:

- The kit's sky130_fd_sc_hd__lpflow_bleeder_1 has a specify path to VPWR, which is not a port in the
  models without power pins, so elaboration fails. `iverilog -s TOP` elaborates only the cells in use.
- Icarus does not find an instance through an escaped SDF name such as g_data\[3\]\.u_latch. The synthesis
  script writes a second netlist for simulation with those names made private (plumwell_sequencer_sim.v).
- OpenSTA leaves the typical field of the SDF header's voltage, process and temperature empty, which Icarus
  reports as an error, so those informative lines are dropped.
- Icarus ignores the SDF timing checks, so setup, hold, width, recovery and removal of the latches and the
  clock gate are not checked in simulation. They are left to static timing.
- Only mux2i_1 among the cells in use has conditional paths. OpenSTA writes them without COND, and Icarus
  gives every conditional A0 and A1 path the one value. Of the two S to Y values the last one wins under
  both conditions (0.154 ns rise and 0.076 ns fall at tt, the other pair of 0.179 ns and 0.131 ns is lost).
  S is TRIM, which is static.
- Icarus 13 returned true from $isunknown on a concatenation of the bench's nets when no bit was unknown,
  so the bench tests each net on its own.
