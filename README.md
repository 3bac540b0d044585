# Plumwell

Plumwell is a 16-word by 16-bit retention SRAM macro in SKY130 for an industrial microcontroller. It keeps
its data at low leakage while it sits idle by biasing the bodies of its NMOS devices row by row. Every row
has two isolated p-wells in one deep n-well, one for the access devices (PWA) and one for the drivers (PWD).
In standby both wells sit at the reverse rail VRBB, which raises the threshold. When a row is addressed, its
controller moves PWA to the forward rail VFBB for a strong access device and returns PWD to ground to keep
the read margin, and only then does the word line rise. Both wells go back to VRBB after the word line has
fallen.

```
 CLK RSTN CEN WEN TRIM A[3:0] D[15:0]                  VFBB VRBB
        |                                                |    |
 +--------------+ DEC_EN WL_EN  +-----------+ RS[15:0] +--v----v----+ PWA,PWD +-------------+
 |  sequencer   |-------------->| decoder + |--------->| row        |-------->| 16 x 16     |
 |  (SV, hd     | AQ[3:0]       | WL driver | WL[15:0] | controllers|  wells  | 6T array    |
 |   cells)     |-------------->|           |------------------------------->| (deep NW)   |
 |              | PCH_N WE DQ[15:0]                                          +------+------+
 |              |---------------------------> precharge + write drivers x16 --------| BL,BLB
 |              | SAE  ----------------------> StrongARM sense + latch x16 ----------+--> Q[15:0]
 +--------------+
```

## Status and results

Every block is a hand-written transistor schematic except the row leaf (sixteen cells and their well
controller), which is drawn and extracted, and the sequencer, which is placed and routed with the kit's
standard cells and simulated as transistors with its extracted wire capacitance, each of its cells as Magic
extracts it from the kit's layout. Every bench of the macro
simulates the extracted row with the well loads measured from its drawn wells. The rails sit at VFBB = 0.28 V
and VRBB = -0.3 V (benches/common/rails.sp). The sense amplifiers fire when both the sequencer's request and a
replica word line (spice/plumwell_replica.sp) are high. While VDD ramps, a native keeper on every word line
and a native clamp on every access well, held on by one power-on node per array, keep the word lines low and
the access wells near VRBB (spice/plumwell_wlkeeper.sp, spice/plumwell_wellclamp.sp and
spice/plumwell_poweron.sp). Every periphery device that is off in idle with the full supply across it is a
high-Vt PMOS, a 0.18 um NMOS or a long keeper, so that the macro idles at the scale of its array.

The datasheet (doc/datasheet.md) gives every row at every corner with its view and run. The worst cases are
below, with the extracted row. Run H is the sign-off run of .ci/run on a clean clone of commit f238b34.

| Row | Limit | Figure, worst case | Where | Status |
|---|---|---|---|---|
| standby_leakage_ratio | at most 0.6 at 105 C | biased array over grounded-body array: ff 0.493, sf 0.501; tt 0.925, ss 1.477, fs 1.693 | 1.62 V, run H | met at ff and sf; out of reach at tt, ss and fs, pending |
| standby_leakage_ratio_stretch | at most 0.45 (stretch) | 0.501, array | sf, 1.62 V, run H | missed, gates nothing |
| hold_snm | at least 300 mV, mean less 3 sigma of 30 | 508.5 mV | sf, -40 C, run H | met |
| read_snm | at least 100 mV, mean less 3 sigma of 30 | 170.8 mV | sf, 105 C, run H | met |
| read_access | at most 5 ns | 4.713 ns (105 C: 4.684 ns) | ss, -40 C, run H | met |
| read_access_stretch | at most 3 ns (stretch) | 4.713 ns | ss, -40 C, run H | missed, gates nothing |
| write_time | at most 3 ns | 0.699 ns | ss, -40 C, run H | met |
| average_power | at most 400 uW | 382.4 uW, whole macro from every supply and rail | tt, 1.8 V, 27 C, 50 MHz with CLK 10 ns high and 10 ns low, five words written and each read back at once (0x5555, 0xAAAA, 0x3C3C, 0xC3C3, 0x0FF0), run H | met |
| function_typical, function_corners | 0 errors | 0 | every corner, run H | met |
| startup | 0 rows forward | 0 | every corner, run H | met |
| model_read_access | within 15% of transistors | 0.417% | ss, run H (model decks at 100 ps) | met at every corner |
| sequencer_bench | 0 failed checks | 0 | gate level, tt and ff_100C_1v95 Liberty, run H | met |
| sequencer_reset | 0 unknown outputs | 0 | gate level, run H | met |
| sequencer_route | 0 violations | 0 | flow, run H | met |
| sequencer_setup_slack | at least 0 | 0.00 ns (the input latches borrow) | slow Liberty, run H | met |
| sequencer_hold_slack | at least 0 | 0.1123 ns | fast and slow Liberty, run H | met |

