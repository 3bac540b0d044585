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

## Simulation cost

**Each whole-array ngspice run holds about 2.6 GB.** The kit's sky130_fd_pr__nfet_01v8 is a subcircuit
whose binned model cards depend on instance parameters, so ngspice copies them into every instance. A
scratch deck of identical nfet_01v8 instances held 30 MB with 10 of them, 119 MB with 100 and 418 MB with
400, and 330 MB with 400 in the kit's compatibility mode. The largest resident sizes measured by
`/usr/bin/time -v` around `signoff sim` were 2.58 to 2.61 GB for the power, access, standby and macro
benches. Nine or ten such runs at once on a 24 GB machine had one of them killed for memory, so CI and
`make signoff` pass `signoff run -j` a core count limited to one run per 3 GB of available memory.

**The whole-macro deck took 18 minutes at tt.** That was 1068 s of wall time with the default sparse
solver, with four more macro runs beside it. On 40 ns of the same deck (scratch copies of the deck that
`signoff sim` writes, with its ngspice set-up) the transient took 88 s with the default solver and 46 s
with KLU, for 3,252 and 3,175 Newton iterations. The set-up of the circuit took 14 s of that with the ngspice set-up that
signoff's runs use (the kit's `ng_nomodcheck` and compatibility mode), and 300 s without it. The transient benches of the whole macro now
set `.option klu`. The operating-point benches keep the default solver, because with KLU the standby bench
at ff, sf and fs, 1.98 V settled on a false point that drew about 7 mW from VDD, for both arrays.

## Standby leakage ratio

The ratio misses 0.6 at every corner. The table gives its three recorded attempts, each from
`signoff sim signoff/plumwell.toml standby --corner C` on the schematic at 105 C, as 1.62 V / 1.98 V.

| Corner | 1: kit well diode | 2: well diode without its series resistance | 3: select inverter NMOS at 0.18 um |
|---|---|---|---|
| tt | 1.429 / 1.245 | 1.479 / 1.279 | 1.457 / 1.255 |
| ss | 1.701 / 1.511 | 1.761 / 1.551 | 1.759 / 1.549 |
| ff | 0.904 / 0.797 | 0.930 / 0.813 | 0.887 / 0.770 |
| sf | 1.185 / 0.993 | 1.231 / 1.024 | 1.207 / 0.999 |
| fs | 1.707 / 1.571 | 1.756 / 1.606 | 1.748 / 1.597 |

Attempt 1 read the kit's diode card, whose series resistance gave the solver its false microampere (see
the well load above), so its figures are not comparable in detail. In attempt 3 at tt, 1.62 V the biased
array draws 18.79 nW (73.4 pW a bit) against 12.89 nW (50.4 pW a bit) for the grounded-body array. The 16
controllers account for about 7.7 nW of it by the block deck's 483 pW each, which leaves the cells and
wells of the biased array near 0.86 of the baseline, not far from finding R9's estimate that junction
leakage dominates at tt, ss and fs. The biased array draws less than the baseline only at ff (and at sf,
1.98 V, about equal). The series VFBB pair that was not taken would have brought tt, 1.62 V to about 1.33
by the same block-deck estimate. The next steps are a controller whose standby path holds no device with gate drive towards VRBB, and
the VRBB sweep, which is not run yet.

**The drawn row's junctions.** The bitcell's junctions are now those of its extraction: the bitline contact
carries a whole terminal (ad 0.1218 um2, pd 1.42 um, from 0.0609 and 0.71), because each row's access well is
its own and the mirrored row above cannot share it, and the pull-up's VDD side half of a shared contact
(as 0.0609 um2, ps 0.71 um, from 0.1218 and 1.42). Driver and access storage-node terminals are as before.
The table gives the ratio with these junctions in the baseline and the extracted row in the biased array,
together with the controller redesigned since attempt 3 and the well loads measured from the layout
(`signoff sim signoff/plumwell.toml standby --corner C`, 105 C, 1.62 V / 1.98 V).

| Corner | Drawn row, extracted | Biased / baseline power a bit at 1.62 V |
|---|---|---|
| tt | 1.068 / 0.971 | 57.2 / 53.5 pW |
| ss | 1.431 / 1.315 | 47.4 / 33.1 pW |
| ff | 0.634 / 0.588 | 101.7 / 160.5 pW |
| sf | 0.653 / 0.597 | 114.2 / 174.9 pW |
| fs | 1.553 / 1.451 | 53.5 / 34.4 pW |

At tt the same bench on the schematic row (`--schematic`) gives 1.016 / 0.928 with the old junctions and
1.024 / 0.937 with the drawn ones, so the unshared bitline contact costs about 0.8 nW in each array and
moves the ratio up by 0.01, and the extracted row adds 0.6 nW more to the biased array. The drawn junctions
therefore do not help the ratio. The ratio is met only at ff and sf at 1.98 V.

**Run times.** Wall times of `signoff sim signoff/plumwell.toml BENCH --corner C` on the design as it stands,
measured by `/usr/bin/time -v` on an 8-core machine with up to seven ngspice runs at once, one thread each:

| Bench | Wall time |
|---|---|
| macro (whole macro, 64 accesses) | tt 551 s, ss 552 s, ff 507 s, sf 587 s, fs 474 s |
| macro_safe | tt 508 s, ss 533 s |
| access, access_safe (two temperatures side by side) | 90 s, 94 s at ss |
| write, power | 59 s at ss, 132 s at tt |
| powerup (six supply orders) | 29 to 39 s |
| standby (two supplies side by side) | 67 to 185 s |
| hold, read (30 samples over several cores) | 3 to 5 s |

Each whole-macro run peaked at 2.63 GB.

## Measurement

**The planted swap of the well outputs gave no figure instead of a failing one.** With the controller's
outputs swapped, the access well of an addressed row goes to VSS and never reaches VFBB - 0.15 V, so the
access post stopped at that step time and the wells_in_order row had no value (the fault run of
`signoff run signoff/plumwell.toml`). A step that never comes now leaves only its own figure out, with
the reason on the error output, and the wells are still judged at every word-line edge. On the same
faulty run tables the post now reads five of five accesses out of order, the access well at 8 mV and the
driver well at 397 mV when the word line reaches 10%, while the read itself still takes 4.43 ns at ss,
-40 C. A row whose figure is left out still fails in sign-off.
