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
controller), which is drawn and extracted, and the sequencer, which is synthesised to the kit's standard
cells and simulated as transistors. Every bench of the macro simulates the extracted row with the well
loads measured from its drawn wells. The real-number model is described below. The rails sit at VFBB = 0.33 V
and VRBB = -0.3 V (benches/common/rails.sp). Unless a row says otherwise, its figure comes from the CI run of
`signoff run signoff/plumwell.toml` on commit 0398919 (extracted row). Figures marked (a) come from `signoff
sim signoff/plumwell.toml BENCH --corner C` on the commits after it, which moved the TRIM stage and the
reverse rail's MIM. Figures marked (m) come from the model bench, `signoff sim signoff/plumwell.toml model --corner
C` on commit 4743c4f, which takes the extracted row. Logs of every run are left under build/signoff/.

| Row | Limit | Figure, worst case | Where | Status |
|---|---|---|---|---|
| standby_leakage_ratio | at most 0.6 at 105 C | ff 0.582, sf 0.582; tt 1.085, ss 1.516, fs 1.649 | 1.62 V | met at ff and sf, missed at tt, ss, fs, pending |
| standby_leakage_ratio_stretch | at most 0.45 (stretch) | 0.582 | ff and sf, 1.62 V | missed, gates nothing |
| hold_snm | at least 300 mV, mean less 3 sigma of 30 | 508.5 mV | sf | met |
| read_snm | at least 100 mV, mean less 3 sigma of 30 | 223.4 mV | sf | met |
| read_access | at most 5 ns | 4.549 ns (105 C: 4.132 ns) | ss, -40 C | met |
| read_access_stretch | at most 3 ns (stretch) | 4.549 ns | ss, -40 C | missed, gates nothing |
| write_time | at most 3 ns | 0.626 ns | ss, -40 C | met |
| average_power | at most 400 uW | 304.7 uW | tt | met |
| function_typical, function_corners | 0 errors | 0 | every corner | met |
| startup | 0 rows forward | 0 | every corner | met |
| model_read_access | within 15% of transistors | 2.43% (model 3.900 ns, transistors 3.997 ns) (m) | sf | met at every corner |
| the sequencer rows | | not built | | pending |

Rows of our own, from the design reviews:

| Row | Limit | Figure, worst case | Where | Status |
|---|---|---|---|---|
| wells_in_order (and at fs, -40 C) | 0 accesses | 0 | ss both ends, fs cold | met |
| driver_well_at_wl10 (and at fs, -40 C) | at most 30 mV | 0.83 mV | fs, -40 C | met |
| access_well_at_wl10 (and at fs, -40 C) | at least 0.25 V | 0.294 V | fs, -40 C | met |
| bitline_split_at_sae | at least 150 mV | 193.0 mV | ss, 105 C | met |
| well_peak (and at fs, -40 C) | at most 0.45 V | 0.440 V | ss, 105 C | met |
| write_read_back | 0 bits | 0 | ss | met |
| forward_rail_dip, reverse_rail_dip (50 MHz) | at most 40 mV | 5.6 mV, 23.5 mV | tt | met |
| forward_rail_dip_fastest | at most 40 mV | 9.4 mV | tt | met |
| reverse_rail_dip_fastest | at most 40 mV | 42.2 mV (tt 40.6 mV) (a) | ff | missed, pending |
| read_access_safe_trim | at most 5 ns | 4.920 ns (a) | ss, -40 C | met |
| function_safe_trim | 0 errors | 164 at tt (a), 0 at ss | tt | missed, pending |
| sense_offset_high, sense_offset_low | within 50 mV, 3 sigma of 30 | 28.0 mV, -29.2 mV | fs, ss | met |
| write_mismatch | at most 3 ns, each of 30 cells | 0.472 ns | sf, -40 C | met |
| model_standby_ratio | at most 0.6 | 0.437 (m) | ff, 105 C, 1.98 V | met |
| standby_device_voltage | at most 1.98 V | 1.98 V | 1.98 V supply | met |
| access_device_voltage (and at fs, -40 C) | at most 1.98 V | 2.408 V | ss, -40 C | missed, pending |
| powerup_device_voltage | at most 1.98 V | 2.290 V | ff | missed, pending |
| powerup_access_well_peak | at most 0.4 V | 0.800 V | ss | missed, pending |
| powerup_driver_well_peak | at most 30 mV | 730 mV | ss | missed, pending |
| powerup_word_line_peak | at most 10% of VDD | 37.2% | ss | missed, pending |

The standby ratio is met where reverse bias cuts the cells' channel current (ff and sf) and missed where
their n+ junctions carry most of the power (tt, ss and fs). The design notes keep the three design attempts
at every corner and the sweep of VRBB (doc/vrbb_sweep.md, `make vrbb-sweep`). At VRBB -0.3 V and 1.62 V the
biased array (`make vrbb-sweep`, extracted layout) draws 58.0 pW a bit at tt against 53.5 pW for the grounded-body array, and 93.3 pW against
160.5 pW at ff. The misses of our own rows, the sense timing that does not follow the drawn word line, and
why each is open, are in signoff/pending and the design notes.

The butterfly plots below are from `signoff sim signoff/plumwell.toml hold --corner tt --samples 0` and
`read --corner tt --samples 0` before the rails moved (nominal cell, hold SNM 687.7 mV and read SNM 358.1 mV,
schematic), and the read waveform from the schematic access bench at ss, 105 C; scripts/plot_results.py draws
them.

![Read access at ss, 105 C](doc/access_ss_105.png)
![Hold butterfly at tt](doc/hold_butterfly_tt.png) ![Read butterfly at tt](doc/read_butterfly_tt.png)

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

The wake from RS at 50% to the slower well at its access level (`signoff sim signoff/plumwell_row.toml
row_wake`, extracted layout, VFBB 0.33 V, VRBB -0.3 V) is held to 1.6 ns by the row_wake row:

| Corner | -40 C | 105 C |
|---|---|---|
| tt, 1.80 V | 0.710 ns | 0.822 ns |
| ss, 1.62 V | 1.262 ns | 1.279 ns |
| ff, 1.98 V | 0.454 ns | 0.580 ns |
| sf, 1.62 V | 1.091 ns | 0.990 ns |
| fs, 1.62 V | 1.048 ns | 1.176 ns |

![Drawn row](doc/plumwell_row.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| CLK | input | VDD | access clock; an access runs while CLK is high |
| RSTN | input | VDD | sequencer reset, active low |
| CEN, WEN | input | VDD | access and write requests, active low, set up before the rising CLK edge |
| TRIM | input | VDD | static; high adds one delay cell to the wake-up chain (safe setting) |
| A[3:0], D[15:0] | input | VDD | word address and write data, set up before the rising CLK edge |
| Q[15:0] | output | VDD | read data, held until the next read |
| VDD, VSS | supply | 1.62 to 1.98 V | core supply, n-wells and deep n-well |
| VFBB | bias rail | 0.33 V, at most 0.45 V | access well of the selected row |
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
macro's read access about 100 s of it). The model's standby ratio is held to 0.6 at ff, 105 C, 1.98 V by a row
of our own (model_standby_ratio, 0.437). Its planted fault, the cell's pull-ups drawn at the minimum length of
0.15 um in the bitcell (tests/faults/pullup_minimum_length.patch), raises it to 0.992 there, because every
cell's standby channel power grows to 15.6 nW. The drawn row is untouched, so the transistor standby bench,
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
| spice/ | one hand-written subcircuit a block (bitcell, row, row controller, decoder, column, sense amplifier), the well load, and the array, baseline and macro levels typed out by scripts/make_netlists.py |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the real-number model of the macro (plumwell_model, with the core in plumwell_core) and its Icarus bench |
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

`make crossings` runs each block's shortest bench (the decks in benches/blocks/ and the bitcell's hold and read
benches) at the crossings of the supply, temperature and R and C ranges, two ngspice runs at once, and writes
build/crossings.md. It is not part of CI and takes about 15 minutes; its last table is in the design notes.

`make vrbb-sweep` runs the standby and access benches at every corner and both supplies with VRBB from -0.1 V
to -0.4 V, three `signoff sim` runs at once, and writes build/vrbb_sweep.md in about 50 minutes. It is not part
of CI either; its last table is doc/vrbb_sweep.md.

`make signoff` runs the whole sign-off, as CI does. The project needs the `signoff` tool, ngspice, Magic,
KLayout's Python module, Yosys with read_slang and the SKY130 kit under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` means
signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