Rows of our own, from the design reviews, are in the datasheet. All of them are met in run H except the
device-voltage row of the power-up bench and the power-up peak of the driver wells, which are listed in
signoff/pending with their figures and reasons. With TRIM high the macro reads in 4.902 ns at ss, -40 C
(read_access_safe_trim, run H, extracted row), and the gate-level run at the kit's slow Liberty has no failure
(sequencer_slow_liberty).

The standby ratio is met where reverse bias cuts the cells' channel current (ff and sf) and out of reach where
their n+ junctions carry most of the power (tt, ss and fs). The design notes keep the three design attempts
at every corner, the sweep of VRBB (doc/vrbb_sweep.md, `make vrbb-sweep`) and the analysis, and doc/attempts/
holds the records of the attempts on the controller and the drawn row. At VRBB -0.3 V, 105 C and 1.62 V the
biased array draws 37.4 pW a bit at tt against 40.4 pW for the grounded-body array, and 72.7 pW against
147.4 pW at ff (standby bench, run H).

### The macro idle at its pins

A user of the macro sees its pins, not its array. The idle bench (benches/idle.sp) runs the whole macro with
every block on a supply source of its own, three accesses and then 2 us with CLK low and CEN high, at 105 C,
every corner and both supplies, and prints each pin's current and each block's power. The idle_power row
holds the power from every pin (VDD, VDDL, VFBB and VRBB) to 300 nW.
The macro idles at 135.2 nW at worst (ff, 1.98 V), and 84 nW of that is the sequencer's standard cells.

| Corner, supply | Macro, every pin | VDD | VDDL | VFBB | VRBB | Array and controllers |
|---|---|---|---|---|---|---|
| tt, 1.62 V | 22.0 nW | 9.69 nA | 2.50 nA | 0.090 nA | -7.23 nA | 8.1 nW |
| tt, 1.98 V | 31.4 nW | 11.03 nA | 3.72 nA | 0.090 nA | -7.26 nA | 10.7 nW |
| ss, 1.62 V | 16.1 nW | 7.85 nA | 1.01 nA | 0.083 nA | -5.72 nA | 6.3 nW |
| ss, 1.98 V | 22.3 nW | 8.73 nA | 1.68 nA | 0.083 nA | -5.72 nA | 8.4 nW |
| ff, 1.62 V | 78.4 nW | 19.29 nA | 27.09 nA | 0.108 nA | -10.62 nA | 15.1 nW |
| ff, 1.98 V | 135.2 nW | 23.99 nA | 42.64 nA | 0.108 nA | -10.70 nA | 21.7 nW |
| sf, 1.62 V | 40.9 nW | 16.36 nA | 5.59 nA | 0.146 nA | -17.76 nA | 16.0 nW |
| sf, 1.98 V | 60.3 nW | 20.01 nA | 7.71 nA | 0.146 nA | -17.76 nA | 21.8 nW |
| fs, 1.62 V | 52.9 nW | 13.25 nA | 18.32 nA | 0.080 nA | -5.84 nA | 8.0 nW |
| fs, 1.98 V | 79.8 nW | 15.28 nA | 24.10 nA | 0.080 nA | -6.00 nA | 10.5 nW |

