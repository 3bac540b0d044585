# Plumwell design notes

Each entry is a failure we met while building the macro, with its cause and the fix. Figures are from the
schematic unless an entry says otherwise, and each names the run that gave it.

## Bitcell and SNM benches

**The rails' source resistance inflated the SNM.** With 100 Ohm on VDD and VSS the hold SNM read 17 mV high
and the read SNM 10 mV high at tt, because the forcing source's current returns through the cell's own rails.
The rails now have 1 Ohm and the pins keep 100 Ohm (on BL the pin resistance moves the read SNM by 0.3 mV).

**The second butterfly sweep failed after another analysis.** The sweep end was read from a named plot, and
the plot names were fixed in the deck. The end value is now a variable and each plot is named as its sweep
finishes. The extractor refused the doubled file, so no wrong figure was printed.

**An operating point without nodesets sat at the metastable point** of the cell and drew 11.8 uA instead of
about 16 pA. The leakage deck uses `.nodeset` and checks the stored state, and prints nothing if the cell lost
it.

**A transient with `uic` gave idle currents of 0.23 uA at 50 ns** (still 0.6 nA at 2 us) against about 20 pA.
The currents ring numerically after `uic`. Idle currents are taken from a transient without `uic`, which
agrees with the operating point.

## Row controller

**The first cut woke the wells in 1.73 ns at ss, -40 C.** Four thick-oxide stages with small PMOS were too
slow. Each stage was resized from a per-stage timing breakdown, and the VFBB switch came down from 30 um to
20 um. PWD now settles 1.16 ns after RS at ss, -40 C, 1.62 V and 1.28 ns at ss, 105 C (block deck
benches/blocks/rowctl_access.sp, stand-in loads).

**Standby power was 2.3 to 2.9 nW a controller.** The RS-gated stack device with its source at VRBB saw
+0.08 V of gate drive and leaked 0.77 nA. The stack was swapped so that the cross-coupled device is on top
(0.6 um long). The controller now draws 0.58 nW at tt and 1.28 nW at ff, 105 C, 1.98 V
(benches/blocks/rowctl_standby.sp). Most of what is left is the off current of the wide VFBB and VSS
switches, which finding R4 needs.

**About 400 fC a access landed on VRBB**, twice the review's estimate, mostly the controller's own gate
charge. Moving the low level of the standby-switch driver to VSS saved about 50 fC. The worst is 381 fC at ff,
105 C, so VRBB now carries eight MIM units (about 14.8 pF) and VFBB four.

**A lower-leakage controller without the cross-coupled shifter was not adopted.** The shifter's
standby-high node is pulled down by a stack whose bottom device sees +0.23 V of gate drive (its gate at VSS,
its source at VRBB), which leaks about 105 pA from VDD to VRBB. A variant that drove the switch gates from a
thick-oxide inverter on RSB with a NOR for the standby switches, and split the VFBB switch into a series pair
of 10 um devices, drew 121 pW a controller at tt, 105 C, 1.98 V against 584 pW (397 against 2354 pW at sf),
woke the wells in 1.03 ns at ss, 105 C and halved the VRBB charge (block decks rowctl_standby.sp and
rowctl_access.sp; the circuit is kept in doc/attempts/). The specification names a cross-coupled level shifter for the controller, so the first
cut stays and this variant is kept as a measured attempt. Its findings that fit a cross-coupled shifter
(series VFBB pair, 0.18 um for the 1.8 V NMOS that is off in standby, narrower PWD switch) are the next step.
Longer switch channels do not help: the thick NMOS off current at tt, 105 C falls from 16.1 to 3.2 pA/um
between 0.5 and 2 um, but its on current at ss, -40 C falls from 13.4 to 2.6 uA/um.

**The select inverter's NMOS leaked 22 pA in standby.** It is the only 1.8 V device that is off while the
row idles. It moved from the 0.15 um to the 0.18 um bin, 1.2 um wide to keep its 0.1 ns edge, which brought
the controller from 584 to 555 pW at tt, 105 C, 1.98 V and from 1290 to 1127 pW at ff (block deck
rowctl_standby.sp). Wake and release moved by at most 0.005 ns at any corner (rowctl_access.sp at all five
corners, both temperatures and both supplies).

**A series pair for the VFBB switch saved 106 pW a controller but was not taken.** The 20 um switch
leaks 340 pA from VFBB into the idle access well at tt, 105 C, 1.98 V, about 214 pW with its path on to VRBB.
A pair of 10 um (VFBB side) over 36 um (well side) brought the controller to 448 pW there and to 1638 pW at
sf (from 2246). Its extra gate load delayed the driver-well wake by 0.07 ns at ss, -40 C, and the one fix
that recovered it (a 2.5 um ACG pull-down) raised the driver well's power-up peak by up to 9.5 mV at sf,
1.98 V. A pair of equal halves raised the access well's power-up peak by 63 to 101 mV instead, because
during the ramp the well is held down only by the switch's own capacitance. These were block-deck runs
(rowctl_standby.sp and rowctl_access.sp); the circuits were not kept. Two more restructurings of the
shifter stack (source of its lower device at VSS with a small helper to VRBB, and a second device in the
stack) cut the tt figure to 385 to 477 pW but slowed the wake by 0.27 to 0.34 ns at ss, -40 C, or made fs
leakier and the charge on VRBB 11% larger.

**Release looked like 2 to 4 ns.** That was the rail recovering through 1 kOhm, not the controller. Release
is measured against the local VRBB node.

**The controllers drew about half of the baseline array at ff and sf.** The leakage was channel current of
thick NMOS devices at zero gate drive, which at 105 C is about 80 pA/um at sf. In the first controller the
20 um VFBB switch passed 1.6 nA from VFBB into the idle access well at sf, 1.62 V, the shifter's standby-high
side leaked 410 pA from VDD to VRBB through its cross-coupled device, and the PWD switch another 500 pA
(operating points of the controller alone, scratch decks). The controller was redesigned so that every device
that is off in standby has its gate below its source, or sits in a stack that gives it one:

- ACG is now one side of the cross-coupled shifter and is pulled up straight from RSB, which removes a
  thick stage from the wake path. The other side, Z, only has to reach VSS, so its pull-down returns to VSS
  and sits at -0.23 V of gate drive in standby.
- STG is a NOR of RS and ACG swinging VSS..VDD, so RS turns the standby switches off before ACG rises and
  they turn on again only after ACG has fallen.
- The VFBB switch is split, and its middle node is held at VSS in standby by a 1 um device on STG. The
  VFBB half then sits at -0.23 V of gate drive, and the well half has 0.23 V across it instead of 0.63 V.
- The faster wake let the switches shrink (PWD switch 6 to 2 um, well half of the VFBB switch 5 um).

| Corner, 105 C, 1.98 V | Old controller | New controller |
|---|---|---|
| tt | 555 pW | 122 pW |
| ss | 295 pW | 82 pW |
| ff | 1103 pW | 219 pW |
| sf | 2246 pW | 315 pW |
| fs | 329 pW | 138 pW |

The wells now wake faster too. The slower well settles 0.85 ns after RS at ss, -40 C (1.15 ns before), 0.98
ns at ss, 105 C (1.26 ns), 0.69 ns at sf, -40 C and 0.73 ns at fs, -40 C, and the charge an access puts on
VRBB fell from about 300 fC to 140 fC. The figures are from the block decks benches/blocks/rowctl_standby.sp
and rowctl_access.sp run at each corner (schematic, stand-in cell bodies), the old ones with the previous
netlist. Release got slower (wells back at VRBB 1.86 ns after RS falls at ss, 105 C, against 1.70 ns), which
no row judges and which ends long before the next access of the same row.

**The wells of the new controller rise higher while VDD ramps.** In the power-up deck (rowctl_standby.sp, VDD
first) the access well peaks at 0.57 V and the driver well at 0.27 V at ss, against 0.37 V and 0.25 V with the
old controller. Below about 1 V of VDD no thick device conducts, and the junctions that tie the wells to VDD
(the cells' drains, the deep n-well) carry them up until the n+ junctions at VSS clamp them. The old
controller's wide switches held the wells down through their subthreshold current, which is the same current
that made it leak in standby. Widening the NOR's pull-up from 6 um to 12 um changed neither peak. Every well
is back at VRBB once VDD passes about 1 V, before the rails are up.

**Narrow fingers leak at their edges, so the two well-side switches are single 4 um fingers.** At 105 C a
thick NMOS at zero gate drive leaks mostly along the edges of its channel, while its on current per um does
not depend on the width. An operating point of the devices alone at sf, 105 C with 0.23 V across (model,
scratch deck) gives 273 pA for one 2 um finger of nfet_g5v0d10v5 at 0.5 um, 386 pA for one 4 um finger and
546 pA for two 2 um fingers. The well half of the VFBB switch (XMS1B) and the PWD switch (XMS2) are the only
controller devices at zero gate drive in standby, and both were drawn as two 2 um fingers. A finger under
the controller's common diffusion top can be at most about 2.1 um tall, because thick diffusion must keep
0.825 um from the ring's n-well above and below. Both switches are now turned by 90 degrees, so that the
4 um width runs along the row, with the gate contacted at its right end. Each takes 2.7 um more of the row,
so the deep n-well was extended 3.4 um to the left. The leaf is now 85.7 um long, and the VRBB well grew from
93.66 to 106.79 um2 (the well load measured from the layout carries its larger junction).

A stacked pair of 3 um devices for the select inverter's NMOS, the only thin device that is off in standby
with VDD across it, was drawn and taken out again. In the same scratch deck it leaked 23.5 pA against 25.5 pA
for the single 1.5 um device at 1.62 V (24.7 against 30.9 pA at 1.98 V), because its channel current fell only
from 19.8 to 11.1 pA while the upper device's drain junction doubled, and its four times larger gate made RS
arrive 0.02 ns later (`signoff sim signoff/plumwell.toml access --corner ss`, extracted layout). The single
device stays, and the thin NMOS region is back to its earlier width.

The standby figures come from `signoff sim signoff/plumwell.toml standby --corner C --at vrbb=-0.3` at
105 C, with the extracted row in the biased array and the controller probe from the schematic. The rows
with two fingers were run on the previous layout and schematic. Each entry gives 1.62 V / 1.98 V.

| Corner | Switches | leakage_ratio | controller_pw | split_closure |
|---|---|---|---|---|
| sf | two 2 um fingers | 0.617 / 0.548 | 488.3 / 531.8 pW | 0.991 / 0.992 |
| sf | one 4 um finger | 0.581 / 0.523 | 386.5 / 421.6 pW | 0.991 / 0.991 |
| ff | two 2 um fingers | 0.598 / 0.542 | 300.3 / 347.6 pW | 0.980 / 0.980 |
| ff | one 4 um finger | 0.581 / 0.529 | 256.9 / 297.1 pW | 0.979 / 0.979 |

The wake figures come from `signoff sim signoff/plumwell_row.toml row_wake` (extracted layout with its
well loads, VRBB at -0.23 V). Each entry gives wake_pwd_ns / wake_pwa_ns.

| Corner | -40 C | 105 C |
|---|---|---|
| tt | 0.658 / 0.755 | 0.778 / 0.874 |
| ss | 1.104 / 1.380 | 1.148 / 1.386 |
| ff | 0.441 / 0.477 | 0.552 / 0.600 |
| sf | 0.992 / 1.153 | 0.915 / 1.050 |
| fs | 0.870 / 1.204 | 1.025 / 1.305 |

The slowest case, ss at 105 C, went from 1.373 to 1.386 ns. With `--corner ss --at temp=105 --at
vrbb=-0.3` the wells wake in 1.229 / 1.451 ns (1.441 ns for the access well before), and with `--at
vrbb=-0.4` in 1.322 / 1.539 ns (1.531 ns before), against the specification's 1.6 ns. The stacked NMOS
loads RS with four times the gate, so in `signoff sim signoff/plumwell.toml access --corner ss` (extracted
row) RS arrives 0.02 ns later and the wells settle 0.03 to 0.05 ns later. They still settle 0.58 ns (-40 C)
and 0.38 ns (105 C) before WL_EN, and the read time stays 4.564 ns.

## Well load and the simulator

**The kit's p-well to deep n-well diode carried about 1 uA of false current.** Its level-3 model card gives
a series resistance of 900e-12 Ohm scaled by the area in um2, about 3e-11 Ohm for a well, and ngspice
resolves the current through that 3e10 S only to about a microampere. A lone 29 um2 diode at -0.23 V read
0.95 uA at its anode and 2.03 pA at its cathode (operating point at tt, 27 C, in a scratch deck). In the first
access runs the same false current, about 0.7 uA from each of the 64 well diodes, lifted VRBB inside the
macro from -0.23 V to about -0.19 V through its 1 kOhm, and it added about 10 uW of false power to the VRBB
share of the power bench. Two stand-ins were tried first: placing the simulator's reference node at VRBB
(kept only in the standby bench, an operating point, where it is harmless) and, in the transient benches,
living with the false current, because with the idle wells near 0 V their convergence tolerance shrank to the
absolute 1 uV and the access bench at tt, -40 C ran more than four times as long. The fix is at the cause:
the well load now uses plumwell_pw2dn, the kit's card with that one line left out, typed out from the
installed kit into build/ by scripts/well_diode.py. The same scratch deck then reads 2.03 pA at both ends.
The series resistance was also the largest single cost of the whole-macro transient: over the first 40 ns at
tt it took 5,596 Newton iterations with the kit's card and 3,252 without it (scratch copies of the macro
deck, `rusage all`).

**Transients aborted with the kit's isolated p-well resistor.** The access bench stopped with "Timestep too
small" at ss, 105 C, 1.8 ns after CLK fell, while the wells of the released row swung back to VRBB; the row
controller's block deck saw the same at fs cold and during power-up. The kit's res_iso_pw is a behavioural
resistor whose value depends on its terminal voltages through max and min. The well resistance is now a plain
resistor of the same value (420 Ohm from 3 kOhm per square) with the kit's temperature coefficients, and the
junction stays the kit's diode, half of the drawn area and edge at each end. With it the same run finished
(read access 4.09 ns, wells in order; `signoff sim signoff/plumwell.toml access --corner ss --at temp=105`).
Switching ngspice to Gear integration instead was tried first and made it worse: the whole-macro run at tt
crawled for 8 minutes to 14.5 ns and then stopped with the same message.

**A well load with its edge diode on the body side took five to eight times the Newton iterations at
105 C** (5,300 against 1,000 for one row access of the array). The edge diode now sits at the tap end of the
well resistor, which is as good a lump of a distributed junction, and the run time dropped to that of the
array without it.

**Simulation time step.** A transient whose step argument was 5 ps also took that as its largest step,
and the sequencer and decoder alone needed 4 minutes for 110 ns. Every macro deck now gives an explicit
largest step of 100 to 200 ps, and the same run took 24 s with step times within 30 ps.

## Drawn row

The row leaf (sixteen cells and their controller) is drawn by layout/plumwell_row.tcl from the kit's device
generators. Each entry below was met while bringing it to zero errors in both DRC decks and a clean LVS
(`signoff run signoff/plumwell_row.toml`, and Magic's full rules and the kit's KLayout deck run by hand on
the flattened GDS while iterating).

**The generator's pull-up carried its own n-well.** The kit's pfet generator paints an n-well 0.31 um beyond
each device, which stuck out of the 0.88 um pull-up stripe into the driver and access wells: 128 N-diffusion
to n-well and 16 n-well spacing errors in Magic's full rules. The pull-ups and every PMOS of the controller
are now drawn with `dev_sub_type {}`, and the script draws the wells itself.

**The cross-coupling contacts were too close to their neighbours.** With the 0.33 um li and poly pads that
the generator draws around a poly contact, the contact between the driver and pull-up rows came 0.10 um from
the driver's contact li and 0.20 um from the other gate's poly (192 li and 48 poly spacing errors). Each
cross-coupling contact now takes its 0.08 um surround in poly along the gate and in li across it.

**Magic's own rules passed, the kit's deck did not.** The KLayout deck found 176 nsdm.2 and psdm.2 (implant
width) errors. Magic generates the implants, bridges gaps under 0.38 um between like implants and then cuts
the bridge back where the other implant lies, which left slivers 0.025 um wide between the tap column's
n-well tap and the pull-up diffusion. The p-taps were shortened so that their implant stays 0.465 um from
the pull-up's, and the cells moved 0.02 um further from the tap column (1.37 um from it, 4.88 um a pair), so
that no two like implants come within 0.38 um unless they merge.

**An MV tap counts as MV diffusion.** The VRBB p-taps of the controller (mvpsd) must stay 0.825 um from the
LV n-well, as the thick diffusions must (hvi.5), and the tap that first sat beside the well wall failed it.
The second VRBB tap now sits between the two well-side standby switches, 0.39 um from each so that their
HVNTM implants keep 0.7 um apart.

**Two thin NMOS of different widths could not share a contact.** The select inverter's NMOS (1.5 um) and
the NOR stack (1.0 um) first shared their VSS contact, but the generator spreads its contacts over each
device's own width, so the two arrays of cuts overlapped out of step (licon and mcon spacing). They are
now separate diffusions.

**The write bench lost its probes on the extracted row.** The extraction is flat, so a cell's storage node
is xcell5_q inside the row, not xcell5.q, and the write bench stopped with `no such vector q_0` (`signoff
sim signoff/plumwell.toml write --corner ss`). The standby bench kept running, but ngspice ignored all
512 of its nodesets on the biased array with a warning. scripts/make_benches.py now names the extracted
nodes in the write bench and gives the biased array's nodesets in both forms. The same write run then gave
0.616 ns and no wrong bit at ss.

The kit's isolated p-well sheet resistance is sw_pw_rs, 3816 Ohm per square at the typical corner (4850 and
2800 at its high and low resistor corners), not the 3 kOhm per square that the floorplan load assumed. The
well load measured from the layout uses the kit's parameter, so it follows the resistor corner.

## Sequencer

**The input latches never reopened at ss and sf, -40 C.** The whole-macro bench read every word as 0 and
raised only word line 0 (256 wrong bits and 60 word-line errors at ss and at sf, `signoff sim
signoff/plumwell.toml macro --corner ss`). The latch gate came straight from the NOR3 of CLK and the two halves of
the internal DEC_EN, and its three-high PMOS stack took 1.3 ns to charge the 21 latch gates. Within the 2.5 ns CLK low time the
gate reached only 0.97 V of 1.62 V (a scratch copy of benches/blocks/sequencer_timing.sp with the unbuffered
netlist). A buf_4 now drives the latch gates. The latches open 0.12 ns after DEC_EN falls and AQ0 is
settled 0.97 ns before the next DEC_EN rises (benches/blocks/sequencer_timing.sp, ss, -40 C, 1.62 V).

**The wake-up chain was half as slow again at sf, -40 C.** With four dlygate4sd3 stages the access bench at
sf, -40 C raised WL_EN at 3.66 ns and SAE at 4.80 ns, after the 4.5 ns CLK high time had ended, and read in
5.34 ns (`signoff sim signoff/plumwell.toml access --corner sf`). The macro bench at sf lost 160 bits. The
dlygate4sd3 cell is built from 0.5 um devices, and one stage took 0.49 ns at ss, 105 C but 0.73 ns at sf,
-40 C (a scratch deck of four stages, each ANDed with the clock as in the sequencer, not kept). The
short-channel clkdlybuf4s25 and clkdlybuf4s15 cells are slowest at ss, as the row controller is (0.41 and
0.33 ns at ss, 105 C, 0.37 and 0.27 ns at sf, -40 C, same deck). The chain is now four clkdlybuf4s25 and
one clkdlybuf4s15, and the sense delay one clkdlybuf4s15. At sf, -40 C, WL_EN now rises at 2.68 ns and the
read takes 3.93 ns. At ss the word line reaches 10% 0.84 ns (105 C) and 1.13 ns (-40 C) after the driver
well has settled, against 0.6 ns before (`signoff sim signoff/plumwell.toml access --corner ss` and
`--corner sf`).

## Sequencer bench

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

## Sequencer flow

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

**The sequencer's rework closes timing at both Liberty corners.** The setup miss above was a real limit of
the circuit at the kit's slow Liberty, not of the constraints, so the release path was rebuilt. The release
stage is one clkdlybuf4s15 instead of a dlygate4sd3, because the word line and the row select fall through
decoder paths of equal depth (at ss, -40 C on transistors the word line was below 10% 0.88 ns before RS fell
with the long stage). The clock gate is the double-strength dlclkp_2, the latches' gate comes from an
explicit nor2_4 of CLK and the release tap (the gated clock lies inside both) into a buf_8, and the release
tap drives only that NOR and DEC_EN's gate, with a buffered copy for the internal gates. The SDC asks for
AQ and DQ 0.5 ns after the rising edge, which is when the predecoders and the write drivers first need them,
and RSTN may change from 0.5 ns after CLK falls. Two false paths are written out with their reason: the
latches' reset is RSTN OR DEC_EN, and DEC_EN only rises while RSTN is high. The flow then reads
route_violations = 0, setup_slack_ns = 0.0 (the input latches borrow, and the worst latch-to-output path has
0.27 ns) and hold_slack_ns = 0.134 (`scripts/sequencer_flow.sh` on commit c16e0a5).

