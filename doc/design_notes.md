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