Figures from run H, extracted row, 105 C. A pin's current flows into the macro, so VRBB's is negative: the rail sinks the wells' junction current. The power of the array and controllers counts VDD, VFBB and VRBB.

![Read access at ss, -40 C](doc/access_ss.png)
![Hold butterfly at tt](doc/hold_butterfly_tt.png) ![Read butterfly at tt](doc/read_butterfly_tt.png)

scripts/plot_results.py draws these from the access bench at ss (commit ac5307d) and the nominal cell's
butterflies at tt (`signoff sim signoff/plumwell.toml hold --corner tt --samples 0` and `read`, commit
393906e, schematic).

### Drawn row

The row leaf is 85.7 um x 6.8 um. Its sixteen cells sit in one deep n-well with the access well (PWA) above
and the driver well (PWD) below the pull-ups' n-well stripe, with p-taps every two cells (4.88 um). The
controller's thick NMOS have their own p-well at VRBB in the same deep n-well, its thick PMOS an n-well of
their own 4.5 um outside it, and its thin NMOS sit on the substrate between the two. The two well-side
switches are single 4 um fingers turned along the row, because a narrow finger leaks twice as much per um.
Both DRC decks (the kit's KLayout deck and Magic's full rules) find no error, LVS matches, and every bench of
the macro simulates the extracted leaf with the well loads measured from the drawn wells:

| Well | Area | Edge | Width | Resistance at tt, 30 C |
|---|---|---|---|---|
| PWA | 59.04 um2 | 83.79 um | 1.46 um | 399 Ohm |
| PWD | 61.46 um2 | 83.91 um | 1.52 um | 383 Ohm |
| controller (VRBB) | 106.79 um2 | | | junction only |

The wake from RS at 50% to the slower well at its access level (the row_wake bench of
`signoff run signoff/plumwell_row.toml` in the run of .ci/run on commit 23f6633, extracted layout, VFBB 0.33 V, VRBB -0.3 V) is held to 1.6 ns by the row_wake row:

| Corner | -40 C | 105 C |
|---|---|---|
| tt, 1.80 V | 0.710 ns | 0.822 ns |
| ss, 1.62 V | 1.262 ns | 1.279 ns |
| ff, 1.98 V | 0.457 ns | 0.580 ns |
| sf, 1.62 V | 1.091 ns | 0.990 ns |
| fs, 1.62 V | 1.048 ns | 1.176 ns |

![Drawn row](doc/plumwell_row.png)

### Routed sequencer

The sequencer is placed and routed by the kit's stock OpenROAD flow ($FLOW_HOME, platform sky130hd) from
flow/config.mk and the constraints in flow/plumwell_sequencer.sdc, on a 60 um x 60 um die. It is timed at
the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5% derate, and CLK is constrained at
the fastest cycle of the pin table (7 ns, 4.5 ns high). The RTL's delay cells, clock gate and
drivers are kept as they are, and no clock tree is built behind the clock gate, because every net there is
part of the self-timed chain. `scripts/sequencer_flow.sh` runs the flow in build/sequencer_flow in about
two minutes on two cores, prints the figures of the sequencer rows and types the routed netlist out as
SPICE (scripts/sequencer_routed.py). The typed-out subcircuit has the logic cells and, on each net, its
extracted wire capacitance to VSS (OpenROAD's extraction with the kit's calibre-derived nominal rules,
ground and coupling together). Tap and filler cells have no devices and are left out, and the flow places no
decap cells. The largest wire resistance times the net's capacitance is about 16 ps (RSTN), so one capacitor
per net is enough.

Each kit cell of the routed netlist has a [[cell]] entry with parasitics "c" in signoff/plumwell.toml, so the
benches simulate it as Magic extracts it from the kit's layout, with its devices' junctions and the cell's
own wiring capacitance. `make all` extracts the same cells into build/extracted with `signoff extract`, and
the decks save their inner nets under the extracted names. A test holds the [[cell]] entries to the cells
that the netlist uses.