**Precharge came back while the word line was high in the fast SDF run.** With the short release stage PCH_N
fell with DEC_EN, before the core model's word line was low, and the gate-level bench counted 230
precharge_order and 232 precharge_on_word_line failures with the ff Liberty. Precharge now waits for a
second clkdlybuf4s15 after the release tap. It is off the latches' path, and the bench reads failures = 0
(`signoff sim signoff/plumwell.toml sequencer` on commit c16e0a5).

**The routed sequencer raised DEC_EN 0.2 ns later than the synthesised one.** The flow's synthesis put a
nand2_2, an or2b_1 and the buf_4 between the clock gate and DEC_EN, and the safe setting then read in
5.136 ns at ss, -40 C. DEC_EN now comes from one a21o_4 on the clock gate's output, the gated clock from an
and2_4, and the TRIM stage is a plain buf_2 (about 0.2 ns) rather than a clkdlybuf4s15 (0.48 ns at ss,
-40 C). DEC_EN now rises 0.393 ns after CLK at ss, -40 C (0.847 ns before), the read takes 4.634 ns
at -40 C and 4.334 ns at 105 C, and with TRIM high 4.935 ns and 4.628 ns (`signoff sim
signoff/plumwell.toml access --corner ss` and `access_safe --corner ss` on commit c16e0a5, extracted
layout). The wells settle 1.4 ns before the word line reaches 10%, so the safe setting's extra stage is a
margin for silicon rather than for the models.

## Simulation cost

**Each whole-array ngspice run holds about 2.6 GB.** The kit's sky130_fd_pr__nfet_01v8 is a subcircuit
whose binned model cards depend on instance parameters, so ngspice copies them into every instance. A
scratch deck of identical nfet_01v8 instances held 30 MB with 10 of them, 119 MB with 100 and 418 MB with
400, and 330 MB with 400 in the kit's compatibility mode. The largest resident sizes measured by
`/usr/bin/time -v` around `signoff sim` were 2.58 to 2.61 GB for the power, access, standby and macro
benches. Nine or ten such runs at once on a 24 GB machine had one of them killed for memory, so CI and
`make signoff` pass `signoff run -j` a core count limited to one run per 3.2 GB of available memory. With the
routed sequencer and the word-line keepers each whole-macro run holds 2.9 GB, and the sign-off run of .ci/run on
commit 01ee6fb, at eight runs on 24 GB, left about 1 GB free while the five macro runs and the power-up runs
overlapped, so the divisor was raised from 3 GB.

**The whole-macro deck took 18 minutes at tt.** That was 1068 s of wall time with the default sparse
solver, with four more macro runs beside it. On 40 ns of the same deck (scratch copies of the deck that
`signoff sim` writes, with its ngspice set-up) the transient took 88 s with the default solver and 46 s
with KLU, for 3,252 and 3,175 Newton iterations. The set-up of the circuit took 14 s of that with the ngspice set-up that
signoff's runs use (the kit's `ng_nomodcheck` and compatibility mode), and 300 s without it. The transient benches of the whole macro now
set `.option klu`. The operating-point benches keep the default solver, because with KLU the standby bench
at ff, sf and fs, 1.98 V settled on a false point that drew about 7 mW from VDD, for both arrays.

**Two macro runs hit the sign-off's 30-minute time-out.** In the sign-off run on commit 53e21cf, with seven
runs at once on an 8-core machine, the macro bench took 22 minutes at fs, 25 at tt and 29 at sf, and the runs
at ss and ff were stopped at 30 minutes, the sign-off's default time-out, so function_corners had no figure
there. The model bench took 12 to 13 minutes a corner with its decks at 25 ps, and the access bench 9 to 11
minutes at 25 ps. Every run is CPU-bound at full load, so the whole-array runs slow one another through the
memory they share. The whole-macro benches now carry a time-out of 45 minutes, and the macro and macro_safe
benches 90. Since the sign-off starts runs in the order of the rows, the TRIM-high macro and the idle rows
now come first among our own rows, and the model bench's decks are back at 100 ps. That run was stopped after
55 minutes, before its idle, sense offset, write under mismatch, TRIM-high macro, sequencer and fault runs.

## Bias rails

**On the drawn row the word line kicked the access well to 0.49 V.** The schematic row saw the addressed
access well rise about 65 mV above VFBB as the word line rose, and the extracted row about 110 mV, because
the word line's poly and its m1 strap run over the access well along the whole row. With VFBB at 0.38 V the
peak read 0.490 V at ss, -40 C and 0.485 V at 105 C, at 0.34 V it read 0.450 V and 0.451 V (`signoff sim
signoff/plumwell.toml access --corner ss --at vfbb=V`, extracted layout, VRBB -0.23 V), against the 0.45 V
that keeps the access well's junctions from conducting. VFBB is now 0.33 V. With VRBB at -0.3 V the peak is
0.438 V at ss, -40 C, 0.440 V at 105 C and 0.427 V at fs, -40 C, and the access well is at 0.294 V or above
when the word line reaches 10% (same bench, and `--corner fs --at temp=-40`). The forward bias buys less
read current than the plan assumed. The bitline split at SAE at ss, 105 C went from 199 mV (VFBB 0.38 V) to
193 mV (0.33 V), and read access stayed at 4.55 ns at ss, -40 C.

**The bitline split is smallest at fs, -40 C.** There the slow NMOS and the cold well give 97.7 mV at SAE
(same fs run), against 193 mV at ss, 105 C, where the bitline_split_at_sae row judges it. The sense
amplifier's offset stays inside a third of it (mean plus 3 sigma of 27.8 mV at fs from the sense_offset
rows), so no row is added, but the fs, -40 C split is the first figure to watch if the sense delay is
shortened.

## Sense timing and the safe setting

**On the drawn row SAE no longer waits for the word line.** The sense delay is one clkdlybuf4s15 after
WL_EN, and it shrinks faster with the corner than the decoder's path from WL_EN to the drawn row's word line.
At ss, -40 C, 1.62 V SAE comes 0.23 ns after the word line's 50% point and the split is 385 mV, but at ff,
105 C, 1.98 V SAE comes 0.016 ns before it and the split is 33 mV (50 mV at 1.62 V), at tt, 1.98 V 49 mV and
at fs, 105 C, 1.98 V 37 to 40 mV (`make vrbb-sweep`, access bench at each corner's own temperature,
extracted layout; the split hardly moves with VRBB). The sense amplifier's offset sigma is 12.4 mV at ff,
105 C, 1.98 V (crossing table), so its 3-sigma offset reaches the split there. The normal setting still
reads every bit right at every corner in the macro bench, which has no mismatch, but with TRIM high the
macro bench at tt reads 46 bits wrong (`signoff run signoff/plumwell.toml` on commit 0398919, extracted
layout), all in reads where Q keeps the previous word. A scratch run of that deck with the bitlines and
SAE saved shows SAE at 50% about 0.05 ns before the word line, with under 10 mV of split, and the cell's
storage nodes intact. A second clkdlybuf4s15 in the sense delay was tried. It gave 780 mV at ss, -40 C
and 295 mV at ff, 105 C, 1.98 V, but only 27 mV at ff, -40 C, 1.98 V, read access at ss, -40 C grew to
4.79 ns and with TRIM high to 5.21 ns, and the TRIM-high macro bench at tt still read 143 bits wrong, so
the cause is not only the delay and the change was taken out (`signoff sim signoff/plumwell.toml access
--corner ss`, `--corner ff`, `access_safe --corner ss` and `macro_safe --corner tt`, extracted layout).
A fixed chain of delay cells cannot follow the drawn word line over the corners. The sense delay has to
start from the word line itself (a replica row or a dummy word-line end), which is the sequencer's
rework. function_safe_trim and the split outside ss were then listed as open.