The netlist is committed as spice/plumwell_sequencer.sp, and the macro, its benches and
benches/blocks/sequencer_timing.sp include it. After a change of the RTL or the flow, `make
sequencer-routed` runs the flow again and copies the new netlist over it. Two runs give the same netlist,
so the sign-off's rebuilt check compares the committed one with the one that `make all` builds in
build/sequencer_flow. The sequencer_flow bench runs the flow again in its own folder.

The wake-up chain between DEC_EN and WL_EN is seven NAND4 stages, each with the previous tap at its top input,
the two middle inputs tied high and the gated clock next to VSS, into an inv_2, and an and2_1 as the last
stage. Its delay follows the NMOS and rises with temperature, as the wells' wake does, so it is long enough at
fs, 105 C without costing read access at ss, -40 C. TRIM adds an and2_2 stage. WL_EN comes from a nor2b_4
gated by the gated clock, the sense request from a nor2_2 on the same tap, and the replica word line holds
SAE back until the word line is up. The flow reads 0 violations, a setup slack of 0.00 ns (the input latches
borrow) and a hold slack of 0.1123 ns, and DEC_EN rises 0.498 ns after CLK at ss, -40 C (run H, extracted
row). The design notes (sequencer on its extracted cells) give the chains tried and their figures.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| CLK | input | VDD | access clock; an access runs while CLK is high |
| RSTN | input | VDD | sequencer reset, active low |
| CEN, WEN | input | VDD | access and write requests, active low, set up before the rising CLK edge |
| TRIM | input | VDD | static; high adds one short stage to the wake-up chain (safe setting) |
| A[3:0], D[15:0] | input | VDD | word address and write data, set up before the rising CLK edge |
| Q[15:0] | output | VDD | read data, held until the next read |
| VDD, VSS | supply | 1.62 to 1.98 V | core supply, n-wells and deep n-well |
| VFBB | bias rail | 0.28 V | access well of the selected row; every row was run at this level only |
| VRBB | bias rail | -0.3 V, not below -0.4 V | both wells of idle rows, controller p-well |

| Setting | CLK high, at least | CLK low, at least |
|---|---|---|
| TRIM low | 4.5 ns | 2.5 ns |
| TRIM high | 5.5 ns | 2.5 ns |

The plan's fast setting (one delay cell less) is not offered, because at the slow corner it lets the word
line rise before the driver well has settled.

## Real-number model

The model (model/) is event-driven SystemVerilog that runs in Icarus. plumwell_core holds the decoder, the
row controllers and wells, the array and the sense amplifiers, and plumwell_model adds the pins and a timed
sequencer. Every step delay, the cell's read current and the bitline capacitance come from block
simulations at the corner. A read returns the stored word only if the modelled bitline split has reached
50 mV when SAE rises, otherwise Q goes unknown. Functions of the supply, temperature and rails give each
source's standby power (cells' channel and junctions, controllers, wells) and the hold and read margins.
Every parameter can be set by a plusarg of its own name, for example `+t_sense_ns=0.5`.

The model bench runs its block decks, fits the model, runs it and runs the whole macro's read access at the
corner, and prints read_ns, model_read_ns and read_error_pct with the model's other figures:

```
signoff sim signoff/plumwell.toml model --corner tt
```

One bench takes about 2.5 minutes of one core at any corner (126 to 157 s at the five corners, the whole
macro's read access about 100 s of it). The model agrees with the transistors' read access within 0.16%,
0.42%, 0.04%, 0.08% and 0.17% at tt, ss, ff, sf and fs (model bench in run H, model against extracted row, whose decks run at 100 ps while
the access bench runs at 25 ps). Its decks take the sequencer's extracted kit cells from signoff's netlist, as
the other benches do. The model's standby
ratio of the array is held to 0.6 at ff, 105 C, 1.98 V by a row of our own (model_standby_ratio, 0.437 in run H, model). Its planted fault, the cell's pull-ups drawn at the minimum length of
0.15 um in the bitcell (tests/faults/pullup_minimum_length.patch), raises it to 0.992 there, because every
cell's standby channel power grows to 15.6 nW (model bench at ff on a patched copy of commit b47cc62). The drawn row is untouched, so the transistor standby bench,
which simulates it, does not see the slip.

Three records too long for CI come from the model, each fitted from block runs on the schematic leaves at a
few points, with three ngspice runs at once. Each writes a table and a plot into doc/:

| Target | Record | Files |
|---|---|---|
| `make model-leakage` | standby power of each source and the ratio from -40 to 105 C at every corner | doc/model_leakage.md, .png |
| `make model-bias-grid` | the ratio against VRBB from -0.1 to -0.4 V at 105 C, and the read against VFBB at ss, -40 C | doc/model_bias_grid.md, .png |
| `make model-supply` | read access from 1.62 to 1.98 V at every corner | doc/model_supply.md, .png |

## Layout of the sources

| Folder | Contents |
|---|---|
| layout/ | the drawn row leaf, one Magic Tcl script on the kit's device generators; `make layout` writes build/gds/plumwell_row.gds and the well loads measured from it (build/plumwell_wells.sp by python/plumwell/wellload.py) |
| spice/ | one hand-written subcircuit a block (bitcell, row, row controller, decoder, column, sense amplifier, replica word line, power-on node, access-well clamp, word-line keeper), the well load, the array, baseline and macro levels and the idle bench's macro with a supply pin a block, typed out by scripts/make_netlists.py, and the routed sequencer typed out by scripts/sequencer_routed.py |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the real-number model of the macro (plumwell_model, with the core in plumwell_core) and its Icarus bench |
| tb/ | the sequencer's gate-level testbench and reset test for Icarus |
| flow/ | the sequencer's configuration and constraints for the kit's OpenROAD flow, and the scripts it runs between its steps |
| benches/ | sign-off decks (typed out by scripts/make_benches.py where their node lists are regular), stimuli from python/plumwell/stimulus.py, and short design decks per block in benches/blocks/ |
| python/plumwell/ | measurement code: butterfly SNM, crossings and step times, the wells' order, bench figures |
| signoff/ | the sign-off configuration, the locked limits, and the open items |
| doc/ | design review, design notes, the plots of the results, and a controller attempt kept for reference (doc/attempts/) |

## Running it

Set-up and the main job, the whole macro writing and reading checkerboard and inverse at the typical corner:

```
make all
make sim-macro
```

`make all` also draws the row leaf with Magic and measures its wells. The drawn row's own sign-off (DRC,
LVS, extraction, the wake bench and its planted layout fault) takes under a minute, and `make plot-layout`
redraws doc/plumwell_row.png from the built GDS:

```
signoff run signoff/plumwell_row.toml
```

The tests of the measurement code:

```
make test
```

### Sequencer bench

The sequencer's logic is checked in Icarus on its synthesised netlist with real cell delays.
scripts/sequencer_bench.sh synthesises rtl/plumwell_sequencer.sv afresh, so a patched copy is what gets
simulated. OpenSTA then writes an SDF of the netlist from the kit's tt_025C_1v80, ss_n40C_1v60 and
ff_100C_1v95 Liberty with estimated loads of the decoder and the columns (scripts/sequencer_sdf.tcl), and
Icarus runs one copy of the netlist per SDF, each with the kit's Verilog models and their specify blocks,
around the core model. Each copy's core runs at the figures of the transistor corner nearest its Liberty: its
defaults for tt, and the model bench's fits at ss (-40 C, 1.62 V) and ff (105 C, 1.98 V), because the
wake-up chain follows the wells over the corners and a fast sequencer against typical wells is no state of
the chip. The testbench (tb/plumwell_sequencer_tb.sv) writes checkerboard and inverse to every
word and reads them back, at both TRIM settings and back to back at the shortest CLK (4.5 ns or 5.5 ns high,
2.5 ns low). It holds CEN high for some cycles, reads every word right after writing it, and moves A, D, WEN
and CEN inside the release window of every access. It also pulls RSTN low in the middle of a write and of a
read, and holds it there for two cycles with CEN low.