**SAE now waits for a replica word line.** The new block plumwell_replica copies one row's word-line
path (the decoder's WL_EN buffers, a row NAND with its select held high, the row driver) into a load of
32 access gates and a MIM capacitor standing for the drawn word line's 13.3 fF of extracted wiring. A NAND
of the sequencer's sense request (its old SAE output) and the replica word line drives SAE into the 16
sense amplifiers, so SAE rises when the later of the two is high. At the slow corner the sequencer's
delay is still the later one, and at the fast corners the replica takes over. The split at SAE went from
33 mV to 136 mV at ff, 105 C, 1.98 V, and from 97.7 mV to 223.6 mV at fs, -40 C, while read access at ss,
-40 C went from 4.549 ns to 4.490 ns, because the sequencer's SAE buffer now drives one gate instead of
16 amplifiers (`signoff sim signoff/plumwell.toml access --corner ss`, `--corner ff` and `--corner fs --at
temp=-40`, extracted layout, before the routed sequencer). With TRIM high the read takes 4.916 ns at ss,
-40 C (`access_safe --corner ss`). The macro bench with TRIM high now reads every bit right at tt and ss
(`signoff sim signoff/plumwell.toml macro_safe --corner tt` and `--corner ss`, extracted layout, on the
sequencer before the routed netlist), where it read 164 bits wrong at tt before the replica. The
function_safe_trim row is met.

**The safe setting read in 5.02 ns at ss, -40 C on the drawn row.** TRIM adds a sixth wake stage, a
clkdlybuf4s25 of about 0.41 ns at ss. It is now a clkdlybuf4s15 like the fifth, which brings the read with
TRIM high to 4.92 ns at ss, -40 C and 4.53 ns at 105 C (`signoff sim signoff/plumwell.toml access_safe
--corner ss`, extracted layout). The wells settle before WL_EN by more than the stage it gives up.

## Reverse rail at the fastest cycle

**At the fastest cycle VRBB droops 40 to 46 mV.** With VRBB at -0.3 V each access moves more charge out of
the reverse rail, and at 4.5 ns high and 2.5 ns low the macro bench reads a dip of 44.2 mV at tt and 45.8 mV
at ff with eight MIM units (CI run on commit 0398919). Twelve units bring it to 40.6 and 42.2 mV (`signoff sim
signoff/plumwell.toml macro --corner tt` and `--corner ff`). Half again the capacitance takes off less than a
tenth, because most of the dip is the average current of back-to-back accesses through the 1 kOhm feed, not
one access's charge. At 50 MHz the dip is 23.5 mV. A bias source of lower impedance, or shallower VRBB at
the fastest cycle, would meet it.

**Twenty MIM units meet the row.** On the sequencer of commit 393906e, with twelve units, the dip read
42.6 mV at ff and 42.7 mV at fs (`signoff sim signoff/plumwell.toml macro --corner ff` and `--corner fs`,
extracted row). VRBB at -0.25 V instead of -0.3 V brought ff to 41.27 mV (`--at vrbb=-0.25`), not enough,
and it would cost the standby ratio at ff and sf, so the rail stays at -0.3 V. Twenty units (about 37 pF,
typed out by scripts/make_netlists.py) bring the dip to 38.48 mV at tt and 39.45 mV at ff, and the forward
rail's to 9.81 and 8.50 mV. Every bit reads right at tt and ff, and with TRIM high at tt (VRBB dip 34.6 mV),
on commit b0f44ec (`signoff sim signoff/plumwell.toml macro --corner tt`, `--corner ff` and `macro_safe
--corner tt`, extracted row). The margin is under 2 mV at ff, so a bias source for VRBB should have an output
impedance below the 1 kOhm the benches assume.

## Standby leakage ratio

The ratio is met at ff and sf at both supplies and missed at tt, ss and fs, where the cells' junctions set a
floor above 0.6. Three design attempts were measured at every corner, each with `signoff sim
signoff/plumwell.toml standby --corner C` at 105 C and given as 1.62 V / 1.98 V. The first column is the
macro as it first landed (schematic, VRBB -0.23 V).

| Corner | First cut | A: controller | C: drawn row | C: single-finger switches | B: VRBB -0.3 V |
|---|---|---|---|---|---|
| tt | 1.457 / 1.255 | 0.977 / 0.896 | 1.068 / 0.971 | 1.061 / 0.969 | 1.085 / 0.970 |
| ss | 1.759 / 1.549 | 1.350 / 1.241 | 1.431 / 1.315 | 1.438 / 1.323 | 1.516 / 1.373 |
| ff | 0.887 / 0.770 | 0.578 / 0.547 | 0.634 / 0.588 | 0.621 / 0.581 | 0.582 / 0.532 |
| sf | 1.207 / 0.999 | 0.581 / 0.547 | 0.653 / 0.597 | 0.618 / 0.576 | 0.582 / 0.525 |
| fs | 1.748 / 1.597 | 1.421 / 1.320 | 1.553 / 1.451 | 1.566 / 1.464 | 1.649 / 1.520 |

- A is the controller of the row controller section above, on the schematic row with VRBB at -0.23 V. It
  cut a controller's standby power about five times.
- C is the drawn row, extracted, with its wells' junctions and resistance measured from the layout and the
  controller's own p-well junction added. The first drawing made every corner worse. The bitline contact
  could not be shared with the next row (its access well is separate), the controller's p-well adds a
  junction of about 100 um2 at VDD + 0.23 V, and the well-side switches were drawn as four 1.25 um fingers,
  which leak twice as much per um as one wide finger. Drawing them as single 4 um fingers took back most of
  it at ff and sf (the second C column). Both C columns have VRBB at -0.23 V.
- B is the sweep of the reverse rail from -0.1 V to -0.4 V at every corner and both supplies, for standby
  and access (`make vrbb-sweep`, table in doc/vrbb_sweep.md, extracted layout, VFBB 0.33 V). Deeper bias cuts
  the cells' channel current at ff and sf, but raises their n+ junction current and the well-side switches'
  leakage everywhere. VRBB is now -0.3 V. It is the shallowest level at which ff and sf meet 0.6 at both
  supplies, and it costs 2% at tt and 5% at ss and fs against -0.23 V. At -0.4 V ff and sf read 0.564 /
  0.498 and 0.579 / 0.498, but tt rises to 1.149, ss to 1.643 and fs to 1.778, the row wakes in 1.54 ns at
  ss, 105 C against 1.45 ns, and the kit's nfet_01v8 has no GIDL to show what the deeper bias costs. Access
  is unaffected over the whole range (read 4.55 ns at ss, -40 C, wells in order at every corner).

The standby bench splits the power into its parts from probes on their own sources, and its floor_ratio is
the ratio that would be left if reverse bias removed every cell's channel current. At VRBB -0.3 V, 1.62 V the
floor is 0.94 at tt, 1.44 at ss and 1.45 at fs (0.35 at ff, 0.37 at sf). In a biased cell at tt the junctions
carry 84% of the power, the cell alone draws 0.79 of a grounded cell, and the controllers and the wells'
junctions add another 0.19 and 0.08 of the baseline. No controller, rail level or junction layout within the
specification brings tt, ss or fs to 0.6, which agrees with the estimate of finding R9. The row stays
binding and listed with these figures. The absolute power a bit at VRBB -0.3 V, 1.62 V is 58.0 pW at tt,
50.2 pW at ss, 93.3 pW at ff, 101.7 pW at sf and 56.7 pW at fs.

Before these attempts three earlier entries corrected the well diode's card and moved the select inverter's
NMOS to the 0.18 um bin (first cut: 1.429 / 1.245 at tt with the kit's diode card, 1.479 / 1.279 without its
series resistance, 1.457 / 1.255 with the select inverter moved). They are measurement fixes and one resize,
not design changes.

**The standby figures after the gmin fix.** The figures of the attempts above carry ngspice's default gmin.
With it cut to 1 fS in the standby deck (a measurement fix, see Measurement) the ratio reads 0.922 / 0.802 at
tt, 1.471 / 1.291 at ss, 1.687 / 1.535 at fs, 0.492 / 0.451 at ff and 0.500 / 0.450 at sf (105 C, 1.62 V /
1.98 V, `signoff sim signoff/plumwell.toml standby --corner C` on commit c16e0a5, extracted row). The analysis
stands. At tt, 1.62 V the sixteen cells of a row alone draw 0.608 of the grounded cells, so no controller or
well could bring the row below 0.6 there, and at ss and fs the biased cells alone draw 0.98 and 0.99 of the
grounded ones. The row is therefore out of reach at tt, ss and fs within the specification's architecture,
and stays listed with these best figures.

**Run times.** Wall times of `signoff sim signoff/plumwell.toml BENCH --corner C` on the design as it stands,
measured by `/usr/bin/time -v` on an 8-core machine with up to seven ngspice runs at once, one thread each:

| Bench | Wall time |
|---|---|
| macro (whole macro, 64 accesses) | tt 551 s, ss 552 s, ff 507 s, sf 587 s, fs 474 s |
| macro with both rails saved, tt and ff side by side | 583 s |
| macro_safe | tt 508 s, ss 533 s |
| access, access_safe (two temperatures side by side) | 90 s, 94 s at ss |
| access with its table of device nets (two temperatures side by side) | 122 s at ss; fs, -40 C alone 125 s |
| sense_offset (one amplifier, 30 samples a corner) | about 20 s a sample; 612 s for ss and fs on two cores |
| write_mismatch (30 samples at sf) | about 10 s a sample; 298 s on one core |
| write, power | 59 s at ss, 132 s at tt |
| powerup (whole macro with the sequencer in reset, six supply orders) | tt 111 s, ss 137 s, ff 99 s, sf 150 s, fs 99 s |
| standby (two supplies side by side) | 67 to 185 s |
| hold, read (30 samples over several cores) | 3 to 5 s |

Each whole-macro run peaked at 2.63 GB.

## Measurement

**ngspice's gmin carried much of the cells' junction current in the standby bench.** ngspice puts 1 pS
across every junction, which is 2 pA at 1.92 V, as much as a cell's own n+ junction current at tt. The
model bench found it first (see the model entries). The standby deck now sets `.option gmin=1e-15
abstol=1e-16`. This is a measurement fix, not a design attempt. The ratio at 105 C, 1.62 V / 1.98 V moved
from 0.582 / 0.532 to 0.492 / 0.451 at ff, from 0.582 / 0.525 to 0.500 / 0.450 at sf, from 1.085 / 0.970 to
0.922 / 0.802 at tt, from 1.516 / 1.373 to 1.471 / 1.291 at ss and from 1.649 / 1.520 to 1.687 / 1.535 at fs
(`signoff sim signoff/plumwell.toml standby --corner C` on commit c16e0a5, extracted row). At tt, 1.62 V the
cells alone now read 0.608 of the grounded cells, the controllers 0.218 of the baseline and the wells'
junctions 0.088, so the floor of the row at tt is the cells themselves. At ss and fs the cells alone read
0.98 and 0.99.


**The planted swap of the well outputs gave no figure instead of a failing one.** With the controller's
outputs swapped, the access well of an addressed row goes to VSS and never reaches VFBB - 0.15 V, so the
access post stopped at that step time and the wells_in_order row had no value (the fault run of
`signoff run signoff/plumwell.toml`). A step that never comes now leaves only its own figure out, with
the reason on the error output, and the wells are still judged at every word-line edge. On the same
faulty run tables the post now reads five of five accesses out of order, the access well at 8 mV and the
driver well at 397 mV when the word line reaches 10%, while the read itself still takes 4.43 ns at ss,
-40 C. A row whose figure is left out still fails in sign-off.

**The standby post could not find the cells of the extracted row.** Its first state check wrote one table a row
with v(xbiased.xrow0.xcell0.q) and the like, but the extracted leaf is flat, so its storage nodes are
xcell0_q inside the row, and an ngspice `wrdata` of a missing vector is an error that voids the run. The post
now reads Q and QB from the operating point's node table (standby_nodes.raw), where every cell of both arrays
must appear under exactly one of the two names, and the nodesets give both names.

**The VRBB sweep counted every missed row as a failed run.** `signoff sim` exits non-zero when a row is
missed, so the first `make vrbb-sweep` reported 46 of 50 runs failed, although every run had printed its
figures and the table was complete. A run now counts as failed only when a supply printed no figure.

**Nodeset levels taken from the rail parameter broke the standby deck.** Written as {-vrbb} and {vdd-vrbb},
the 64 long .nodeset lines came back from ngspice's parameter pass with padded numbers that its .nodeset
parser refused (`.nodeset syntax error`, `signoff sim signoff/plumwell.toml standby --corner sf`). The levels
are numbers again, starting guesses for VRBB at -0.3 V, and the post still checks every cell's state.

**The decoder's block deck stopped on the row leaf.** benches/blocks/decoder_timing.sp still placed a
controller and a cells-only row, so ngspice refused "too few parameters for subcircuit type plumwell_row"
at every crossing of the first `make crossings` after the leaf was drawn. It now places the leaf with its
own controller.

## Crossing runs

Before the corners count as closed, each block's shortest bench runs once at the crossings that the
specification's ranges allow. `make crossings` (scripts/crossings.py) does this outside CI, two ngspice
runs at once, and writes build/crossings.md. The block decks in benches/blocks/ get the crossing's
temperature, supply and models. The kit's .lib sections pair corner transistors with nominal R and C
only, so the script builds each model header from the same kit files with the crossing's R and C. The
bitcell's hold and read benches run through `signoff sim signoff/plumwell.toml hold --corner C --samples 0
--at temp=T --at vdd=V` (nominal cell), at the sign-off corner with the same transistors. They hold no
kit resistor or capacitor, so the R and C of that corner do not reach them.

| Crossing | Transistors | Temperature | Supply | R and C | Crosses |
|---|---|---|---|---|---|
| ss_cold_low | ss | -40 C | 1.62 V | high | slow and cold, low supply; the sign-off ss corner |
| ss_cold_high | ss | -40 C | 1.98 V | high | slow and cold, high supply |
| ff_hot_low | ff | 105 C | 1.62 V | low | fast and hot, low supply |
| ff_rc_high | ff | 105 C | 1.98 V | high | fast transistors against high R and C |
| ss_rc_low | ss | -40 C | 1.62 V | low | slow transistors against low R and C |

The table below is from `make crossings` on commit 078fe93 with the decoder deck and the crossing script as
committed in b734513 (the row leaf and rails of that commit). Every figure is from the schematic with
nominal devices, except the offset deck's 30 amplifiers, which carry fixed-seed mismatch (seed 11). A figure in parentheses
has no limit there. An "over" marks a budget line or a block target from the architecture that is
exceeded while the total it feeds holds. The access sequence rows add block figures of the same crossing
(for example, the wake margin is DEC_EN to WL_EN plus WL_EN to WL at 10%, less DEC_EN to RS and the
controller's wake), so they are estimates and assume a 150 mV bitline split at SAE.

| Block | Figure | Limit | Serves | ss_cold_low | ss_cold_high | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|---|
| bitcell | hold SNM, nominal cell (mV) | >= 300 | hold_snm (its mean less 3 sigma) | 649 | 774.2 | 618.5 | 691.4 | 649 |
| bitcell | read SNM, nominal cell (mV) | >= 100 | read_snm (its mean less 3 sigma) | 371.3 | 453.6 | 278.3 | 310.6 | 371.3 |
| row controller | wake, driver well (ns) | <= 1.6 | row_wake | 0.7377 | 0.4106 | 0.5264 | 0.3689 | 0.7377 |
| row controller | wake, access well (ns) | <= 1.6 | row_wake | 0.8395 | 0.4305 | 0.5621 | 0.3708 | 0.8396 |
| row controller | release, driver well (ns) |  |  | (1.532) | (0.9869) | (1.284) | (0.979) | (1.532) |
| row controller | release, access well (ns) |  |  | (1.552) | (0.9931) | (1.29) | (0.9756) | (1.554) |
| row controller | power-up peak, access well (V) | <= 0.4 | no junction forward biased beyond 0.4 V during power-up | **0.6456 miss** | **0.6554 miss** | **0.4397 miss** | **0.4493 miss** | **0.6456 miss** |
| row controller | power-up peak, driver well (V) | <= 0.4 | no junction forward biased beyond 0.4 V during power-up | 0.3069 | 0.3092 | 0.2036 | 0.2082 | 0.3071 |
| row controller | access well after power-up (V) | -0.33 to -0.27 | startup (VRBB within 30 mV) | -0.3 | -0.3 | -0.3 | -0.3 | -0.3 |
| row controller | driver well after power-up (V) | -0.33 to -0.27 | startup (VRBB within 30 mV) | -0.3 | -0.3 | -0.3 | -0.3 | -0.3 |
| row controller | standby power (pW) | <= 125 | 5% of a baseline row, given at ff, 105 C, 1.62 V | (0.08221) | (0.09998) | 246.4 over | (288.8) | (0.08221) |
| decoder | predecode from AQ (ns) |  |  | (0.2067) | (0.1467) | (0.1466) | (0.1163) | (0.2067) |
| decoder | DEC_EN to RS (ns) | <= 0.3 | read budget, decoder to RS | 0.4622 over | 0.3088 over | 0.3289 over | 0.2565 | 0.4622 over |
| decoder | DEC_EN fall to RS fall (ns) |  |  | (0.4162) | (0.302) | (0.3172) | (0.2545) | (0.4162) |
| decoder | WL_EN to WL at 10% (ns) |  |  | (0.3787) | (0.2454) | (0.2624) | (0.1969) | (0.3787) |
| decoder | WL 10 to 90% (ns) | <= 0.3 | block target | 0.2052 | 0.141 | 0.1491 | 0.1241 | 0.2052 |
| decoder | WL_EN fall to WL below 10% (ns) |  |  | (0.479) | (0.3486) | (0.3719) | (0.2982) | (0.479) |
| decoder | idle word line peak (share of VDD) | <= 0.1 | no idle word line above 10% | 0.0005084 | 0.0005876 | 0.00102 | 0.001347 | 0.0005084 |
| column | write driver, BL below 0.1 V (ns) | <= 0.5 | block target | 0.2171 | 0.1738 | 0.2225 | 0.1891 | 0.2171 |
| column | write driver, BLB below 0.1 V (ns) | <= 0.5 | block target | 0.2178 | 0.1742 | 0.2231 | 0.1897 | 0.2178 |
| column | precharge, BL (ns) | <= 1.5 | block target | 0.6392 | 0.4582 | 0.4263 | 0.3579 | 0.6392 |
| column | precharge, BLB (ns) | <= 1.5 | block target | 0.6398 | 0.4583 | 0.4266 | 0.358 | 0.6398 |
| column | cell Q after writing 0 (V) | <= 0.1 x VDD | written, 10% of VDD | 3.042e-05 | 9.685e-05 | 0.0003156 | 0.0003357 | 3.042e-05 |
| column | cell Q after writing 1 (V) | >= 0.9 x VDD | written, 90% of VDD | 1.58 | 1.915 | 1.501 | 1.86 | 1.58 |
| column | write 0, WL to 90% (ns) | <= 3 | write_time | 0.7842 | 0.9971 | 1.219 | 1.244 | 0.7842 |
| column | write 1, WL to 90% (ns) | <= 3 | write_time | 0.8059 | 1.023 | 1.252 | 1.262 | 0.8059 |
| sense amplifier | 150 mV to Q rising (ns) | <= 0.6 | block target | 0.4708 | 0.2947 | 0.3789 | 0.2694 | 0.4708 |
| sense amplifier | 150 mV to Q falling (ns) | <= 0.6 | block target | 0.5075 | 0.3305 | 0.4124 | 0.3001 | 0.5075 |
| sense amplifier | 150 mV to Q rising again (ns) | <= 0.6 | block target | 0.4667 | 0.2917 | 0.3749 | 0.2668 | 0.4667 |
| sense amplifier | Q held high (V) | >= 0.9 x VDD | Q held | 1.62 | 1.98 | 1.62 | 1.98 | 1.62 |
| sense amplifier | Q held low (V) | <= 0.1 x VDD | Q held | -4.226e-08 | 9.962e-10 | 1.411e-08 | 1.339e-08 | -4.226e-08 |
| sense amplifier | Q held high at the end (V) | >= 0.9 x VDD | Q held | 1.62 | 1.98 | 1.62 | 1.98 | 1.62 |
| sense amplifier | offset sigma, 30 samples (mV) | <= 15 | block target | 9.297 | 10.01 | 11.75 | 12.35 | 9.297 |
| sense amplifier | offset, worst of 30 (mV) |  |  | (25.23) | (18.87) | (24.97) | (26.64) | (25.23) |
| sequencer | CLK to DEC_EN (ns) | <= 0.45 | read budget, clock gate and buffer | 0.5907 over | 0.3792 | 0.3973 | 0.3357 | 0.5907 over |
| sequencer | DEC_EN to WL_EN (ns) |  |  | (2.496) | (1.381) | (1.493) | (0.9558) | (2.496) |
| sequencer | PCH_N up to WE up (ns) | >= 0 | write drivers never on with precharge | 0.9215 | 0.4823 | 0.4731 | 0.3409 | 0.9215 |
| sequencer | WE down to PCH_N down (ns) | >= 0 | write drivers never on with precharge | 0.4771 | 0.3784 | 0.5032 | 0.3906 | 0.4771 |
| sequencer | WL_EN fall to DEC_EN fall (ns) |  |  | (0.6406) | (0.4152) | (0.6113) | (0.4129) | (0.6406) |
| sequencer | DEC_EN fall to latches open (ns) | >= 0 | latches closed until DEC_EN falls | 0.1055 | 0.03761 | 0.05578 | 0.03854 | 0.1055 |
| sequencer | latch gate peak (share of VDD) | >= 0.9 | latches open fully | 1 | 1.008 | 1.006 | 1.012 | 1 |
| sequencer | SAE in writes (share of VDD) | <= 0.1 | no SAE in a write | 1.127e-05 | 8.002e-06 | 9.977e-06 | 1.051e-05 | 1.127e-05 |
| sequencer | CLK to SAE (ns) |  |  | (4.214) | (2.371) | (2.5) | (1.738) | (4.214) |
| access sequence | wells to WL 10%, driver well (ns) | >= 0 | wells settled before WL reaches 10% | 1.675 | 0.9075 | 0.9003 | 0.5274 | 1.675 |
| access sequence | wells to WL 10%, access well (ns) | >= 0 | wells settled before WL reaches 10% | 1.573 | 0.8876 | 0.8647 | 0.5255 | 1.573 |
| access sequence | WL below 10% to RS fall (ns) | >= 0 | WL below 10% before RS falls | 0.5777 | 0.3686 | 0.5566 | 0.3691 | 0.5777 |
| access sequence | WL below 10% to PCH_N fall (ns) | >= 0 | WL below 10% before precharge | 0.3983 | 0.2436 | 0.4394 | 0.2775 | 0.3983 |
| access sequence | predecode settled to DEC_EN (ns) | >= 0 | address settled before DEC_EN | 0.8344 | 0.8787 | 0.972 | 1.002 | 0.8344 |
| access sequence | read access, Q rising (ns) | <= 5 | read_access, 150 mV split assumed | 4.684 | 2.666 | 2.879 | 2.007 | 4.684 |
| access sequence | read access, Q falling (ns) | <= 5 | read_access, 150 mV split assumed | 4.721 | 2.702 | 2.913 | 2.038 | 4.721 |
| access sequence | SAE high after Q rising (ns) | >= 0 | Q resolved before SAE falls | 0.6171 | 2.396 | 2.203 | 2.967 | 0.6171 |
| access sequence | SAE high after Q falling (ns) | >= 0 | Q resolved before SAE falls | 0.5804 | 2.361 | 2.17 | 2.936 | 0.5804 |

The R and C crossings move almost nothing, because the only kit passives in these decks are the MIM
capacitors on the bias rails. The well resistor, the word-line wire and the bitline wire are plain
elements at their estimates. The well resistor is 420 Ohm from 3 kOhm per square, while the kit's
res_iso_pw gives about 560 Ohm for the same stripes at nominal and about 710 Ohm at high resistance
(3816 and 4850 Ohm per square, its 0.52 um end correction and its body term with the deep n-well at
VDD). With 711 Ohm the controller's wake grew by 15 ps at ss_cold_low (0.863 ns) and by 19 ps at
ff_rc_high (0.495 ns), from copies of the crossing decks of rowctl_access.sp with only that resistor
changed. The well's RC is about 70 ps against a wake near 1 ns, so the resistor's corner does not matter.

The hold and read rows take the mean less 3 sigma of 30 samples, which the nominal cell above does not
give. Those were run at the two crossings that no sign-off corner covers, with
`signoff sim signoff/plumwell.toml hold --corner ff --at temp=105 --at vdd=1.62` and the like: hold SNM
554.8 mV and read SNM 193.4 mV at ff, 105 C, 1.62 V, and 705.1 mV and 374.2 mV at ss, -40 C, 1.98 V
(schematic).

Not run at the crossings: the bitline split at SAE and every whole-macro figure (function, access, write,
power and power-up of the whole array), which need runs of 2.6 GB; the sf and fs corners, which are
sign-off corners; power-up orders other than VDD first; and an address that changes while CLK is high,
which belongs to the sequencer's own bench.

**The access well rises to 0.65 V while VDD ramps.** The row controller's power-up deck
(benches/blocks/rowctl_standby.sp, VDD first, then VFBB, then VRBB, 100 ns each) peaks at 0.646 V at
ss_cold_low, 0.655 V at ss_cold_high, 0.440 V at ff_hot_low and 0.449 V at ff_rc_high (0.660, 0.669,
0.442 and 0.453 V before the well switches became single fingers). The Plumwell design
review, among its cases worked through, has no junction forward biased by more than 0.4 V in any power-up
order, and the crossing table holds both wells to that. The wells are
held only by the standby switches, whose gate STG comes from a NOR of thick-oxide PMOS. STG stays low until
VDD passes about 1.2 V at ss, -40 C, and until then the access well follows VDD through its junctions (0.54 V
at VDD = 0.98 V, then back to 0 V once STG rises at 1.31 V; a copy of the ss_cold_low deck that wrote
these nodes out). The controller before the last redesign had a 20 um VFBB switch and a 6 um standby
switch on the access well, whose larger drain capacitance held it to 0.463 V at ss_cold_low and 0.289 V
at ff_hot_low in the same decks. The deck leaves the well load out, so it lacks the deep n-well junction.
With the well loads added between the outputs and the cell bodies, the access well reached 1.058 V and
the driver well 0.774 V at ss_cold_low (0.932 V and 0.772 V with the earlier controller); the real cells
would clamp the wells earlier through their n+ diffusions at VSS, with forward current into them. The
case is kept by the power-up bench, which now judges both wells' peaks over every ramp of the whole macro
(powerup_access_well_peak and powerup_driver_well_peak rows, listed as pending, see the rows from the review
below).

**The controller's standby power is over its budget at ff, 105 C, 1.62 V.** It draws 246.4 pW against the
125 pW (5% of a baseline row) that the architecture gives one controller there, and 288.8 pW at
ff_rc_high (rowctl_standby.sp in `make crossings`, VRBB -0.3 V; 182.5 and 219.3 pW at VRBB -0.23 V). The earlier controller drew 951 pW at ff_hot_low in the
same deck, so the redesign cut it by a factor of five.

**Two budget lines of the read path are over at ss, -40 C, 1.62 V.** DEC_EN to RS takes 0.462 ns against
0.3 ns, because DEC_EN passes two local buffers, the row NAND and the RS inverter, and CLK to DEC_EN takes
0.591 ns against 0.45 ns. DEC_EN to RS is also just over at ss_cold_high (0.302 ns) and ff_hot_low
(0.323 ns), and CLK to DEC_EN holds at the other crossings. The read access that they feed came to
4.72 ns by the block estimate (Q falling) against 5 ns. They were left as they are, because the total
holds and a faster row select moves every whole-macro figure.

**Four block decks gave wrong or no figures.** rowctl_access.sp stopped with "unknown subckt" for the
well diode, because it had not been given build/plumwell_pw2dn.spice when the diode was typed out from
the kit; it now includes it. column_timing.sp and sense_timing.sp printed times in seconds under names
ending in _ns, so a 0.47 ns resolve read as 4.7e-10; they now print nanoseconds, and the crossing script
refuses an _ns figure below 1 fs. sequencer_timing.sp took its figures from .meas lines, which ngspice
evaluates a second time after the .control block, and every param measure failed on that second pass;
its measures now run inside the .control block. The column deck also now carries the real bitcell instead
of a stand-in, so it gives the write time.
## Rows from the review of the first landed macro

**The access well passes 0.45 V as the word line rises.** The well_peak rows read 0.462 V at ss, -40 C,
0.460 V at ss, 105 C and 0.457 V at fs, -40 C against 0.45 V (`signoff sim signoff/plumwell.toml access
--corner ss` and `--corner fs --at temp=-40`, schematic). The addressed row's PWA sits at VFBB (0.397 V inside
the macro) and jumps by about 65 mV within 0.1 ns of the word line passing 50%, then falls back in 0.3 ns. The
word line's edge couples through the gate-to-body capacitance of the row's 32 access devices, and the well's
way back to VFBB (420 Ohm of well and the VFBB switch) is too slow to hold it. Idle wells stay below -0.19 V and
the driver well below 27 mV. The fix lies in the row controller (a wider VFBB switch), the drawn row (more
well taps), the rail level, or a slower word-line edge, which costs read access. The rail level was the one taken (see bias rails), and the rows
are met with VFBB at 0.33 V.

**Thin-oxide devices see more than 1.98 V across floating stack nodes.** The device-voltage rows read
2.408 V at ss, -40 C, 2.209 V at ss, 105 C and 2.113 V at fs, -40 C on the access bench, and 2.290 V at ff on
the power-up bench (same runs, and `signoff sim signoff/plumwell.toml powerup --corner ff`). No node that a
driven gate sets leaves the rails by more than a few tens of millivolts. Three things add up on the inner
nodes of series stacks whose devices are both off:
- The kit's standard-cell netlists give no junction areas, so those nodes carry neither junction capacitance
  nor a junction diode. The gate overlap capacitance bootstraps them. In a scratch copy of the access deck at
  ss, -40 C with `.option chgtol=1e-16`, the PMOS stack of sky130_fd_sc_hd__nor3b_1 reached 2.12 V and the
  NMOS stack of sky130_fd_sc_hd__and3_1 -0.48 V, with VDD at 1.62 V. At ff the latches' clock inverters
  overshoot VDD by 0.19 V when CLK rises.
- Our own predecoder NAND2, whose stack node has its junction, is pulled to -0.39 V by its inputs' edges at
  ss, -40 C, which puts 2.01 V across its upper device.
- With the default charge tolerance (1e-14 C) the time step is not limited on nodes of a few femtofarads, and
  the trapezoidal rule overshoots there. The row-0 match NAND's stack node jumped from 0.52 V to 2.22 V in
  one 100 ps step and then floated at 2.24 V, because both of its devices were off.

The device list is taken from the netlist that ran, so a standard-cell netlist with junction areas (the
routed sequencer with its extraction) will remove the first part. The rows stay open.

**The access bench's timing depends on the charge tolerance.** The same scratch copy with
`.option chgtol=1e-16` read in 4.05 ns instead of 4.46 ns at ss, -40 C (WL_EN 2.74 ns after CLK instead of
3.09 ns), and took 3 min 57 s instead of 2 min 2 s. With `.option method=gear` it read in 4.22 ns in the same
time as the default. The delay cells' inner nodes are the ones that the default tolerance leaves unchecked.
The sign-off decks keep the default, which reads slow, so read_access is not flattered.

**During power-up the wells follow VDD until the controller can hold them.** With every supply ramped in
100 ns, the power-up bench reads an access-well peak of 0.776 V at tt, 0.957 V at ss, 0.603 V at ff and
0.890 V at sf, and a driver-well peak of 584, 727, 412 and 670 mV (`signoff sim signoff/plumwell.toml
powerup --corner C`, schematic). The peaks come while VDD is below about 1 V, in the orders where VDD comes up
before VRBB. Each p-well is coupled to its deep n-well, which is VDD, by about 100 fF of junction, and until
VDD gives the controller's thick-oxide switches enough gate drive, nothing holds the well but junction
leakage of a few picoamperes. A slower ramp does not help much. A scratch copy of the tt deck with 10 us ramps
(order 1 only) still read 0.587 V and 435 mV at VDD = 0.76 V, and a block deck of one controller, its well
loads and a row with VDD ramped in 10 us showed the access well at 0.86 of VDD at 45 mV and 0.77 of VDD at
0.76 V, while at a fixed VDD of 0.5 V the same wells sit within 0.2 mV of VSS. The fix belongs in the row
controller: a well clamp that conducts while VDD is low, since a thick-oxide switch cannot. The rows stay open.

**The word lines float at low VDD.** The same runs read word-line peaks of 13.9% (tt), 22.4% (ss), 9.6% (ff)
and 17.7% (sf) of the final VDD, each while VDD was between 0.45 and 0.9 V, with RSTN low. Below the devices'
thresholds the decoder's NAND outputs do not hold, so the word-line driver's PMOS is not fully off. No data is
held before the first power-up, so this is a limit of the row rather than a hazard to data, but the row is not
eased. The word-line keepers of the power-up clamps below now meet it.

On the extracted row with VRBB at -0.3 V the same peaks read 0.736, 0.800, 0.556, 0.782 and 0.671 V for the
access well, 588, 730, 425, 700 and 452 mV for the driver well, and 27.6%, 37.2%, 16.9%, 31.1% and 25.2% of VDD
for the word lines at tt, ss, ff, sf and fs (`signoff run signoff/plumwell.toml` on commit 0398919). The
crossing runs point the same way: no thick-oxide device conducts below about 1 V of VDD, and a thin one that
could hold the wells there would either leak in standby or see more than 1.98 V. A resistor from each well to
VRBB would hold them without any standby current, but only against a ramp of 10 us or slower and at hundreds of
kOhm, so it was not drawn. The power-up peak rows stay open.

## Thin-oxide device voltage

This section covers the device-voltage rows of the access and power-up benches (largest |Vgs|, |Vgd| or |Vds|
of any thin-oxide device, at most 1.98 V). Unless a line says otherwise, every figure comes from `signoff sim
signoff/plumwell.toml BENCH --corner C -j 1` with the extracted row, on the commit named in its table, and the
device and node that set it were read from the run's own node table (access_nodes.raw, powerup*_nodes.raw)
with the device list that the bench's post step uses.

**What set the figures.** On commit b0f44ec the three access corners read 2.533 V (ss, -40 C), 2.255 V (ss, 105 C) and 2.530 V (fs,
-40 C), and the power-up bench 1.991 V at tt and 2.394 V at ff. Each figure has its own cause.

| Run | Device that sets it | Node |
|---|---|---|
| access, ss, -40 C | XMNB of the row-0 match NAND2 (xdec.xrow0.xmatch) | stack node at 2.533 V, PA0 high and PB0 low |
| access, ss, 105 C | PMOS of the latches' reset OR3 (or3_1) | stack node at 2.260 V next to RSTN's device |
| access, fs, -40 C | input NMOS of the WEN latch (dlrtp_1) | node a_465_47# at 2.530 V |
| power-up, tt | PMOS of the release buffer | release tap at -0.191 V as CLK rises at 600 ns |
| power-up, ff | a cell of the extracted row (xarray.xrow5) | storage node at 2.371 V with VDD at 1.98 V |

Below the first figure, every corner had a queue of devices over 1.98 V. At ss, -40 C they were the
predecoder NAND2 (2.113 V, stack node at -0.42 V), the row-0 select inverter (2.106 V), three gates of the
sequencer (write AND3 2.094 V, reset OR3 2.076 V, sense NAND2 2.074 V), the column write drivers (2.013 V,
node NBL at -0.33 V) and the input latches (1.991 V).

Two kinds of cause are mixed in these figures. Some are real coupling. A stack node between two off devices
has nothing but the devices' overlap capacitance, and in the kit's standard-cell netlists no junction at all,
so a falling gate next to it pulls it below VSS, or a rising one pushes it above VDD. Others are numerical.
The time step of the access bench runs at its 100 ps ceiling through the address change, because with the
default charge tolerance the step control does not see nodes of a few femtofarads. The trapezoidal rule then
leaves a floating node at a wrong voltage. The row-0 match node jumped from 0.52 V to 2.52 V in one 96 ps
step (29.87 ns), with both of its devices off, and stayed there for 20 ns. The same happened to the WEN
latch's input node at fs, -40 C on 93328b0 (0.40 V to 2.23 V in one 92 ps step at 9.24 ns, with no input
moving). In the power-up run at ff, a cell of the extracted row sat balanced at 0.75 V on both sides for
280 ns after power-up, its two nodes trading a few millivolts at every 10 ns step, and it resolved with one
step to 2.36 V (supply order 1; the 2.371 V of order 2 is the same event in another cell).

A scratch copy of the access deck at ss, -40 C with `.option chgtol=1e-16` (the sign-off run folder copied
to /tmp and run by ngspice alone, 5 min 50 s against 2 min 31 s) shows which figures survive a tighter step
control. The largest voltage of each block:

| Block | b0f44ec, default tolerance | b0f44ec, chgtol 1e-16 | 2dbd915, chgtol 1e-16 |
|---|---|---|---|
| decoder | 2.533 V (row-0 match node) | 2.027 V (predecoder NAND2 node at -0.4 V) | 1.847 V |
| sequencer's logic gates | 2.094 V (write AND3) | 2.116 V (write AND3) | 2.031 V (sense NOR) |
| input latches | 1.991 V | 2.018 V (WEN latch), 2.000 V | 2.018 V (WEN latch), 2.000 V |
| clock gate | below 1.95 V | 2.021 V | 2.018 V |
| column | 2.013 V | below 1.9 V | 1.893 V |

So the row-0 match figure and the column figure at ss, -40 C are artefacts of the step control, while the
predecoder, the sequencer's stacks and the latches see real coupling on nodes without junctions. The sign-off
decks keep the default tolerance.

Our decoder devices already carry their diffusion geometry (as, ad, ps and pd, with the shared stack
diffusion split between the two devices), so there was no schematic completeness fix to make in the decoder.

**Design attempts.** 
Each attempt was measured with `signoff sim signoff/plumwell.toml access --corner ss --at temp=-40`, `--at
temp=105` and `--corner fs --at temp=-40`. The table gives the row's figure and, for each block, the
largest voltage on its devices in the same run.

| Commit | Change | Corner | Row figure | Decoder | Sequencer | Column | read_ns | split at SAE |
|---|---|---|---|---|---|---|---|---|
| b0f44ec | none | ss, -40 C | 2.533 | 2.533 | 2.094 | 2.013 | 4.634 | 411.3 mV |
| | | ss, 105 C | 2.255 | 1.998 | 2.255 | 1.924 | 4.334 | 336.3 mV |
| | | fs, -40 C | 2.530 | 2.222 | 2.530 | 2.044 | 3.707 | 323.5 mV |
| 93328b0 | 1: held stack node in the decoder's NAND2s | ss, -40 C | 2.094 | 1.919 | 2.094 | 2.010 | 4.634 | 411.3 mV |
| | | ss, 105 C | 2.255 | 1.827 | 2.255 | 1.924 | 4.334 | 337.4 mV |
| | | fs, -40 C | 2.530 | 1.846 | 2.530 | 2.044 | 3.706 | 320.4 mV |
| 7592c07 | 2: pin order of four sequencer gates | ss, -40 C | 2.044 | 1.998 | 2.008 | 2.044 | 4.493 | 413.3 mV |
| | | ss, 105 C | 2.021 | 1.855 | 2.021 | 1.934 | 4.214 | 338.0 mV |
| | | fs, -40 C | 2.088 | 1.926 | 2.088 | 2.046 | 3.572 | 301.3 mV |
| ffc758f | 3: pass-gate predecoder, wake-up ANDs and sense NOR reordered | ss, -40 C | 2.059 | 1.999 | 2.059 | 2.026 | 4.592 | 393.2 mV |
| | | ss, 105 C | 2.036 | 1.806 | 2.036 | 1.943 | 4.291 | 288.2 mV |
| | | fs, -40 C | 2.061 | 1.871 | 2.007 | 2.061 | 3.562 | 279.4 mV |
| 2dbd915 | kept: 1, 2 and the wake-up ANDs of 3 | ss, -40 C | 2.069 | 1.9805 | 2.069 | 1.973 | 4.478 | 395.9 mV |
| | | ss, 105 C | 2.000 | 1.819 | 2.000 | 1.942 | 4.281 | 343.4 mV |
| | | fs, -40 C | 2.554 | 1.948 | 2.554 | 2.063 | 3.542 | 267.9 mV |

**Attempt 1, a held stack node in the predecoder and row-match NAND2s (93328b0).** Both inputs of these
gates can fall together on an address change, which leaves the node between the two NMOS floating. A minimum
PMOS from VDD to the stack node, driven by the lower input, makes the node the output of an inverter on that
input, so it is never left floating. The NAND2s of the row select and the word line keep the plain gate,
because their late input (DEC_EN, WL_EN) already sits next to VSS, and a holding device there would slow the
word line. The decoder's largest voltage fell from 2.533, 1.998 and 2.222 V to 1.919, 1.827 and 1.846 V, and
the read did not move. The row figure then came from the sequencer. Kept.

**Attempt 2, the pin order of four sequencer gates (7592c07).** In an NMOS stack the input that falls first
must sit next to VSS and the one that falls last next to the output. Otherwise the node above the lower
device sits at VSS with the upper device already off, and the lower gate's falling edge pulls it below VSS.
In a PMOS stack the device that turns off last must sit next to the output. The RTL now instantiates these
gates with the pin order set, and the flow keeps them (flow's kept cells):

- The sense NAND2 takes the sense tap on A and the gated clock on B.
- The write AND3 takes PCH_N on A, the gated clock on B and the write request on C. The request is low
  through a read, so the nodes above it never sit at VSS.
- The latches' reset, RSTN OR the internal DEC_EN, reduces to RSTN OR the late release tap, since the gated
  clock is low while RSTN is. It is now one or2_4 with RSTN on the PMOS at the rail.
- The latches' NOR takes the release tap on A and CLK on B, for the power-up figure below.

The flow reads 0 violations, a setup slack of 0.00 ns and a hold slack of 0.124 ns (`make sequencer-routed`),
and the sequencer and sequencer_reset benches read 0 (failures_slow_sdf = 354, as on b0f44ec). The three
gates fell out of the list. The row figures fell to 2.044, 2.021 and 2.088 V. Kept.

**Attempt 3, a pass-gate predecoder, the wake-up ANDs and the sense NOR (ffc758f).** Attempt 1 left the
predecoder's stack node at -0.38 V at ss, -40 C (holder at 1.998 V), when both address bits fall together.
Each predecoder output became a transmission gate that passes the complement of one bit under the other,
with a PMOS that holds the output high while the gating bit is low, so the gate has no inner node. The five
wake-up ANDs took the tap on A and the gated clock on B (the AND of the fourth stage had read 2.070 V at fs,
-40 C), and the sense NOR took the write request on the PMOS at the rail. The predecoder's own devices fell
below 1.85 V, but its outputs reached the row-match gates with more skew (the predecode took 0.397 ns instead
of 0.211 ns, ngspice on benches/blocks/decoder_timing.sp at ss, -40 C, with the decoders of ffc758f and
7592c07), and the match output of row 0 glitched on an address change
to -0.38 V, so the decoder still read 1.999 V. The NOR's other order fails as well. The write request rises
while the sense NAND's output is high, and the stack node then rose to 2.02 V at ss, 105 C, as it did on the
sense edge during a write in the old order. The wake-up ANDs left the list at fs. We kept the wake-up ANDs
and reverted the predecoder and the NOR (2dbd915).

**Why the access rows stay out of reach.** On the kept circuit the figures that remain over 1.98 V come from
places that our files do not reach:

- the insides of the kit's latches (dlrtp, up to 2.069 V at ss, -40 C, and the artefact of 2.554 V at fs,
  -40 C), its clock gate (dlclkp_2, 2.057 V) and its first delay cell (2.005 V), all on nodes that the kit's
  netlists give no junction;
- the sense NOR, 2.000 V at ss, 105 C and 2.022 V at fs, -40 C, which fails in either pin order;
- the column write driver, 2.063 V at fs, -40 C, whose node NBL, between the WE device and the data device,
  is pulled below VSS when the data device turns off after WE;
- the decoder's row-match node, 1.9805 V at ss, -40 C, 0.5 mV over, when both predecode lines fall together.

The same scratch tolerance on the kept circuit at fs, -40 C (copy of the sign-off run of 2dbd915 with
`.option chgtol=1e-16`) reads 2.051 V, set by the sense NOR, then 2.025 V in the clock gate, 2.014 V in the
WEN latch and 2.002 V in the other latches. The decoder reads 1.841 V and the column 1.905 V there, so the
2.554 V latch figure and the 2.063 V column figure of the sign-off run are step-control artefacts, and what
remains with a tight step is the standard cells' coupling on nodes without junctions. The sense NOR could
still be rebuilt as a NAND3 of the sense tap, the gated clock and the inverted write request (in that order
from the output) and an inverter, which leaves no stack node at a rail between two off devices in either a
read or a write. It was not tried.

The decoder and the sequencer's other gates have nothing left to reorder. What remains needs the standard
cells' junctions in the netlist that runs, a tighter charge tolerance in the decks, or a change in the
column. The rows stay open.

**Power-up.**

| Commit | tt | ff | ss | sf | fs |
|---|---|---|---|---|---|
| 393906e | 1.991 | 2.226 | 1.879 | 1.755 | 1.847 |
| b0f44ec | 1.991 | 2.394 | | | |
| 93328b0, attempt 1 | 1.9908 | 2.3941 | 1.8786 | 1.755 | 1.847 |
| 7592c07, attempt 2 | 1.940 | 2.0864 | 1.873 | 1.7577 | 1.734 |
| ffc758f, attempt 3 | 1.9405 | 2.3881 | 1.871 | 1.7582 | 1.7341 |
| 2dbd915, kept | 1.9405 | 2.103 | 1.871 | 1.758 | 1.734 |

(`signoff sim signoff/plumwell.toml powerup --corner C`, extracted row. The attempts' rows were run on
copies of their commits.) At ff the figure swings between 2.09 and 2.39 V from run to run of the same kind
of circuit, because it depends on whether a balanced cell of the array resolves within one 10 ns step.

As CLK rises at 600 ns with RSTN low, the latches' NOR pulls its output down, and on the B pin the release
tap followed through both the PMOS and the NMOS overlap to -0.19 V at tt and -0.25 V at ff. On the A pin the
tap couples through the NMOS only, and it dips by 46 mV at ff. The tt figure is now met (1.9405 V, set by
an inner node of the clock gate). Each of the three attempts was measured at all five corners, and the kept
circuit meets the row at every corner except ff.

At ff the supply is 1.98 V, equal to the limit, so any node that leaves the rails by a millivolt fails the
row. On 2dbd915 the ff run reads 2.103 V at the latches' clock node (latch_open rises to 2.033 V and the
latches' inner clock node rings between -0.12 V and +0.08 V from step to step as CLK rises), 2.088 V at the
NOR's output, which now takes CLK's full overlap, 2.006 V at a cell of the extracted row, and between 1.980
and 1.985 V on devices of the decoder, the column, the sense amplifiers and the replica. The powerup deck
steps by up to 10 ns, and every block of the macro shows a few millivolts of trapezoidal ringing. The ff
figure cannot be met by the decoder and the sequencer alone.

**Other benches on the kept circuit (2dbd915).**

| Bench | Figure | Before |
|---|---|---|
| access_safe, ss, -40 C | read 4.778 ns | 4.935 ns (c16e0a5) |
| sequencer, sequencer_reset | 0 and 0 | 0 and 0 |
| sequencer_flow | 0 violations, setup 0.00 ns, hold 0.1248 ns | 0, 0.00 ns, 0.134 ns (c16e0a5) |
| access, ss, -40 C | WL_EN 3.101 ns, SAE 3.828 ns after CLK | 3.203 ns, 3.963 ns (b0f44ec) |
| macro, ff | 0 errors | 0 |
| macro, ss | 0 errors | 0 |
| write, ss | 0.618 ns, 0 wrong bits read back | 0.625 ns (393906e) |
| power, tt | 336.4 uW, 0 wrong bits | 340.9 uW (393906e) |
| model, ss | model within 0.36% of the transistors' 4.478 ns | 1.83% (c16e0a5) |

The read got faster at every corner (4.478 ns against 4.634 ns at ss, -40 C). The wake-up ANDs now switch
through their upper NMOS, and the flow sized the latches differently, so WL_EN comes 0.10 ns earlier at ss and
0.17 ns earlier at fs, -40 C. The wells still settle 1.3 ns before the word line reaches 10% at ss, -40 C
(wells_in_order 0, driver well 0.53 mV at WL 10%).

### A tighter charge tolerance in the decks

The access and power-up decks were run with `.option chgtol=1e-16` from scripts/make_benches.py, with 1e-15
at two points, and as they are (default 1e-14), all on the circuit of commit 5d5c769. The wall times are from
`/usr/bin/time -v` around `signoff sim signoff/plumwell.toml BENCH --corner C -j 1`, with one other run of
ours and the other work on the machine beside it.

| Bench, corner | Default: figure | wall | chgtol 1e-15: figure | wall | chgtol 1e-16: figure | wall |
|---|---|---|---|---|---|---|
| access, ss, -40 C | 2.0691 V | 3:25 | | | 2.0282 V | 8:32 (+150%) |
| access, ss, 105 C | 2.0004 V | 3:41 | | | 2.0275 V | 7:50 (+113%) |
| access, fs, -40 C | 2.6112 V | 5:10 | 2.0489 V | 8:13 (+59%) | 2.0510 V | 9:39 (+87%) |
| powerup, tt | 1.9405 V | 4:02 | | | 1.9554 V | 6:00 (+49%) |
| powerup, ss | 1.8712 V | 5:00 | | | 1.8771 V | 7:35 (+52%) |
| powerup, ff | 2.1028 V | 3:15 | 2.0877 V | 4:46 (+47%) | 2.1067 V | 5:07 (+58%) |
| powerup, sf | 1.7583 V | 4:49 | | | 1.8352 V | 5:10 (+7%) |
| powerup, fs | 1.7341 V | 3:50 | | | 1.7726 V | 3:57 (+3%) |

The standby bench is an operating point, which the charge tolerance does not touch. With the clamp it reads
exactly the supply (1.62 V and 1.98 V) at every corner at 105 C, so standby_device_voltage is met.

At 1e-16 the access bench takes 87% to 150% longer, and the power-up bench 49% to 58% longer at tt, ss
and ff (7% and 3% at sf and fs). Even 1e-15 costs 47% to 59%. That is far more than the 30% that CI can
give it, so the tolerance is not kept in the decks. It also moves figures that rows judge. At fs, -40 C
WL_EN comes 0.23 ns earlier, the read 0.34 ns earlier, and the bitline split at SAE falls from 260 mV to
182 mV. At ss the power-up word line peaks at 8.25% instead of 6.80%, and the access well at 0.219 V
instead of 0.205 V.

### What the tighter tolerance leaves

The figures below are from the runs at chgtol 1e-16 in the table above. The device and node that set each
were read from the run's own node table with the bench's device list.

| Row | Point | Figure | Device and node that set it |
|---|---|---|---|
| access_device_voltage | ss, -40 C | 2.028 V | sense NOR (X_5_, nor2_1): its PMOS stack node at 2.029 V as the sense output falls |
| access_device_voltage | ss, 105 C | 2.0275 V | clock gate (dlclkp_2): inner node a_601_413# at 2.030 V, 9.4 ns, as CLK rises |
| access_device_voltage_fs_cold | fs, -40 C | 2.051 V | sense NOR, the same node at 2.052 V |
| powerup_device_voltage | ff | 2.107 V | WEN latch (dlrtp_1): inner clock node a_193_47# at 2.107 V as CLK rises at 600 ns |
| powerup_device_voltage | tt, ss, sf, fs | 1.955, 1.877, 1.835, 1.773 V | met |
| standby_device_voltage | every corner, 105 C | 1.62 and 1.98 V | met (the supply itself) |

Behind the first device of each access run stand more of the same kind, all in the sequencer. At ss,
-40 C they are the TRIM mux2i (X_3_, an inner node at -0.293 V as its output rises, 2.021 V), the clock
gate (2.018 V), the WEN latch (2.017 V) and the data latches (2.000 V). At fs, -40 C the same cells read
2.045, 2.025, 2.014 and 2.003 V, and the wake-up nor2b 2.011 V. At ss, 105 C only the clock gate and the
WEN latch (2.008 V) are over 1.98 V. The decoder (1.846 to 1.850 V), the column (1.884 to 1.906 V), the
array, the sense amplifiers and the replica stay below 1.91 V at all three points. In the power-up run at ff
every input latch reads 2.100 V on the same inner clock node at the same instant, because latch_open, from
its buf_8, falls fast as CLK rises. There the supply is the limit itself, and the column, the decoder, the
array, the sense amplifiers and the replica also reach 1.980 to 1.986 V.

So the tighter tolerance removes the one-step jumps (the WEN latch's 2.611 V at fs, -40 C) but meets no
further row. Which design changes could move the rest:

- The sense NOR can be rebuilt as a NAND3 of the sense tap, the gated clock and the inverted write request
  with an inverter, as the thin-oxide section proposes. That removes 2.028 and 2.051 V, but the next device
  at both cold points is over 1.98 V.
- The TRIM mux2i could become a gate whose stack nodes are held, since TRIM is static. Not tried.
- The clock gate and the latches are the kit's cells, whose netlists give their inner nodes no junction.
  Only another cell, a slower edge on CLK and latch_open (a smaller buffer than buf_8), or the cells'
  junctions in the netlist (the sequencer extracted from its routed layout) can move them, and the clock
  gate alone keeps both access rows missed.
- At ff in the power-up bench any node that leaves the rails by a few millivolts fails, since VDD is
  1.98 V. We see no design change that meets that row.

The access bench now runs at a 25 ps step (access time step, below). There it reads 2.019 V at ss, -40 C and
2.041 V at fs, -40 C on the merged circuit, so the finer step removes the one-step jump at fs, -40 C as the
tighter tolerance did, and both rows stay missed by the same sequencer cells (`signoff sim
signoff/plumwell.toml access --corner ss --at temp=-40` and `--corner fs --at temp=-40` on commit 86ff9a7,
extracted row).

## Power-up clamps

This section covers the power-up peak rows (powerup_access_well_peak, powerup_driver_well_peak and
powerup_word_line_peak).

### What floats and why

While VDD ramps, each p-well follows its deep n-well (VDD) through about 100 fF of junction, and the
decoder's word lines sit between the rails because no thin device has gate drive yet. In the power-up bench
on commit b0f44ec at tt (extracted row) the access wells, the driver wells and every word line track about
0.85, 0.72 and 0.73 of VDD until VDD reaches 0.8 to 1 V, when the decoder resolves and the controllers'
thick switches start to conduct. The figures of the unchanged macro are below. The b0f44ec run at tt reads
0.727 V, 593 mV and 28.1%.

| Corner | Access well | Driver well | Word line |
|---|---|---|---|
| tt | 0.732 V | 602 mV | 28.2% |
| ss | 0.807 V | 728 mV | 37.4% |
| ff | 0.628 V | 435 mV | 17.8% |
| sf | 0.780 V | 698 mV | 31.1% |
| fs | 0.712 V | 453 mV | 25.5% |

`signoff sim signoff/plumwell.toml powerup --corner C`, extracted row, commit 393906e (tt also on b0f44ec).

No device that takes its gate drive from VDD can hold a well near the rail early in the ramp. A driver
well is above 30 mV once VDD passes about 40 mV, where even a native device gated at VDD carries tens of
nanoamperes against the microampere or so that the junction feeds it. We therefore use native NMOS
(nfet_05v0_nvt, on the substrate), which conduct microamperes from about 0.15 V of gate drive, gated by one power-on node PON per array. PON is coupled to VDD by a
15 um x 15 um MIM capacitor and pulled to VRBB by a thick NMOS whose gate is VDD, so it follows VDD at
about 0.8 while no thick device conducts and sits at VRBB once VDD is up. Off, it draws nothing. PON is
spice/plumwell_poweron.sp, one per array. The attempts put their per-row devices in
spice/plumwell_wellclamp.sp, and the kept keeper is spice/plumwell_wlkeeper.sp. The array instantiates
them (scripts/make_netlists.py), and the drawn row is unchanged.

Each word line gets a native keeper to VSS with its gate on PON. Once PON is at VRBB its gate is 0.3 V
below its source, so it does not fight the driver in an access and draws nothing in standby. Its drain and
overlap still load the word line a little (see the bitline split below).

### Attempt 1: native clamps on both wells and the word lines

Clamps of 0.5 um / 0.9 um from PWA and PWD to VRBB, keepers of 1 um / 0.9 um, PON pull-down 2 um / 0.5 um
(commit 0adea7e).

| Corner | Access well | Driver well | Word line |
|---|---|---|---|
| tt | 0.145 V | 141.6 mV | 3.78% |
| ss | 0.200 V | 190.8 mV | 7.03% |
| ff | 0.099 V | 100.5 mV | 1.57% |
| sf | 0.257 V | 161.9 mV | 4.23% |
| fs | 0.170 V | 164.1 mV | 3.76% |

`signoff sim signoff/plumwell.toml powerup --corner C -j 1`, extracted row, commit 0adea7e. startup stays at
0 rows forward at every corner, and powerup_device_voltage does not move (tt 1.991 V, ff 2.226 V).

The access well and word line rows are met at every corner. The driver well row is not, for two reasons.
Before the natives conduct (VDD below about 0.3 V) the driver well has already coupled up by 100 to 190 mV.
And in the orders where VDD comes before VRBB, VRBB itself rises to 63 to 100 mV through its 1 kOhm feed,
because the displacement current of every well junction tied to it flows there. The unchanged macro shows the
same rise (80 mV at tt) once the controllers tie the wells to VRBB at about 1.1 V of VDD. Any well on VRBB
follows it. At sf the access well peaked at 0.257 V at 1.33 V of VDD, in a gap of about 10 ns between PON
falling and the controllers' standby switches turning on.

The attempt costs two other rows, so it was taken out:

| Row, bench | b0f44ec | Attempt 1 |
|---|---|---|
| reverse_rail_dip_fastest, macro ff | 39.455 mV | 40.113 mV (missed) |
| forward_rail_dip_fastest, macro ff | 8.496 mV | 8.877 mV |
| standby_leakage_ratio, ff, 1.62 / 1.98 V | 0.492 / 0.451 | 0.546 / 0.484 |
| standby_leakage_ratio, tt, 1.62 / 1.98 V | 0.922 / 0.802 | 1.116 / 0.930 |
| VRBB standby power, tt, 1.62 V | 2.17 nW | 4.17 nW |
| read_access, ss, -40 / 105 C | 4.6339 / 4.3335 ns | 4.6328 / 4.3328 ns |
| well_peak, ss, -40 / 105 C | 0.4469 / 0.4479 V | 0.4453 / 0.4457 V |
| driver_well_at_wl10, ss, -40 / 105 C | 1.139 / 0.654 mV | 1.129 / 0.333 mV |
| access_well_at_wl10, ss, -40 / 105 C | 0.3384 / 0.3243 V | 0.3382 / 0.3231 V |
| bitline split at SAE, ss, -40 / 105 C | 411.3 / 336.3 mV | 400.2 / 328.5 mV |
| average_power, power tt | 340.50 uW | 341.39 uW |
| reverse / forward rail dip, power tt | 17.02 / 5.79 mV | 17.12 / 5.83 mV |

`signoff sim signoff/plumwell.toml BENCH --corner C -j 1`, extracted row, on commit 0adea7e and on a copy of
commit b0f44ec. The b0f44ec macro figure at ff is from the same command on the main tree with twenty MIM
units on VRBB (the b0f44ec circuit).

Two things cost. In an access the clamps of the addressed row sit at zero gate drive with 0.63 V (PWA) and
0.3 V (PWD) across them. A native of 0.5 um / 0.9 um leaks about 0.38 uA there at ff, 105 C, so VRBB moves
0.7 mV more, and the fastest-cycle dip had only 0.55 mV left. In standby the natives' diffusions sit at VRBB,
0.3 V below the substrate, and their forward current is set by the diffusion perimeter. At 105 C it comes to
about 105 pA a device, or 2.0 nW for the 32 clamps (operating point of the devices alone, every corner).

### Attempt 2: access wells only, long native channel, weaker PON pull-down

The driver well row cannot be met by a clamp to VRBB (above), so its clamp was dropped. The access well's
clamp is 0.42 um / 1.5 um. A longer channel cuts the clamp's zero-drive leakage faster than its on current:
at ff, 105 C with 0.63 V across it leaks 119 nA against 555 nA at 0.9 um, and at ss, -40 C it carries
0.78 uA at 0.3 V of gate drive against 2.8 uA (operating points of the device alone). At 4 um the access well
reached 0.393 V at ss (scratch copy of the power-up deck, order 1), so 1.5 um was taken. The PON pull-down is
halved to 1 um / 0.5 um, so that PON stays up until the controllers' standby switches conduct, which closes
the gap seen at sf. The keepers are unchanged (commit 05b9aa8).

| Corner | Access well | Driver well | Word line | Device voltage |
|---|---|---|---|---|
| tt | 0.222 V | 603.2 mV | 3.86% | 1.991 V |
| ss | 0.281 V | 734.6 mV | 7.05% | 1.879 V |
| ff | 0.175 V | 434.1 mV | 1.67% | 2.226 V |
| sf | 0.182 V | 702.2 mV | 4.34% | 1.755 V |
| fs | 0.266 V | 456.1 mV | 3.83% | 1.910 V |

`signoff sim signoff/plumwell.toml powerup --corner C -j 1`, extracted row, commit 05b9aa8. startup stays at
0 rows forward at every corner.

The access well and word line rows are met at every corner, with 0.12 V and 2.9 points to spare at ss. The
driver well is back near its unclamped figure. The largest thin-device voltage at fs moved from 1.847 V
(commit 393906e) to 1.910 V, on a driver NMOS of a cell in row 12 in the order VDD, VRBB, VFBB, and stays under
1.98 V. The other benches:

| Row, bench | b0f44ec | Attempt 2 |
|---|---|---|
| reverse_rail_dip_fastest, macro ff | 39.455 mV | 39.410 mV |
| forward_rail_dip_fastest, macro ff | 8.496 mV | 8.712 mV |
| function rows, macro ff | 0 errors | 0 errors |
| standby_leakage_ratio, ff, 1.62 / 1.98 V | 0.492 / 0.451 | 0.517 / 0.466 |
| standby_leakage_ratio, sf, 1.62 / 1.98 V | 0.500 / 0.450 | 0.523 / 0.464 |
| standby_leakage_ratio, tt, 1.62 / 1.98 V | 0.922 / 0.802 | 1.011 / 0.861 |
| VRBB standby power, tt, 1.62 V | 2.17 nW | 3.09 nW |
| read_access, ss, -40 / 105 C | 4.6339 / 4.3335 ns | 4.6328 / 4.3328 ns |
| well_peak, ss, -40 / 105 C | 0.4469 / 0.4479 V | 0.4454 / 0.4465 V |
| driver_well_at_wl10, ss, -40 / 105 C | 1.139 / 0.654 mV | 1.142 / 0.655 mV |
| access_well_at_wl10, ss, -40 / 105 C | 0.3384 / 0.3243 V | 0.3382 / 0.3237 V |
| bitline split at SAE, ss, -40 / 105 C | 411.3 / 336.3 mV | 400.2 / 328.7 mV |
| average_power, power tt | 340.50 uW | 340.61 uW |
| reverse / forward rail dip, power tt | 17.02 / 5.79 mV | 17.14 / 5.82 mV |

Same commands, on commit 05b9aa8 (sf standby on a copy of it) and on a copy of commit b0f44ec. The sf figures
of b0f44ec are those of the open items (standby bench on commit c16e0a5, which differs in no standby circuit).

No row changes its state, but the standby figures move. The one clamp a row still puts 0.9 nW into VRBB at
105 C through its two diffusions, 0.3 V forward of the substrate. That is 2 to 5% of the grounded array at ff
and sf, and 9% at tt, where the ratio is already out of reach. The bitline split at SAE fell by 11 mV at ss,
-40 C in both attempts. The keepers' drain and overlap load every word line, but not the replica's, so SAE
comes at the same time on a slightly slower word line.

### Attempt 3: the word-line keepers alone

The well clamp leaves the row, so that nothing sits at VRBB but the PON pull-down, whose p-well is at VRBB
inside the deep n-well. PON and the keepers are as in attempt 2 (commit 029f8d4).

| Corner | Access well | Driver well | Word line | Device voltage |
|---|---|---|---|---|
| tt | 0.736 V | 601.1 mV | 3.83% | 1.991 V |
| ss | 0.804 V | 730.7 mV | 7.34% | 1.879 V |
| ff | 0.573 V | 429.0 mV | 1.72% | 2.390 V |
| sf | 0.779 V | 698.9 mV | 4.31% | 1.755 V |
| fs | 0.714 V | 452.6 mV | 3.82% | 1.847 V |

`signoff sim signoff/plumwell.toml powerup --corner C -j 1`, extracted row, commit 029f8d4. startup stays at
0 rows forward at every corner.

The keepers alone hold the word lines. The wells float as in the unchanged macro. At ff the largest
thin-device voltage reads 2.390 V instead of 2.226 V (393906e), on the pull-ups of cell 15 in row 14 at the
last point of the first order. That cell sat near its metastable point until about 860 ns, with both nodes
near 0.9 V, and then flipped within one 8 ns step of the simulator, where the trapezoidal rule overshoots
VDD. It is a figure of the time step on an unresolved cell, not of the keepers, and the row was already open.

| Row, bench | b0f44ec | Attempt 3 |
|---|---|---|
| standby_leakage_ratio, ff, 1.62 / 1.98 V | 0.4923 / 0.4510 | 0.4924 / 0.4511 |
| standby_leakage_ratio, tt, 1.62 / 1.98 V | 0.9216 / 0.8021 | 0.9221 / 0.8025 |
| VRBB standby power, tt, 1.62 V | 2.167 nW | 2.167 nW |
| read_access, ss, -40 / 105 C | 4.6339 / 4.3335 ns | 4.6328 / 4.3328 ns |
| well_peak, ss, -40 / 105 C | 0.4469 / 0.4479 V | 0.4458 / 0.4471 V |
| driver_well_at_wl10, ss, -40 / 105 C | 1.139 / 0.654 mV | 0.617 / 0.656 mV |
| access_well_at_wl10, ss, -40 / 105 C | 0.3384 / 0.3243 V | 0.3384 / 0.3242 V |
| bitline split at SAE, ss, -40 / 105 C | 411.3 / 336.3 mV | 400.3 / 328.7 mV |
| reverse_rail_dip_fastest, macro ff | 39.455 mV | 39.496 mV |
| forward_rail_dip_fastest, macro ff | 8.496 mV | 8.479 mV |
| function rows, macro ff | 0 errors | 0 errors |
Same commands, on commit 029f8d4 and on a copy of commit b0f44ec. The power bench at tt was not run on
this attempt. Attempt 2, which has the same keepers and PON and one more clamp, read 340.61 uW and dips of
17.14 mV and 5.82 mV there.

### Result

We keep attempt 3 (commit 402cd41 moves its keeper into spice/plumwell_wlkeeper.sp and drops the unused
well ports, with the same devices). It meets powerup_word_line_peak at every corner and costs no other row. Attempt 2 also
meets powerup_access_well_peak at every corner and keeps every row in its state, but it raises the standby
power by 0.9 nW at 105 C (the ratio at tt from 0.922 to 1.011, at ff from 0.492 to 0.517). The standby ratio
is the macro's headline, so we do not trade it for a power-up peak, and the access well row stays open with
attempt 2 (commit 05b9aa8) as its best figure.

The driver well row is out of reach without a change of the drawn controller or the reverse rail. In the
orders where VDD comes up before VRBB the controllers tie the driver wells to VRBB at about 1.1 V of VDD, and
VRBB then stands 63 to 100 mV above VSS until VDD stops (power-up bench, every attempt and the unchanged
macro), because the displacement current of 4 to 5 pF of well junction to VDD flows through its 1 kOhm feed.
Twenty MIM units give the rail a time constant of 37 ns, short against the 100 ns ramp. Before that a clamp
to VRBB cannot act below about 0.2 V of VDD, where the driver well has already coupled up by 100 to 190 mV
(attempt 1). A clamp to VSS instead would hold the well while VRBB is up. A native device with its gate at
VRBB and its source at the idle well leaks 1.3 uA at ff, 105 C, and a thick device does not conduct below
about 1 V of VDD.

On a slower ramp PON falls earlier in VDD, because its capacitor charges it more slowly than the pull-down's
subthreshold current drains it. With VDD ramped in 10 us at tt (scratch copy of the power-up deck on commit
029f8d4, first order, the rails after VDD) PON follows VDD at 0.93 to 0.8 of it up to about 0.72 V and is
at VSS by 0.9 V, when the decoder already holds the word lines. The word lines peak at 0.3% of VDD, and the
wells at 0.54 V and 448 mV. Ramps slower than that and the other corners were not simulated.

### Attempt 4: native clamps on the access wells, in the p-well at VRBB

Attempt 2 met powerup_access_well_peak at every corner and was dropped for its standby power. That power
does not come from the clamp's channel, which has no voltage across it in standby, but from its two
diffusions. On the substrate they sit at VRBB, 0.3 V forward of VSS, and at 105 C each of them carries
96 pA at every corner (operating point of a 0.42 um / 1.5 um nfet_05v0_nvt alone, drain, gate and source at
-0.3 V, body at 0 V). Nearly all of it crosses the diffusion's edge against the field oxide. With that edge
taken out of ps and pd the same device reads 5.9 pA a diffusion, so a shared source or a shorter diffusion
would save little. Sixteen clamps make 0.92 nW, which is the 0.9 nW that attempt 2 added.

We therefore took the clamps off the substrate. Each access well gets a native from its taps (PWAT) to
VRBB with its gate on PON, as in attempt 2, but the device stands in the isolated p-well at VRBB that
already holds PON's pull-down. In standby its diffusions, its body and its gate all sit at VRBB, so it
draws nothing. What remains is its share of that p-well's junction to the deep n-well at VDD, which we give
as 5 um2 and 5 um of edge a clamp (a 2 um strip, 2.5 um of it per clamp). Magic's extraction rules for the
kit give nfet_05v0_nvt the body of the p-well it stands in, and the kit's KLayout DRC deck has no rule
against a native device in deep n-well. When the array is drawn, the natives must stand inside that deep
n-well. Its junction to the substrate is not modelled, as for the rows' own deep n-wells. The clamp is
spice/plumwell_wellclamp.sp, one per row in the array (scripts/make_netlists.py), so the standby bench
simulates it with the array. The keepers and PON are unchanged.

The body at VRBB also helps in an access. The addressed row's clamp then has 0.63 V across it at zero
gate drive, and on the substrate its body was 0.3 V forward of its source. In the p-well it is not, so a
1 um channel leaks about as much as attempt 2's 1.5 um channel on the substrate and carries five times as
much at ss, -40 C when it is on:

| Device and body | Leakage, ff, 105 C | Leakage, sf, 105 C | On, ss, -40 C | On, fs, -40 C |
|---|---|---|---|---|
| 0.42 um / 1.5 um, substrate (attempt 2) | 119 nA | 181 nA | 0.18 uA | 0.09 uA |
| 0.42 um / 1.5 um, p-well at VRBB | 26 nA | 43 nA | 0.18 uA | 0.09 uA |
| 0.42 um / 1.0 um, p-well at VRBB (kept) | 112 nA | 207 nA | 0.94 uA | 0.47 uA |

Operating points of the device alone with the corner's models. The leakage is with PWA at 0.33 V and gate
and source at VRBB (-0.3 V), the on current with 0.3 V on drain and gate and the source at 0 V.

| Corner | Access well | Driver well | Word line | Device voltage | rows_forward |
|---|---|---|---|---|---|
| tt | 0.157 V | 600.5 mV | 3.77% | 1.9405 V | 0 |
| ss | 0.205 V | 736.7 mV | 6.80% | 1.8712 V | 0 |
| ff | 0.117 V | 425.6 mV | 1.60% | 2.1028 V | 0 |
| sf | 0.120 V | 706.1 mV | 4.21% | 1.7583 V | 0 |
| fs | 0.194 V | 456.3 mV | 3.77% | 1.7341 V | 0 |

`signoff sim signoff/plumwell.toml powerup --corner C -j 1`, extracted row, on a copy of commit 5d5c769.
Before the clamp the same bench read 0.741 V and 603.5 mV at tt (commit ac542c0), and the open items give
0.805 V at ss.

powerup_access_well_peak is met at every corner, with 0.195 V to spare at ss, where attempt 2 read 0.281 V.
The peak now comes early in the orders where VDD rises first (at ss 0.205 V, with VDD at 0.32 V in order 3),
while PON gives the natives only about 0.2 V of gate drive, so a stronger clamp would not lower it much.
Where VRBB comes first, the access wells never rise above VSS. The word line and device voltage rows keep
their state, and startup stays at 0 rows forward.

The driver wells are not clamped, and powerup_driver_well_peak stays missed (tt 600.5 mV, ss 736.7 mV,
against 603.5 mV and 729 mV without the clamp). They peak late, at 1.24 to 1.34 V of VDD, after PON has let
go and before the controllers' standby switches hold them.

Standby at 105 C, with the clamp (standby bench, extracted row, on a copy of commit 5d5c769) and without it
(commit ac542c0):

| Corner, supply | Ratio without | Ratio with | A bit without | A bit with | Grounded a bit |
|---|---|---|---|---|---|
| tt, 1.62 V | 0.9221* | 0.9251 | 37.3 pW* | 37.382 pW | 40.41 pW |
| tt, 1.98 V | 0.8025 | 0.8049 | 49.438 pW | 49.584 pW | 61.61 pW |
| ss, 1.62 V | 1.472* | 1.4780 | 29.4 pW* | 29.547 pW | 19.99 pW |
| ss, 1.98 V | 1.2922 | 1.2972 | 38.204 pW | 38.350 pW | 29.57 pW |
| ff, 1.62 V | 0.4924 | 0.4932 | 72.575 pW | 72.698 pW | 147.39 pW |
| ff, 1.98 V | 0.4511 | 0.4517 | 106.010 pW | 106.160 pW | 235.03 pW |
| sf, 1.62 V | 0.5002* | 0.5010 | 80.9 pW* | 81.037 pW | 161.75 pW |
| sf, 1.98 V | 0.4500 | 0.4506 | 113.990 pW | 114.140 pW | 253.32 pW |
| fs, 1.62 V | 1.688* | 1.6936 | 36.0 pW* | 36.090 pW | 21.31 pW |
| fs, 1.98 V | 1.5360 | 1.5408 | 46.861 pW | 47.007 pW | 30.51 pW |

Starred figures are the sign-off run of .ci/run on commit 01ee6fb (datasheet, run B), which differs from
ac542c0 in no circuit; the standby bench on ac542c0 at ff, 1.62 V gives the same 0.4924 and 72.58 pW. The
other figures without the clamp are the standby bench on commit ac542c0. With the clamp the array draws 32
to 38 pW more at every corner and supply (0.13 to 0.15 pW a bit), most of it from VDD through the clamps'
p-well junction.

Attempt 2 added 0.92 nW. standby_leakage_ratio stays met at ff and sf at both supplies, and moves by
0.0006 to 0.006 elsewhere.

Other rows with the clamp:

| Row, bench | Without the clamp | With the clamp |
|---|---|---|
| reverse_rail_dip_fastest, macro, tt / ff | 38.32 / 39.43 mV | 37.93 / 39.70 mV |
| forward_rail_dip_fastest, macro, tt / ff | 9.78 / 8.449 mV | 9.83 / 8.59 mV |
| function rows, macro, tt / ff | 0 / 0 errors | 0 / 0 errors |
| wells_in_order, access, ss, -40 / 105 C | 0 / 0 | 0 / 0 |
| access_well_at_wl10, access, ss, -40 / 105 C | 0.3357 / 0.3231 V | 0.3356 / 0.3228 V |
| driver_well_at_wl10, access, ss, -40 / 105 C | 0.804 mV at -40 C | 0.532 / 0.648 mV |
| read_access, access, ss, -40 / 105 C | 4.4775 ns at -40 C | 4.4776 / 4.280 ns |
| bitline split at SAE, access, ss, -40 C | 385.7 mV | 385.3 mV |
| well_peak, access, ss, -40 / 105 C | 0.4416 V at -40 C | 0.4412 / 0.4453 V |

`signoff sim signoff/plumwell.toml macro --corner C -j 1` and `access --corner ss --at temp=T -j 1`,
extracted row, on a copy of commit 5d5c769. Without the clamp, the access figures at -40 C are the same
bench on commit ac542c0, and the others are the sign-off run of .ci/run on commit 01ee6fb, which differs
from ac542c0 in no circuit. A macro run took 22.5 min at ff and 26.4 min at tt here, beside three other
whole-macro runs on the machine.

reverse_rail_dip_fastest at ff is still met, but only 0.3 mV is left. The clamp of the addressed row leaks
112 nA into VRBB in an access at ff, 105 C. A 1.5 um channel in the same p-well would leak 26 nA and should
bring the access well to about attempt 2's 0.28 V at ss. It was not run, and it is the first thing to try
if the dip row needs margin.

### Attempt 5: a clamp on the driver wells as well

A second native from each driver well's taps to VRBB, 0.42 um / 2 um in the same p-well (it leaks 15 nA at
ff, 105 C with the driver well at VSS in an access, against 105 nA at 1 um), was tried on a copy of commit
5d5c769. The power-up bench at ss read the driver wells at 303.1 mV instead of 736.7 mV and the access wells
at 0.208 V, and at tt 253.2 mV and 0.160 V (`signoff sim signoff/plumwell.toml powerup --corner C -j 1`,
extracted row). Where VRBB comes first the driver wells stay under 53 mV at ss, but where VDD comes first
the long channel cannot keep up (303 mV with VDD at 0.58 V), so powerup_driver_well_peak stays far from 30
mV. At tt the same run read 2.058 V of device voltage, against 1.9405 V without it: cell 2 of row 0 resolved
in one step at 416.5 ns of order 5, as VFBB came up, with its Q at 2.043 V. That is the step-control event
of a balanced cell described in the thin-oxide section, but it fails a row that was met, and the macro bench
was not run on this attempt. It was not kept.

### Result with attempt 4

We keep attempt 4 (commit 5d5c769). powerup_access_well_peak is met at every corner, its open item can be
taken out, and every other row keeps its state. The driver well row stays open as before. The real-number
model has no term for the clamps' p-well, which is 0.13 to 0.15 pW a bit at 105 C.

## Real-number model

The model is two SystemVerilog modules that run in Icarus (`iverilog -g2012`). plumwell_core holds the
decoder, the row controllers with their wells, the 16 x 16 array and the sense amplifiers, and takes the
sequencer's outputs. plumwell_model adds the pins and a timed sequencer. Every delay is an event delay taken
from a block simulation at the corner, and a read's bitline split grows at the cell's read current over the
bitline capacitance from the moment the word line passes 10%. When SAE rises the sense amplifier returns the
stored word only if the split has reached 50 mV (the bound that the sense offset rows put on 3 sigma of the
offset), and drives Q unknown otherwise, so an SAE that comes too early shows up as wrong bits. The standby
power of each source and the two margins are functions of the supply, the temperature and the rails, fitted
at the corner.

The model bench (`signoff sim signoff/plumwell.toml model --corner C`, python/plumwell/modelbench.py) runs
its block decks on the cells that signoff hands it (the drawn row extracted), fits the model, runs it, and
runs the whole macro's read access at the same corner, CLK at the pin to Q at 50% as the access bench
measures it.

| Deck | Contents | Gives |
|---|---|---|
| path | sequencer, decoder, one drawn row with its well loads, 16 columns and sense amplifiers, the other 15 rows' cells on two columns; a write and a read of each pattern | every step delay, the bitline split rate, SAE to Q |
| standby | operating points of one cell reading, and of a cell, a controller and one row's well junctions at VRBB 0 to -0.4 V | cell read current, the leakage parameters |
| hold, read | the hold and read butterflies at the corner, at 0.9 VDD, and with the rail moved by 0.1 V | the margins and their slopes |
| access | the whole macro, two writes and two reads | read_ns |

The records too long for CI (`make model-leakage`, `make model-bias-grid`, `make model-supply`) fit the model
from the same block decks on the schematic leaves at a few points and run it over the whole range. At 105 C
the model puts the ratio at 0.45 to 0.46 at ff and sf and at 0.84, 1.37 and 1.48 at tt, ss and fs (1.8 V,
VRBB -0.3 V, doc/model_leakage.md). Over VRBB at 1.62 V the ratio at ff keeps falling to -0.4 V, while it is
lowest near -0.35 V at sf, near -0.3 V at tt and near -0.1 to -0.15 V at ss and fs (doc/model_bias_grid.md). The single activation energy of each
source is fitted between 27 and 105 C, so below 27 C the model drifts from the block runs, which at -40 C sit
near the simulator's current floor anyway.

Each entry below is a failure we met while building it, with its cause and the fix.

**The path deck read 0.31 ns faster than the access bench at ss, -40 C.** CLK to WL_EN took 2.81 ns in the
path deck and 3.12 ns in the whole macro, stage by stage 5 to 10% slower in the macro. The difference was the
transient's largest step, 50 ps in the path deck and 100 ps in the access bench. The path deck run again with
100 ps gave 3.12 ns exactly (scratch copies of the decks of `signoff sim signoff/plumwell.toml model --corner
ss`, schematic leaves and extracted row). The path deck now takes the access bench's 100 ps, so that the
model and the transistors are timed alike. With a largest step of 20 ps the same path deck gave 2.744 ns from
CLK to WL_EN and 4.064 ns from CLK to Q, so every whole-macro bench at 100 ps reads the delay chain about
0.37 ns slow at ss, -40 C (the access bench's 4.547 ns is pessimistic by about that much).

**The standby fit found no channel current at 105 C.** The wells' current rose linearly with reverse bias, by
exactly 8.0 pA/V at -40 C and 27 C, and at 27 C the cell's standby power was 17.4 pW at VRBB = 0. That slope is
ngspice's gmin of 1 pS across each of the cell's junctions, not device current. With `.option gmin=1e-15
abstol=1e-16` the same cell at tt, 105 C, 1.8 V draws 49.8 pW at VRBB = 0 and 28.7 pW at -0.3 V, against 66.0 and
50.0 pW with the default gmin, so gmin alone lifts the cell's ratio from 0.58 to 0.76 (model bench's
standby deck, schematic cell). The model's standby deck now sets both options. The transistor standby bench
keeps the default gmin, so its leakage_ratio carries the same share.

**A controller leaks far more at VRBB = 0 than at any reverse level.** At ff, 105 C, 1.98 V it drew 1038 pW
at 0 V, 331 pW at -0.1 V and 234 pW at -0.2 V, then rose again to 318 pW at -0.4 V, which no quadratic fits
within 10%. A controller never sits at VRBB = 0 (the grounded-body array has none), so its fit and the wells'
use the reverse levels only.

**The bitline capacitance came out between 35 and 148 fF across the corners.** It was taken as the cell's read
current over the mean split rate from the word line at 10% to SAE, and over that time the word line is still
rising (0.22 to 0.37 ns from 10% to 90%, against 0.09 to 0.40 ns to SAE), so the rate was the word line's and
not the bitline's. On the part of the split between 0.3 and 0.8 V, once the word line is up, the same ratio is
22 to 31 fF at every corner (path decks of `signoff sim signoff/plumwell.toml model --corner C`). The rate is
now taken there. A straight line from a later start alone read 99 mV at tt and under 50 mV at ff when SAE
rose, against 142 and 120 mV on transistors, so ff's model read gave an unknown Q. The cell current now rises
linearly over a ramp (t_cell_ramp_ns, twice the delay at which the straight part meets zero), and the model's
split at SAE is 184, 1051, 137, 1681 and 187 mV at tt, ss, ff, sf and fs against 142, 1086, 120, 1453 and
175 mV on transistors.

**The model bench's access deck lost the keepers' leaves.** The model bench builds the whole macro from
signoff's leaves and drops the generated netlists' includes, so once the array gained its power-on node and
word-line keepers, ngspice stopped on an unknown subcircuit at every corner in the sign-off run of .ci/run on
commit 01ee6fb, and the model rows and the planted pull-up fault gave no figure. The access deck now includes
both leaves beside the well loads, as the array does. The same run found the two planted fault patches out of
date: the well-swap patch no longer applied to scripts/make_netlists.py after the keepers were added to it,
and the latch patch had lost its first lines when it was typed out again for the reordered latch NOR. Both
are patched against the current sources (commit b47cc62).

**The model records marked each other as local changes.** `make model-leakage`, `model-bias-grid` and
`model-supply` name the commit they ran on and add "+local changes" when the tree differs from it. Run one
after another, the second and third saw the first one's regenerated tables as changes, so records of a clean
commit were labelled as local. scripts/model_records.py now leaves its own outputs (doc/model_*) out of that
test (commit 764d186, where all three were run again). The model bench's access deck now takes the array's
own includes from the array netlist instead of naming its leaves, so that a new array-level leaf cannot be
left out again.

## Access time step

**The access bench read 7% slow at its 100 ps step.** The kit's delay cells drive long, slow edges inside the
sequencer, and with the largest step at 100 ps the simulator walked through them coarsely. One run of the access
bench at each step at ss, -40 C, 1.62 V on the landed circuit (`signoff sim signoff/plumwell.toml access --corner
ss --at temp=-40` on commit 24f42a2 with only the tran line changed, extracted row):

| Largest step | read_ns | step_wl_en_ns | step_sae_ns | split_at_sae_mv | pwa_at_wl10_v | pwd_at_wl10_mv | well_peak_v | device_voltage_v | Wall time |
|---|---|---|---|---|---|---|---|---|---|
| 100 ps | 4.4775 | 3.1012 | 3.8277 | 385.7 | 0.3357 | 0.80 | 0.4416 | 2.0691 | 263 s |
| 50 ps | 4.2050 | 2.8826 | 3.5968 | 296.9 | 0.3356 | 1.47 | 0.4436 | 2.0242 | 393 s |
| 25 ps | 4.1707 | 2.8765 | 3.5696 | 279.2 | 0.3365 | 1.80 | 0.4440 | 2.0193 | 562 s |
| 12.5 ps | 4.1533 | 2.8648 | 3.5532 | 272.6 | 0.3362 | 1.90 | 0.4439 | 2.0271 | 1174 s |

The wall times are with seven other ngspice runs on the machine. Between 100 and 50 ps the read time moved by 6%,
WL_EN by 7% and the split at SAE by 23%, so the coarse step had flattered the split and the wells' lead over the
word line. From 25 to 12.5 ps every time moves by under 0.5%, the wells at WL 10% and their peak by under 0.1% (the
driver well by 0.1 mV against its 30 mV row), the device voltage by 0.4%, and the split at SAE by 2.4%. The
split is the difference of two moving bitlines read at the SAE edge, so it amplifies the small shift of that
edge. It converges from above (89, 18 and 7 mV between successive steps), so at 25 ps it reads about 3% above
the converged value, which is 270 mV against the 150 mV row at this corner. The access and access_safe benches
now run at 25 ps. The model bench's transistor decks stay at 100 ps: the model is fitted from its path deck and
compared with its own whole-macro deck at the same step, and at 25 ps those decks took 12 to 13 minutes a corner
in a loaded sign-off run. A halving of 12.5 ps was not run, because a run at that step takes about 20 minutes
on a loaded machine. The macro
bench stays at 200 ps, and its wells' order check is not covered by this study.

## Back-to-back accesses of one word

The function sequence of the macro bench now reads word 7, reads it again, writes it and reads it once more,
at the fastest cycle, between the checkerboard and the inverse passes (68 accesses, 486 ns). The second access
of each pair starts 2.5 ns after the first one's word line fell, while its own wells are still going back to
VRBB. At ss, 1.62 V, -40 C on the landed circuit the run has no wrong bit, no access out of order, the driver
well at most 6.8 mV from VSS and the access well at least 0.331 V when the word line reaches 10%
(`signoff sim signoff/plumwell.toml macro --corner ss` on commit dc5b774, extracted row). The macro post now also
prints the wells' peaks, and the access well of the row just released reads 0.400 V in the next access's window,
because its wells had not left VFBB yet.

## The macro idle at its pins

**The landed macro idled at 140 to 700 times its array.** The idle bench (benches/idle.sp) runs the whole macro
with every block on a supply source of its own: three accesses at the fastest cycle give every latch, the
output latches and the data path a state, then CLK stays low and CEN and WEN high for 2 us at 105 C. The post
averages each source's power over the last 200 ns and refuses a run whose total still moves by more than 2%
and more than 1 nW against the 200 ns before, or whose read came back wrong. On the landed circuit, in nW (`signoff sim
signoff/plumwell.toml idle --at temp=105 --at vdd=1.62,1.98` on commit 24f42a2, with 1 us of idle, extracted row):

| Corner, supply | Macro | Array and controllers | Decoder | Replica | Columns | Sense | Sequencer |
|---|---|---|---|---|---|---|---|
| tt, 1.62 V | 1410.3 | 8.2 | 1300.8 | 84.7 | 3.0 | 10.0 | 3.7 |
| tt, 1.98 V | 2916.7 | 10.9 | 2702.5 | 178.6 | 4.7 | 13.0 | 7.2 |
| ss, 1.62 V | 264.4 | 6.5 | 234.4 | 12.8 | 1.2 | 8.3 | 1.2 |
| ss, 1.98 V | 520.6 | 8.3 | 471.0 | 26.2 | 1.9 | 10.3 | 2.8 |
| ff, 1.62 V | 7960.7 | 15.2 | 7329.6 | 540.7 | 9.9 | 17.4 | 47.8 |
| ff, 1.98 V | 19100 | 21.8 | 17615 | 1329.5 | 15.8 | 24.8 | 92.7 |
| sf, 1.62 V | 430.9 | 16.1 | 356.1 | 25.6 | 10.0 | 13.6 | 9.5 |
| sf, 1.98 V | 944.9 | 21.9 | 812.6 | 58.9 | 16.0 | 19.3 | 16.2 |
| fs, 1.62 V | 4419.4 | 8.1 | 4119.0 | 240.8 | 2.4 | 17.5 | 31.5 |
| fs, 1.98 V | 8781.1 | 10.6 | 8205.6 | 487.3 | 3.5 | 23.1 | 51.0 |

The power-on node draws 5 to 6 pW and the keepers carry under 0.03 nA. The decoder's and replica's
minimum-length PMOS that are off with VDD across them (word-line drivers, RS buffers, the select inverters of
the rows not addressed, the second stage of the DEC_EN and WL_EN buffers, the replica driver and the SAE driver)
carry almost all of it.

**After the periphery's cut the macro idles at 15 to 143 nW.** With the high-Vt PMOS, 0.18 um NMOS and long
keepers of the read path, columns and sense amplifiers (sections below), the same bench reads, in nW:

| Corner | 1.62 V | 1.98 V |
|---|---|---|
| tt | 21.3 | 30.8 |
| ss | 15.3 | 21.4 |
| ff | 82.1 | 143.2 |
| sf | 41.0 | 60.9 |
| fs | 54.6 | 82.9 |

(the idle bench in the sign-off run of .ci/run on a clean clone of commit 072c179, extracted row). The
sequencer's standard cells draw 92.6 nW of the 143.2 nW at ff, 1.98 V, and the array with its controllers
21.7 nW, so the cells that the kit gives are the next share to switch off.

**The first idle runs did not settle.** With the trapezoidal rule, a 1 ns largest step and 400 ns of run, the
block currents rang by tens of nanoamperes from one window to the next (the columns' source even changed sign),
and VRBB was still recovering through its 1 kOhm feed from the accesses' dip, so at tt, ss and sf the total
moved by 2.3% to 33% between the last two 100 ns windows. The deck now integrates with gear, whose damping
removes the ringing, allows a 5 ns step and idles for 1 us. At ss, 1.62 V the total then moves by 0.8% over the
last two 200 ns windows, and the sense amplifiers' tail nodes, which charge through the input pair, are the
slowest part left. The table above was run with a 2 ns step. With 5 ns the same deck reads 264.41 and 1410.3 nW
at ss and tt, 1.62 V, against 264.43 and 1410.3 nW, in about 15% less time (same command with `--corner ss` and
`--corner tt`, commit 24f42a2 with only the step changed).

**With the periphery cut, 1 us of idle was too short at ss.** Once the decoder drew nanoamperes, the slow nodes
showed: the sense amplifiers' tail nodes and the decoder's NAND stack nodes, which charge through off devices,
still fell with a time constant of about 300 ns at ff and longer at ss. After 1 us the total moved by 1.6% over
the last 200 ns at ff, 1.98 V, and at ss, 1.62 V, where the whole macro draws about 15 nW, the run after 2 us
still moved by 2.5%, that is 0.39 nW. The deck now idles for 2 us, and the post accepts a move of up to 1 nW
where 2% is less, a third of a percent of the idle row. The power only falls as these nodes settle, so the
figure reads slightly high (`signoff sim signoff/plumwell.toml idle --corner C` at ff, 1.98 V and ss, 1.62 V on
the merged decoder, replica, columns and sense amplifiers). ngspice's gmin is cut to 1 fS in this deck, as in the standby bench, because 1 pS across
every junction of the macro would carry tens of nanoamperes at 1.98 V.

## Read path idle leakage

**The decoder and the replica drew 9.57 uA at ff, 105 C, 1.98 V with the clock stopped.** The new block
deck benches/blocks/readpath_idle.sp holds both blocks idle on their own supplies. DEC_EN, WL_EN and
SAE_REQ are low through 100 Ohm and their wires, and the address moves to row 5 at 1 ns and stays there,
as the sequencer's latches leave it after an access. Row 5's word line and row select drive the row leaf
with its controller and well loads, every other word line drives its keeper and 40 fF (32 access gates
and 13.3 fF of wiring), every other row select 25 fF, and SAE drives the 16 sense amplifiers on
precharged bitlines. Each block's current is the mean of its supply current over the last 100 ns of a
400 ns transient. The deck gives 8.896 uA for the decoder and 0.672 uA for the replica at ff, 1.98 V,
which matches the review's periphery deck (8.88 and 0.68 uA).

Almost all of it is minimum-length pfet_01v8 that is off in idle with VDD across it. In the same deck at
ff, 1.98 V, the devices with more than 0.5 V across them split up as follows (`show m : id vds vgs` after
the transient in a scratch copy of the deck, schematic, commit ac542c0):

| Devices off in idle | Current |
|---|---|
| word-line driver PMOS, 16 rows | 3.11 uA |
| RS inverter PMOS, 16 rows | about 2.7 uA |
| select inverter PMOS, 15 rows | 1.13 uA |
| predecoder (three output inverters, the input inverter and the addressed NAND2, each side) | 1.30 uA |
| DECL and WLEL buffers | 0.33 uA |
| addressed match NAND2 and its stack-node holder | 0.08 uA |
| replica: SAE driver, word-line driver, WLEL buffer | 0.31, 0.19, 0.17 uA |
| every NMOS together | under 1 nA |

A PMOS whose output is high in idle has no voltage across it. That holds for both PMOS of the row NAND2s
(RS and WL), whose B input is DEC_EN or WL_EN, for the replica's row NAND and for the SAE NAND, so those
were left as they were.

Off current and drive of single devices (operating points, one device each, commit ac542c0):

| Device | Off at ff, 105 C, 1.98 V | Drive at ss, -40 C, 1.62 V |
|---|---|---|
| pfet_01v8, L 0.15 um, W 2 um | 97 nA/um | 106 uA/um |
| pfet_01v8, L 0.18 um, W 2 um | 1.96 nA/um | 77 uA/um |
| pfet_01v8_hvt, L 0.15 um, W 0.84 um | 0.32 nA/um | 64 uA/um |
| pfet_01v8_hvt, L 0.15 um, W 2 um | 0.045 nA/um | 71 uA/um |
| pfet_01v8_hvt, L 0.18 um, W 0.84 um | 0.016 nA/um | 53 uA/um |
| pfet_01v8_hvt, L 0.18 um, W 2 um | 0.009 nA/um | 57 uA/um |
| nfet_01v8, L 0.15 um, W 0.84 um | 0.096 nA/um | 348 uA/um |

The kit bins pfet_01v8_hvt in width at 0.42, 0.55, 1, 3, 5 and 7 um and in length at 0.15, 0.18 and
0.25 um. At L = 0.15 um the bin below 1 um leaks about seven times more per um than the one from 1 to 3 um,
so the high-Vt devices are either wider than 1 um or 0.18 um long. We chose device by device:

| Device | Was | Now | Why |
|---|---|---|---|
| word-line driver PMOS (row and replica) | pfet 2.0/0.15 | hvt 2.0/0.15 | off in idle; kept at 2 um for a slower edge (access well's peak, below) |
| inv4 PMOS (RS, DECL, WLEL, predecode lines, replica buffers) | pfet 1.68/0.15 | hvt 2.52/0.15 | off in idle on RS and on the enable and predecode lines; 1.5 times wider for the old drive |
| SAE driver PMOS | pfet 4.2/0.15 | hvt 6.3/0.15 | off in idle; 1.5 times wider for the old drive |
| SAE NAND NMOS stack | 1.26/0.15 | 2.1/0.15 | pulls the wider high-Vt gate down, which turns on later on SAEB's edge |
| input and select inverter PMOS | pfet 0.84/0.15 | hvt 1.26/0.18 | off for a high input; settles while CLK is low, so the slower 0.18 um device |
| predecode and match NAND2 PMOS | pfet 0.84/0.15 | hvt 1.26/0.18 | off on the addressed line; settles while CLK is low |
| stack-node holder of those NAND2s | pfet 0.42/0.15 | hvt 0.42/0.18 | off while its input is high |
| every NMOS | | unchanged | under 1 nA for the two blocks at ff, 1.98 V |

The same scratch copy on commit 0ae9f76 reads 3.99 nA in the devices with more than 0.5 V across them at
ff, 1.98 V: 1.29 nA in the word-line drivers, about 1.2 nA in the RS inverters, 0.47 nA in the predecoders,
0.13 nA in the select inverters, 0.15 nA in the DECL and WLEL buffers, 0.32 nA in the replica and about
0.4 nA in the NMOS. The other 3.4 nA of the block total flows in devices with no voltage across their channel,
which is mostly junction current of the diffusions at VDD and does not depend on the threshold.

The decoder and replica now draw 7.42 nA together at ff, 105 C, 1.98 V, against about 25 nA targeted:

| Corner, 105 C | Supply | Decoder before | Replica before | Decoder after | Replica after | Together after |
|---|---|---|---|---|---|---|
| tt | 1.62 V | 802.1 nA | 52.33 nA | 1.648 nA | 0.212 nA | 1.860 nA |
| tt | 1.98 V | 1364.0 nA | 90.26 nA | 2.140 nA | 0.253 nA | 2.393 nA |
| ss | 1.62 V | 144.1 nA | 7.964 nA | 1.062 nA | 0.159 nA | 1.221 nA |
| ss | 1.98 V | 237.1 nA | 13.32 nA | 1.341 nA | 0.184 nA | 1.525 nA |
| ff | 1.62 V | 4523.5 nA | 333.9 nA | 5.136 nA | 0.522 nA | 5.657 nA |
| ff | 1.98 V | 8895.8 nA | 671.6 nA | 6.748 nA | 0.668 nA | 7.417 nA |
| sf | 1.62 V | 219.0 nA | 15.86 nA | 2.621 nA | 0.279 nA | 2.900 nA |
| sf | 1.98 V | 409.7 nA | 29.82 nA | 3.321 nA | 0.335 nA | 3.656 nA |
| fs | 1.62 V | 2542.0 nA | 148.7 nA | 4.365 nA | 0.426 nA | 4.791 nA |
| fs | 1.98 V | 4143.5 nA | 246.2 nA | 5.622 nA | 0.534 nA | 6.156 nA |

benches/blocks/readpath_idle.sp with `ngspice -b` on a copy whose `.lib` corner and `.param vdd` were set
for each row (kit .spiceinit lines `set ngbehavior=hsa`, `set ng_nomodcheck`), schematic. Before: the
decoder and replica of commit ac542c0 with the deck of commit 8b239e1. After: commit 0ae9f76.

## Read path timing with the high-Vt devices

Each step was measured with `signoff sim signoff/plumwell.toml access --corner ss --at temp=-40` (extracted
row, at the bench's earlier 100 ps step) on the tree named, and changes the one before it:

| Step | read_ns | split_at_sae_mv | well_peak_v | Run |
|---|---|---|---|---|
| before | 4.4775 | 385.7 | 0.4416 | commit ac542c0 |
| high-Vt PMOS at the old drive, word-line drivers hvt 3.15 um | 4.4948 | 351.9 | 0.4493 | uncommitted attempt on ac542c0 |
| word-line drivers hvt 2.0 um | 4.5443 | 309.1 | 0.4315 | uncommitted attempt on a15349b |
| and VFBB 0.28 V | 4.5438 | 296.3 | 0.3741 | same, `--at vfbb=0.28` |
| and SAE NAND stack 2.1 um | 4.5114 | 243.0 | 0.3723 | commit 0ae9f76 |

The high-Vt devices at their old drive cost 17 ps. The SAE driver's edge became the slow part: at the old
drive SAE came 0.254 ns after SAEB instead of 0.186 ns, because the high-Vt gate turns on later on the NAND's
falling edge, which the wider NAND stack took back (32 ps). The 2 um word-line driver costs 50 ps, because at
ss, -40 C SAE waits for the replica word line (SAEB falls 0.09 to 0.10 ns after SAE_REQ), so the replica's
slower edge moves SAE by about as much. The SAE edge itself takes 0.39 ns (10-90%) at ss, -40 C before
and 0.40 ns after, so the driver's old comment (under 0.15 ns) was stale and now gives the measured edge. In total the read takes 34 ps more at ss, -40 C. The split at SAE falls at
ss and at ff, 105 C because SAE now comes sooner after the word line, and it rises at ff, -40 C.

## Access well peak

**The addressed access well rose to 0.473 V at ff, 105 C.** The review measured the peak at ss only
(0.4416 V at -40 C, 0.4458 V at 105 C, VFBB 0.33 V). At the other corners where the access bench runs it
reads 0.4604 V at ff, -40 C, 0.4727 V at ff, 105 C and 0.4385 V at fs, -40 C. It is highest at ff, where the
word line swings 1.98 V (`signoff sim signoff/plumwell.toml access --corner C --at temp=T`, extracted row, commit
ac542c0). In the ff, -40 C waveform the reads peak 35 to 45 mV higher than the writes (0.457 and 0.460 V
against 0.423 and 0.411 V), each within 20 ps of the word line's 50% point, and the well is back at VFBB
about 0.8 ns later. The reads' word-line edge is also faster (10-90% in 0.17 ns against 0.21 ns).

The two levers that we have outside the drawn row are the word line's edge and VFBB. The edge sets how much
of the kick the well can shed while the word line rises:
- High-Vt word-line drivers at 3.15 um (the old drive) raised the peak at ss, -40 C from 0.4416 to 0.4493 V.
- At 2.0 um the peak read 0.4315 V at ss, -40 C and 0.4402 V at ff, -40 C (0.4604 V before), with the word
  line's 10-90% time going from 0.29 to 0.40 ns at ss, -40 C and from 0.15 to 0.28 ns at ff, 105 C. It costs
  50 ps of read access at ss, -40 C, and with the other high-Vt devices 0.10 ns at ff, -40 C (1.890 to 1.994 ns).
- A still slower edge would cost the read access directly, because SAE follows the replica word line at ss.

So the edge alone gives 10 to 20 mV, and VFBB has to come down by about 50 mV to keep the peak at 0.420 V
at ff, 105 C. With VFBB at 0.28 V and the 2 um drivers the peak reads 0.4062 V at ff, 105 C (attempt run
with `--at vfbb=0.28`, uncommitted on a15349b). VFBB is now 0.28 V (benches/common/rails.sp), which is the
level the datasheet must give. The access well at the word line's 10% point still reads 0.280 V or more
(fs, -40 C), against 0.25 V.

Every row of the access bench at commit 0ae9f76 (extracted row, at the bench's earlier 100 ps step, see
access time step):

| Corner | read_ns | split_at_sae_mv | well_peak_v | pwa_at_wl10_v | pwd_at_wl10_mv | wells_out_of_order |
|---|---|---|---|---|---|---|
| ss, -40 C, before | 4.4775 | 385.74 | 0.44159 | 0.33571 | 0.804 | 0 |
| ss, -40 C, after | 4.5114 | 242.99 | 0.37232 | 0.29310 | 1.369 | 0 |
| ss, 105 C, before | 4.2800 | 336.28 | 0.44578 | 0.32308 | 0.648 | 0 |
| ss, 105 C, after | 4.2809 | 195.07 | 0.38726 | 0.28221 | 0.613 | 0 |
| ff, -40 C, before | 1.8898 | 148.56 | 0.46036 | 0.34883 | 1.265 | 0 |
| ff, -40 C, after | 1.9629 | 205.85 | 0.38702 | 0.29783 | 0.680 | 0 |
| ff, 105 C, before | 2.1016 | 226.10 | 0.47268 | 0.34114 | 1.178 | 0 |
| ff, 105 C, after | 2.1305 | 140.28 | 0.39911 | 0.29518 | 0.783 | 0 |
| fs, -40 C, before | 3.5413 | 259.94 | 0.43852 | 0.31332 | 0.532 | 0 |
| fs, -40 C, after | 3.5795 | 217.10 | 0.38911 | 0.28006 | 0.563 | 0 |

`signoff sim signoff/plumwell.toml access --corner C --at temp=T`, extracted row. Before: commit ac542c0.
After: commit 0ae9f76.

## Other rows at the new devices and VFBB 0.28 V

| Row, bench | Before | After | Run |
|---|---|---|---|
| read_access_safe_trim, access_safe ss, -40 C | 4.7779 ns | 4.7887 ns | `signoff sim signoff/plumwell.toml access_safe --corner ss --at temp=-40` |
| read_access_safe_trim, access_safe ss, 105 C | 4.5145 ns | 4.5378 ns | same, `--at temp=105` |
| well_peak_v, access_safe ss, -40 / 105 C | 0.4441 / 0.4502 V | 0.3732 / 0.3895 V | same runs |
| write_time, write ss | 0.6219 ns | 0.6971 ns | `signoff sim signoff/plumwell.toml write --corner ss` |
| write_mismatch, sf, worst of 30 | | 0.5242 ns | `write_mismatch --corner sf --samples 30 -j 1` |
| read_snm, sf, mean less 3 sigma of 30 | 223.4 mV (README) | 225.9 mV | `read --corner sf --samples 30 -j 1` |
| standby_leakage_ratio, ff, 105 C, 1.62 / 1.98 V | 0.492 / 0.451 (README) | 0.4922 / 0.4510 | `standby --corner ff --at temp=105 --at vdd=1.62,1.98 -j 1` |
| average_power, power tt | 341.1 uW (README) | 339.35 uW | `power --corner tt -j 1` |
| reverse / forward rail dip, power tt | | 16.44 / 5.07 mV | same run |
| function_typical, macro tt | 0 errors | 0 errors | `macro --corner tt` |
| well_peak_v, macro tt | | 0.3737 V | same run |
| function_corners, macro ff | 0 errors | 0 errors | `macro --corner ff` |
| well_peak_v, macro ff | | 0.3940 V | same run |
| reverse / forward rail dip at the fastest cycle, macro ff | 39.45 / 8.50 mV (design notes) | 38.97 / 7.48 mV | same run |
| model_read_access, model tt | 0.60% (README, commit b47cc62) | 0.338% (read 2.7964 ns, model 2.787 ns) | `model --corner tt` |

Every run is from the project's root, with the extracted row where the bench has one. Before: commit ac542c0, or the figure named.
After: commit 0ae9f76 (cb28913 changes a comment of the rail file only). The write takes 75 ps longer at ss, from the slower word line and the weaker
access device at the lower VFBB together (the two were not run apart). The model bench at tt also prints model_standby_ratio = 0.755, which its
row judges at ff only. The macro bench at tt reads an idle access well as high as 0.139 V within an access
(idle_pwa_peak_v), which is the previous row's well on its way back to VRBB at the fastest cycle. Note that the
access_safe bench, whose well peak no row judges, already read 0.4502 V at ss, 105 C before.

The decoder's own timing deck (benches/blocks/decoder_timing.sp at ss, -40 C, 1.62 V, `ngspice -b`,
schematic row) reads, before (ac542c0) and after (0ae9f76):

| Figure | Before | After |
|---|---|---|
| predecode_ns | 0.2110 | 0.2721 |
| rs_rise_ns | 0.4623 | 0.4751 |
| rs_fall_ns | 0.4162 | 0.4457 |
| wl_delay_ns | 0.3787 | 0.3957 |
| wl_rise_ns | 0.2052 | 0.2806 |
| wl_fall_ns | 0.4790 | 0.4892 |

The predecoder's 61 ps come out of the 0.834 ns by which the address settles before DEC_EN at ss, -40 C
(crossing table, design notes).

## Idle leakage of the columns and sense amplifiers

Once the decoder is cut, the 16 columns and the 16 sense amplifiers are the next share of the macro's idle
current at 105 C. In idle PCH_N is low, WE and SAE are low, DQ holds the last data and Q the last word read,
so each block holds a few devices off with the whole supply across them. Their current is read from
benches/blocks/column_leakage.sp and benches/blocks/sense_leakage.sp. Each deck holds two copies of its block
on supplies of their own, one for each data value, and takes the mean supply current over the last 100 ns
of a 400 ns transient, with gmin cut to 1 fS as in the standby bench. The tail node of the sense amplifier
and the stack nodes of the write driver float in idle and settle over tens of nanoseconds, so neither an
operating point nor a short run gives the settled figure. `make block-leakage` (scripts/block_leakage.py)
runs both decks at every corner and both supplies at 105 C, two ngspice runs at once in about a minute and a
half, and writes build/block_leakage.md. The total in the tables is 16 columns and 16 sense amplifiers, each
at its worse data value.

**Before.** On the blocks as they landed (commit 35e45b5, `make block-leakage`, schematic, 105 C):

| Corner | VDD | Column, DQ low (nA) | Column, DQ high (nA) | Sense, Q high (nA) | Sense, Q low (nA) | Total (nA) |
|---|---|---|---|---|---|---|
| tt | 1.62 V | 0.0921 | 0.1259 | 0.2054 | 0.1953 | 5.301 |
| tt | 1.98 V | 0.1127 | 0.1594 | 0.2466 | 0.2324 | 6.496 |
| ss | 1.62 V | 0.0388 | 0.0490 | 0.1084 | 0.1084 | 2.519 |
| ss | 1.98 V | 0.0453 | 0.0661 | 0.1264 | 0.1257 | 3.080 |
| ff | 1.62 V | 0.2709 | 0.3706 | 0.5749 | 0.5109 | 15.128 |
| ff | 1.98 V | 0.3401 | 0.4626 | 0.7182 | 0.6319 | 18.893 |
| sf | 1.62 V | 0.2344 | 0.2376 | 0.4237 | 0.3715 | 10.582 |
| sf | 1.98 V | 0.2930 | 0.3042 | 0.5328 | 0.4647 | 13.392 |
| fs | 1.62 V | 0.0772 | 0.3419 | 0.4455 | 0.4641 | 12.896 |
| fs | 1.98 V | 0.0897 | 0.4004 | 0.5114 | 0.5319 | 14.916 |

The PMOS devices of both blocks that are off in idle were already drawn at 0.25 um, so the minimum-length
pfet_01v8 figure of 116 nA per um does not appear here. What was left came from three places (each device's
drain current saved over the same window in a scratch copy of the decks at ff, 1.98 V):
- The minimum-length nfet_01v8 devices with VDD across them. At ff, 105 C a 2 um device at 0.15 um passes
  0.256 nA and at 0.18 um 0.045 nA. The column's WE device (XN1 or XN3, whichever sits over the data device
  that is on) gave 0.25 nA alone, the sense amplifier's tail 0.19 nA through its reset devices and the
  input pair, and the 1 um set and reset devices of the output latch and the Q buffer's NMOS about 0.1 nA
  each.
- Narrow PMOS at 0.25 um. The kit's bin for 0.42 um to 0.55 um width and 0.25 um to 0.5 um length leaks far
  more than its neighbours: a 0.42 um pfet_01v8 at 0.25 um passes 0.139 nA at ff and 0.354 nA at fs, against
  0.016 nA and 0.043 nA at 0.84 um. The column's DQ inverter (XP10) and the output latch's keepers (XP34,
  XP35) are of that size.
- Everything else, mostly junctions and devices at 0.25 um, about 0.05 nA a block.

A single-device deck at 105 C, 1.98 V (the kit's own corners, drain at VDD, gate and source at the rail)
chose the sizes. Off currents at ff, with the drive at ss, -40 C, 1.62 V beside them:

| Device | W / L (um) | Off, ff, 105 C (nA) | Off, fs, 105 C (nA) | On, ss, -40 C (uA) |
|---|---|---|---|---|
| nfet_01v8 | 2 / 0.15 | 0.256 | 0.034 | 771 |
| nfet_01v8 | 2 / 0.18 | 0.045 | 0.011 | 676 |
| nfet_01v8 | 0.42 / 0.15 | 0.034 | 0.002 | 124 |
| nfet_01v8 | 0.42 / 0.18 | 0.006 | 0.002 | 118 |
| pfet_01v8 | 0.42 / 0.25 | 0.139 | 0.354 | 22.1 |
| pfet_01v8 | 0.42 / 0.5 | 0.003 | 0.004 | 11.5 |
| pfet_01v8_hvt | 0.42 / 0.25 | 0.007 | 0.010 | 20.3 |

nfet_01v8 has no high-Vt variant, and 0.18 um is where its leakage falls most: 0.25 um and 0.35 um at
0.42 um width leak more than 0.18 um in the kit's bins. A stack was not needed anywhere, because the write
driver already stacks its WE device on its data device, and only the branch whose data device is on leaves
one device to hold the bitline.

**The change.** Device by device (commit 194937e):

| Block | Device | Was | Now | Why |
|---|---|---|---|---|
| column | XN1, XN3 (WE) | nfet 2 / 0.15 | nfet 2 / 0.18 | alone against the precharged bitline when the data device is on |
| column | XN10, XN11 (DQ inverters) | nfet 0.42 / 0.15 | nfet 0.42 / 0.18 | one is off with VDD across it for either DQ |
| column | XP10 (DQ inverter) | pfet 0.42 / 0.25 | pfet_01v8_hvt 0.42 / 0.25 | the leaky narrow bin; high Vt keeps the size and 92% of the drive |
| column | XP11 | pfet 0.84 / 0.25 | pfet_01v8_hvt 0.84 / 0.25 | off with DQ low |
| sense | XN0 (tail) | nfet 2 / 0.15 | nfet 2 / 0.18 | the idle tail sits near VDD through the input pair |
| sense | XN32, XN33 (set, reset) | nfet 1 / 0.15 | nfet 1 / 0.18 | one is off with VDD across it for either Q |
| sense | XN36, XN37 | nfet 0.42 / 0.15 | nfet 0.42 / 0.18 | off with S and R low |
| sense | XN34, XN35 (keepers) | nfet 0.42 / 0.15 | nfet 0.42 / 0.18 | one is off for either Q |
| sense | XP34, XP35 (keepers) | pfet 0.42 / 0.25 | pfet 0.42 / 0.5 | the leaky narrow bin; a keeper can be weak, and a weaker one is overpowered sooner |
| sense | XN20 (Q buffer) | nfet 1 / 0.15 | nfet 1 / 0.18 | off while Q is high |

**After.** The same decks on commit 194937e (`make block-leakage`, schematic, 105 C):

| Corner | VDD | Column, DQ low (nA) | Column, DQ high (nA) | Sense, Q high (nA) | Sense, Q low (nA) | Total (nA) |
|---|---|---|---|---|---|---|
| tt | 1.62 V | 0.0332 | 0.0330 | 0.0958 | 0.0987 | 2.110 |
| tt | 1.98 V | 0.0378 | 0.0420 | 0.1022 | 0.1052 | 2.356 |
| ss | 1.62 V | 0.0251 | 0.0249 | 0.0837 | 0.0854 | 1.768 |
| ss | 1.98 V | 0.0283 | 0.0330 | 0.0881 | 0.0898 | 1.965 |
| ff | 1.62 V | 0.0632 | 0.0632 | 0.1373 | 0.1440 | 3.316 |
| ff | 1.98 V | 0.0757 | 0.0798 | 0.1540 | 0.1613 | 3.858 |
| sf | 1.62 V | 0.0697 | 0.0695 | 0.1357 | 0.1300 | 3.287 |
| sf | 1.98 V | 0.0821 | 0.0863 | 0.1522 | 0.1449 | 3.816 |
| fs | 1.62 V | 0.0222 | 0.0233 | 0.1243 | 0.1465 | 2.718 |
| fs | 1.98 V | 0.0243 | 0.0301 | 0.1334 | 0.1588 | 3.021 |

At ff, 1.98 V the 16 columns and 16 sense amplifiers went from 18.9 nA to 3.86 nA, and the worst corner is
now ff at 3.86 nA. What remains in the sense amplifier is the reset path through XP7, XP8, the input pair and
the tail (0.07 nA together), the S and R inverters' NMOS carrying their PMOS's leakage, and junctions. In the
column it is the precharge devices' junctions and the two write stacks.

The longer NMOS cost some speed in the read and almost none in the write (0.6228 ns at ss, -40 C against
0.6219 ns in the datasheet's run). On the access bench at ss, -40 C the read
went from 4.4775 ns to 4.5213 ns (+44 ps, of which 6 ps is SAE rising later behind the larger tail gate and
the rest the slower tail and output stage), and at fs, -40 C from 3.541 ns to 3.600 ns (`signoff sim
signoff/plumwell.toml access --corner ss --at temp=-40` on a copy of commit 35e45b5 and on commit 1e0563a,
and `--corner fs --at temp=-40` on both, extracted row). Because SAE comes a little later, the split at SAE
grew at ss, -40 C from 385.7 mV to 402.8 mV and at fs, -40 C from 259.9 mV to 270.0 mV. The remaining rows on
commit 1e0563a (extracted row, the other blocks schematic):

| Row | Limit | Figure | Run |
|---|---|---|---|
| read_access | at most 5 ns | 4.5213 ns at -40 C, 4.3234 ns at 105 C | `access --corner ss` |
| bitline_split_at_sae | at least 150 mV | 402.8 mV at -40 C, 348.8 mV at 105 C | `access --corner ss` |
| bitline_split_at_sae_fast | at least 100 mV | 164.8 mV at -40 C, 241.9 mV at 105 C | `access --corner ff` |
| bitline_split_at_sae_fs_cold | at least 100 mV | 270.0 mV | `access --corner fs --at temp=-40` |
| write_time, write_read_back | at most 3 ns, 0 | 0.6228 ns, 0 | `write --corner ss` |
| write_mismatch | at most 3 ns, worst of 30 | 0.4676 ns at sf (mean 0.4364, sigma 0.0183), every sample flipped | `write_mismatch` |
| average_power | at most 400 uW | 339.1 uW | `power --corner tt` |
| function_typical | 0 errors | 0 (VRBB dip 37.87 mV, VFBB dip 9.78 mV) | `macro --corner tt` |

The sense_offset rows read +33.2 / -29.0 mV at ss and +35.1 / -30.1 mV at fs (mean plus or minus 3 sigma of
30, `signoff sim signoff/plumwell.toml sense_offset` on commit 194937e, schematic), against +27.8 / -29.2 mV
and +28.0 / -28.4 mV before. The sense amplifier is not the cause. A copy of commit 35e45b5 with only the new
sense amplifier reads +26.9 / -27.8 mV at fs in the same bench, and the block deck of 30 amplifiers on one
ramp (benches/blocks/sense_offset.sp with the _mm models) gives a sigma of 8.93 mV against 9.30 mV at ss,
-40 C, and 10.23 mV against 10.71 mV at fs, 105 C, new against old. The column sits ahead of the amplifier in
the offset deck, and its two high-Vt devices draw their mismatch through another model card, so every device
after them gets another draw of the fixed seed. The rows keep a margin of 15 mV.

The access bench at ff reads an access-well peak of 0.461 V at -40 C and 0.474 V at 105 C, above the 0.45 V
that the well_peak rows hold at ss and fs, and a device voltage of 2.759 V at ff, -40 C. Neither row is judged
at ff, and neither figure comes from the column or the sense amplifier.

## Write under mismatch at fs, -40 C

The write_mismatch row runs at sf, -40 C, which its reason calls the weak access device against the strong
pull-up. In this kit sf is the fast-NMOS corner, so the hardest write, a slow access device against a fast
pull-up, is fs, -40 C, 1.62 V. benches/write_mismatch_fs_cold.sp is the same deck with the sequencer's edges
at that corner. They come from the write bench at fs, -40 C, in a scratch copy of its deck that saved DEC_EN,
PCH_N, WE and WL_EN and ran at a 20 ps step. The access bench at its 100 ps step puts WL_EN 2.399 ns after
CLK at the same corner, 0.22 ns later, as the design review of the built macro found at ss. The finer figures
are taken because they are nearer the circuit. The coarser ones would shorten the word line by about 0.22 ns,
which is far less than the write's margin below. Each edge is placed from the CLK edge that
starts it, at the fastest cycle (CLK 4.5 ns high, 2.5 ns low), with the ramp of its 10-90% time in that bench:

| Edge | From | Delay (ns) | 10-90% (ps) |
|---|---|---|---|
| DEC_EN rising | CLK rising | 0.303 | 92 |
| PCH_N rising | CLK rising | 0.740 | 331 |
| WE rising | CLK rising | 1.216 | 410 |
| WL_EN rising | CLK rising | 2.175 | 99 |
| WL_EN falling | CLK falling | 0.598 | 66 |
| WE falling | CLK falling | 0.701 | 155 |
| DEC_EN falling | CLK falling | 0.768 | 70 |
| PCH_N falling | CLK falling | 1.315 | 164 |

The word line of row 0 is then high for 2.880 ns (50% to 50%, shortest of both writes and of 30 samples), and
the deck prints it as word_line_high_ns. The bench is write_mismatch_fs_cold in the sign-off configuration,
with the post of write_mismatch, and has no row yet.

Over 30 samples at fs, -40 C, 1.62 V every cell flipped both ways, and the write time (word line at 50% to
90% of the rising node's final level) was 0.4316 ns at worst, 0.4043 ns on average, with a sigma of
0.0151 ns (`signoff sim signoff/plumwell.toml write_mismatch_fs_cold --corner fs --at temp=-40 --samples
30` on commit 1e0563a, schematic). The nominal cell takes 0.402 ns. That is about 2.45 ns inside the word
line's high time.

fs is nonetheless not the corner of the longest write time. The same bench at sf reads 0.4676 ns at worst
(mean 0.4364 ns), because after the cell has flipped, the rising node is pulled the rest of the way by the
cell's long pull-up, which is slow at sf. The flip itself is later at fs. From the same runs' waveforms, the
word line at 50% to the point where Q and QB cross takes 0.140 ns at worst and 0.129 ns on average at fs,
against 0.120 ns and 0.093 ns at sf. So fs, -40 C has the least write margin and sf, -40 C the longest time to
90%, and both are far inside the word line's high time. A row at fs would be judged against that high time.

**Run times.** On the 8-core machine with other runs beside it, one thread a run: `make block-leakage` 94 s of
wall time at two runs at once, write_mismatch_fs_cold about 25 s a sample (30 samples in about 13 minutes on
one core), the macro bench at tt 17 minutes.

## Sequencer on its extracted cells

**Read access at ss, 1.62 V took 5.71 ns once the sequencer's cells carried their junctions.** The benches had
simulated the sequencer's kit cells from the kit's plain netlists, which give no device a junction area and no
cell any wiring. Each kit cell of the routed netlist now has a [[cell]] entry with parasitics "c" in
signoff/plumwell.toml, so every bench, the model bench included, simulates it as Magic extracts it from the
kit's layout. make all extracts the same cells with `signoff extract`, because Magic names their inner nets
without the kit netlists' '#', and the decks save the nets that the device-voltage posts read. With only that
change the access bench read in 5.714 ns at -40 C and 5.265 ns at 105 C, with WL_EN 4.15 ns and SAE 5.03 ns
after CLK at -40 C, against 4.279 ns before (`signoff sim signoff/plumwell.toml access --corner ss` on commit
613b07e with the [[cell]] entries of commit 13a8e34, extracted row). Every read was still right.

**The old wake-up chain followed the wrong corner.** The wells are moved by the controller's thick NMOS
switches and reach their access levels latest at fs and hot. The clkdlybuf4s25 stages are slowest at ss and
cold, where their high-Vt PMOS loses most. On the extracted cells the access well reached 0.25 V 0.43 ns
before the word line reached 10% in a write at fs, 105 C, but 1.62 ns before at ss, -40 C (the access bench at
every corner and both temperatures, same tree, extracted row), so the length that fs, 105 C needs cost about a nanosecond at
ss, -40 C. The delay of one stage of each kind, from a scratch deck of four stages of extracted cells driven by
an and2_4 as the gated clock is (not kept), against the wells' wake (DEC_EN to both wells at their access
levels, worst access, same access runs):

| Corner | Wells' wake | clkdlybuf4s25, and2_2 | nand2_1, inv_8 | nand4_1 with B and C high, inv_2 | and4_4, three inputs tied | dlygate4sd3, and2_2 |
|---|---|---|---|---|---|---|
| ss, -40 C | 2.49 ns | 0.630 ns | 0.276 ns | 0.254 ns | 0.389 ns | 0.646 ns |
| ss, 105 C | 2.68 ns | 0.579 ns | 0.300 ns | 0.271 ns | 0.431 ns | 0.713 ns |
| fs, -40 C | 2.25 ns | 0.465 ns | 0.233 ns | 0.204 ns | 0.324 ns | 0.858 ns |
| fs, 105 C | 2.57 ns | 0.466 ns | 0.259 ns | 0.225 ns | 0.370 ns | 0.854 ns |
| sf, -40 C | 1.90 ns | 0.524 ns | 0.214 ns | 0.200 ns | 0.303 ns | 1.107 ns |
| ff, -40 C | 1.00 ns | 0.250 ns | 0.121 ns | 0.103 ns | 0.163 ns | 0.447 ns |
| ff, 105 C | 1.24 ns | 0.273 ns | 0.147 ns | 0.123 ns | 0.203 ns | 0.497 ns |

The wells take 3% longer at fs, 105 C than at ss, -40 C, the clkdlybuf4s25 stage 26% less. A NAND whose NMOS
stack pulls down an inverter's input is slow where the NMOS is slow and gets slower when hot, as the wells do.

**Four chains were dropped on the way.**
- A dlygate4sd3 stage follows the wells best (its 0.5 um devices are slow at fs, 105 C), but the kit's
  ss_n40C_1v60 Liberty gives it 1.08 ns against 0.52 ns for the extracted cell at ss, -40 C, 1.60 V, and the
  synthesised netlist with it and six NAND2 stages raised WL_EN 4.45 ns after CLK at that Liberty (OpenSTA, gate level).
- AND4 stages with the previous tap on three inputs follow the wells as closely, but when the three inputs
  fall together their inner stack nodes are coupled 0.44 V below VSS, and the access bench read 2.06 to
  2.12 V across the top NMOS at ss and fs, -40 C (uncommitted attempts, extracted row).
- A NAND2 into an inverter that drove two loads came back from the flow as two inverters: the clock tree step
  clones each inverter on a clock net for every load, which doubled the NAND's load. Every inverter of the
  chain now drives one input, and the stage that feeds both the TRIM select and the trim stage is an AND.
- Six NAND2 stages into inv_8 and an and2_4 met every timing row, but raised the average power at tt to
  400.7 uW (power bench in the sign-off run on commit 13a8e34, extracted row). A NAND2 stage spends about 820 fJ for each ns
  of delay at tt whatever its inverter's size, a nand4_1 with its two middle inputs tied high and an inv_2 as
  load about 530 fJ (a scratch deck of four stages that integrated the stages' supply charge, not kept). The chain is now seven such NAND4 stages and an and2_1. They follow
  the wells a little less closely, so they take a stage more at ss. With one stage less the gate-level run at
  ff_100C_1v95 raised WL_EN 0.07 ns before the ff core's wells were awake.

**WE after WL_EN made the write 3.1 ns long.** A write's falling bitline pulls the addressed access well down
through the access devices' junctions, and at fs, 105 C the well reached 0.25 V 0.25 ns later in a write than
in a read. With WE gated by WL_EN the well no longer dipped, but the write at ss, -40 C took 3.105 ns from the
word line at 50% to 90% of the cell's level against 0.695 ns (`signoff sim signoff/plumwell.toml write
--corner ss`, uncommitted attempt, extracted row): the cell's read current pulls its high bitline down before the write
driver starts, and after the flip the high node is pulled up through that bitline. WE comes from the gated
clock again. In a write at fs, 105 C the access well then settles at about 0.28 V, because its junctions to
the low bitline are forward biased by the well itself, and the word line reaches 10% there.

**WL_EN from an inverter on the chain fell after the row select.** With WL_EN driven by an inv_4 from the TRIM
select, the falling CLK reached WL_EN only once the chain had cleared, through each NAND's pull-up into its
large inverter, and the gate-level bench counted 230 release_order and 232 to 234 word_line_unsafe failures in
each SDF run (scripts/sequencer_bench.sh on an uncommitted stage, gate level). WL_EN now comes from a nor2b_4 that
takes the gated clock itself, so it falls two gate delays after CLK.

**The synthesised netlist refused a tie cell.** The chain's tied inputs bring in a conb_1, whose unused LO
output scripts/sequencer_spice.py took for an unconnected pin, and make all stopped. A tie cell's unused
output is now left open on a net of its own, and any other open pin is still an error
(tests/test_sequencer_spice.py).

**The sense request needs no delay cell.** SAE fires when the sequencer's request and the replica word line
are both high. The request now comes from the selected tap through one nor2_2, so the replica word line sets
SAE at every corner the access bench runs.

**Precharge came back after the next rising edge at the slow Liberty corner.** The or3_1 and buf_4 behind the
release delays took 3.1 ns from the falling CLK to PCH_N at ss_n40C_1v60, so the previous access's precharge
ended inside the next one (222 precharge_order failures in the slow SDF run of scripts/sequencer_bench.sh on an
uncommitted stage of this work, gate level). One or2_4 of the gated clock and
the precharge tap now drives PCH_N.

**The gate-level bench paired a fast sequencer with typical wells.** The fast SDF run raised WL_EN before the
core's wells were awake in every access (464 failures, same bench on an uncommitted stage, gate level),
because the core ran at its typical figures while the
chain now follows the wells to the fast corner. The core now runs at the model bench's fits for the transistor
corner nearest each Liberty corner: tt with its defaults, ss_n40C_1v60 with ss (-40 C, 1.62 V) and
ff_100C_1v95 with ff (105 C, 1.98 V), which replaces ff_n40C_1v95 in this bench. The flow still times its
fast corner at ff_n40C_1v95. Note that the kit's Liberty puts a NAND4 stage at about 0.7 of the extracted cells'
delay at ff (OpenSTA at ff_n40C_1v95 against a scratch deck of four stages at ff, -40 C,
1.98 V), so the gate-level fast run is the tightest view of the wells' order, and the transistor benches
are the measure. The slow SDF run has the row sequencer_slow_liberty.

**The core kept a row idle through its next access.** With the ss figures the slow SDF run counted 36
wells_release failures (same bench, uncommitted stage, gate level). A row selected twice in a row rose again before its release delay (2.44 ns at ss) had
run out, the stale release then marked its wells idle while its row select was high, and after the second
access they never rose to idle. The core now moves a row's wells only if the row select is still in the same
state at the end of the move.

**The write under mismatch at fs, -40 C** has the new edges from the write bench at fs, -40 C in a scratch copy
of its deck that saved DEC_EN, PCH_N, WE and WL_EN at a 20 ps step (commit f238b34, extracted row):

| Edge | From | Delay (ns) | 10-90% (ps) |
|---|---|---|---|
| DEC_EN rising | CLK rising | 0.399 | 100 |
| PCH_N rising | CLK rising | 0.831 | 338 |
| WE rising | CLK rising | 1.409 | 457 |
| WL_EN rising | CLK rising | 2.569 | 261 |
| WL_EN falling | CLK falling | 0.626 | 82 |
| WE falling | CLK falling | 0.909 | 176 |
| DEC_EN falling | CLK falling | 1.026 | 81 |
| PCH_N falling | CLK falling | 1.592 | 218 |

With these edges the word line of row 0 is high for 2.467 ns at the fastest cycle (the shortest of both writes
and of 30 samples, 2.88 ns with the old chain), and the worst of the 30 writes takes 0.4707 ns (`signoff sim
signoff/plumwell.toml write_mismatch_fs_cold --corner fs --at temp=-40` on commit f238b34 with the new edges,
schematic). The row write_mismatch_fs_cold, which holds the write inside that high time, is tightened from
2.8 to 2.4 ns.

**Result.** On the kept circuit (run H, the sign-off run of .ci/run on a clean clone of commit f238b34,
extracted row, and `signoff sim signoff/plumwell.toml access --corner fs` on the same circuit for fs, 105 C,
which no row judges):

| Figure | ss, -40 C | ss, 105 C | fs, -40 C | fs, 105 C | ff, -40 C | ff, 105 C |
|---|---|---|---|---|---|---|
| read_ns, TRIM low | 4.713 | 4.684 | 3.687 | 3.911 | 2.051 | 2.323 |
| read_ns, TRIM high | 4.902 | 4.880 | | | | |
| step_wl_en_ns | 3.265 | 3.342 | 2.571 | 2.762 | 1.388 | 1.593 |
| pwa_at_wl10_v | 0.2952 | 0.2913 | 0.2857 | 0.2783 | 0.3076 | 0.3047 |
| pwd_at_wl10_mv | 2.08 | 1.27 | 1.22 | 1.11 | 1.15 | 1.49 |
| split_at_sae_mv | 202.8 | 163.5 | 125.0 | 120.4 | 284.5 | 230.5 |
| device_voltage_v | 1.900 | 1.889 | 1.942 | 1.889 | 2.355 | 2.277 |

The macro bench at the fastest cycle has no error at any corner, and the access well is at 0.272 V or more
when a word line reaches 10% (fs, run H). The average power at tt is 382.4 uW, of which the sequencer takes
160.1 uW, the write at ss, -40 C takes 0.699 ns, and the macro idles at 135.2 nW at worst (ff, 1.98 V). The
gate-level bench reads 0 failures at all three Liberty corners. The device-voltage rows of the access bench
are met on the extracted cells, whose junctions hold the stack nodes that the plain netlists let fall below
VSS. The largest figure at ss and fs, -40 C is 1.942 V on the clock gate, and at ff, which no row judges, the
columns' NMOS reach 2.355 V.