Every edge of the sequencer and the core is logged, and each access is judged from the log after the run. The
testbench prints `failures` and a count for each check:

| Count | An access or an instant fails when |
|---|---|
| dec_en_order, row_select_order, wells_order | DEC_EN, the addressed row's RS and its wells (WELLS_AWAKE) do not rise in that order |
| row_select_stray | another row's RS rises during the access |
| wake_order, word_line_order | WL_EN rises before the wells are awake, or the word line before WL_EN |
| sense_order, sense_in_write, write_enable | SAE is missing or early on a read, or rises on a write, or WE is on in a read or off in a write |
| word_line_fall, release_order | WL_EN falls before CLK does, the word line before WL_EN, or DEC_EN and RS fall before them |
| precharge_order, wells_release | PCH_N rises after the word line or falls before it is low, or the wells do not return to VRBB |
| read_data | Q differs from the word last written |
| row_select_not_one_hot, word_line_unsafe | two rows are selected, or a word line is up without its RS and awake wells |
| write_in_precharge, precharge_on_word_line | WE is on while PCH_N is low, or PCH_N is low while a word line is up |
| unknown_output | a sequencer or core output is unknown after the first reset |
| idle_activity | anything but AQ and DQ moves, or Q changes, in a cycle with CEN high |
| reset_state, final_state | an access starts while RSTN is low, an output is off its reset level, or rows are not idle at the end |

AQ and DQ follow A and D whenever the latches are open, so they may move in a cycle with CEN high. The judged
figure `failures` sums the typical and fast SDF runs, and the slow run's `failures_slow_sdf` has the row
sequencer_slow_liberty. The kit's ff Liberty puts the wake-up chain well below the extracted cells' delay,
so the fast run holds the tightest wells' order of any view, and the transistor benches are the measure of it. The reset test (tb/plumwell_sequencer_reset_tb.sv) starts with RSTN
low and every input unknown, CLK included, runs CLK in reset, releases it, and resets once more in an access
with the inputs going unknown. It prints `unknown_outputs`, the output bits of the three netlists seen unknown
once RSTN has been low. Each run takes about 6 s:

```
signoff sim signoff/plumwell.toml sequencer
signoff sim signoff/plumwell.toml sequencer_reset
make sequencer-bench
```

`make sequencer-bench` runs both into build/sequencer_bench and build/sequencer_reset, and
`SEQUENCER_BENCH_ARGS=+verbose make sequencer-bench` prints each failure with its access and time. The planted
fault latches_open_on_clk_low (tests/faults/) reopens the input latches on CLK low alone. The bench then
counts 626 failures (scripts/sequencer_bench.sh on a copy of commit f238b34 with the patch applied, gate level). Icarus leaves out the SDF's timing checks
(setup, hold, width, recovery and removal), and the mux2i cell's two conditional S to Y delays collapse into
one, which does not matter because S is the static TRIM. The design notes (sequencer bench) list these and
the other workarounds.

`make crossings` runs each block's shortest bench (the decks in benches/blocks/ and the bitcell's hold and read
benches) at the crossings of the supply, temperature and R and C ranges, two ngspice runs at once, and writes
build/crossings.md. It is not part of CI and takes about 15 minutes; its last table is in the design notes.

`make vrbb-sweep` runs the standby and access benches at every corner and both supplies with VRBB from -0.1 V
to -0.4 V, three `signoff sim` runs at once, and writes build/vrbb_sweep.md in about 50 minutes. It is not part
of CI either; its last table is doc/vrbb_sweep.md.

`make signoff` runs the whole sign-off, as CI does. The project needs the `signoff` tool, ngspice, Magic,
KLayout's Python module, Yosys with read_slang, Icarus Verilog, OpenSTA, OpenROAD with its flow scripts under FLOW_HOME and the SKY130
kit under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` means
signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
