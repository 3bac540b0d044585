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
controller), which is drawn, and the sequencer, which is synthesised to the kit's standard cells and
simulated as transistors. The real-number model is not built yet. The figures in the two tables below are
from the schematic (estimated wire loads, well loads from the planned floorplan), taken before the row was
drawn. Those measured on the extracted row follow them under "Drawn row". The run that made each figure is
named beside it; `signoff sim` runs leave their logs under build/signoff/.

| Row | Limit | Figure, worst case | Where | Status | Run |
|---|---|---|---|---|---|
| standby_leakage_ratio | at most 0.6 at 105 C | 1.759 (tt 1.457) | ss, 1.62 V | missed, pending | `standby --corner C`, every corner |
| standby_leakage_ratio_stretch | at most 0.45 (stretch) | 1.759 | ss, 1.62 V | missed, gates nothing | as above |
| hold_snm | at least 300 mV, mean less 3 sigma of 30 | 502.7 mV | sf | met | `hold --corner C`, every corner |
| read_snm | at least 100 mV, mean less 3 sigma of 30 | 219.5 mV | sf | met | `read --corner C`, every corner |
| read_access | at most 5 ns | 4.434 ns (105 C: 4.141 ns) | ss, -40 C | met | `access --corner ss` |
| read_access_stretch | at most 3 ns (stretch) | 4.434 ns | ss, -40 C | missed, gates nothing | `access --corner ss` |
| write_time | at most 3 ns | 0.455 ns | ss, -40 C | met | `write --corner ss` |
| average_power | at most 400 uW | 285.5 uW | tt | met | `power --corner tt` |
| function_typical | 0 errors | 0 | tt | met | `macro --corner tt` |
| function_corners | 0 errors | 0 | every corner | met | `macro --corner C`, every corner |
| startup | 0 rows forward | 0 | every corner | met | `powerup --corner C`, every corner |
| model_read_access | at most 15% | not built | | pending | |
| sequencer rows (bench, reset, route, setup and hold slack) | | not built | | pending | |

Rows of our own, from the design review:

| Row | Limit | Figure, worst case | Where | Status | Run |
|---|---|---|---|---|---|
| wells_in_order | 0 accesses | 0 | ss, both ends | met | `access --corner ss` |
| driver_well_at_wl10 | at most 30 mV | 0.95 mV | ss, -40 C | met | `access --corner ss` |
| access_well_at_wl10 | at least 0.25 V | 0.406 V | ss, 105 C | met | `access --corner ss` |
| bitline_split_at_sae | at least 150 mV | 520 mV | ss, 105 C | met | `access --corner ss` |
| write_read_back | 0 bits | 0 | ss | met | `write --corner ss` |
| forward_rail_dip | at most 40 mV | 3.45 mV | tt | met | `power --corner tt` |
| reverse_rail_dip | at most 40 mV | 25.7 mV | tt | met | `power --corner tt` |
| read_access_safe_trim | at most 5 ns | 4.887 ns | ss, -40 C | met | `access_safe --corner ss` |
| function_safe_trim | 0 errors | 0 | tt and ss | met | `macro_safe --corner tt` and `--corner ss` |
| sense_offset_high | at most 50 mV, mean plus 3 sigma of 30 | 27.8 mV (ss 27.3 mV) | fs | met | `sense_offset --corner ss` and `--corner fs` |
| sense_offset_low | at least -50 mV, mean less 3 sigma of 30 | -29.2 mV (fs -28.2 mV) | ss | met | as above |
| write_mismatch | at most 3 ns, each of 30 cells | 0.463 ns | sf, -40 C | met | `write_mismatch --corner sf` |
| well_peak | at most 0.45 V | 0.462 V (105 C: 0.460 V) | ss, -40 C | missed, pending | `access --corner ss` |
| well_peak_fs_cold | at most 0.45 V | 0.457 V | fs, -40 C | missed, pending | `access --corner fs --at temp=-40` |
| wells_in_order_fs_cold | 0 accesses | 0 | fs, -40 C | met | as above |
| driver_well_at_wl10_fs_cold | at most 30 mV | 0.21 mV | fs, -40 C | met | as above |
| access_well_at_wl10_fs_cold | at least 0.25 V | 0.387 V | fs, -40 C | met | as above |
| access_device_voltage | at most 1.98 V | 2.408 V (105 C: 2.209 V) | ss, -40 C | missed, pending | `access --corner ss` |
| access_device_voltage_fs_cold | at most 1.98 V | 2.113 V | fs, -40 C | missed, pending | `access --corner fs --at temp=-40` |
| standby_device_voltage | at most 1.98 V | not wired yet | | pending | |
| powerup_device_voltage | at most 1.98 V | 2.290 V | ff | missed, pending | `powerup --corner C`, every corner |
| powerup_access_well_peak | at most 0.4 V (VFBB) | 0.957 V | ss | missed, pending | as above |
| powerup_driver_well_peak | at most 30 mV | 727 mV | ss | missed, pending | as above |
| powerup_word_line_peak | at most 10% of VDD | 22.4% | ss | missed, pending | as above |
| forward_rail_dip_fastest | at most 40 mV | 5.68 mV (ff 5.12 mV) | tt | met | `macro --corner tt` and `--corner ff` |
| reverse_rail_dip_fastest | at most 40 mV | 29.4 mV (tt 27.2 mV) | ff | met | as above |

The sense offset is measured on one amplifier on its column, with the differential ramped up and back down
through the trip point, so the two rows bound the offset of either sign and include the amplifier's memory
of its last decision (about 6 mV at ss). The device-voltage rows take every nfet_01v8 and pfet_01v8 flavour
in the netlist that ran, the standard cells of the sequencer included, and fail if any of their nets was not
saved. The power-up bench holds the synthesised sequencer in reset on the ramp (RSTN low, CLK low and then
high), and its peaks are judged over the whole ramp. The figures that miss their rows, and why, are in
doc/design_notes.md.

Each run is `signoff sim signoff/plumwell.toml BENCH --corner C` on this commit, and every figure in both
tables is from the schematic. The power bench gives the sequencer 36% of the 285.5 uW, and the access bench
at ss, 105 C gives the steps of a read from CLK: DEC_EN 0.63 ns, RS 1.08 ns, driver well settled 2.41 ns,
WL_EN 2.91 ns, WL at 10% 3.24 ns, SAE 3.51 ns and Q 4.14 ns. The standby bench gives 73.4 pW a bit for the
biased array against 50.4 pW for the grounded-body array at tt, 105 C, 1.62 V.

![Read access at ss, 105 C](doc/access_ss_105.png)
![Hold butterfly at tt](doc/hold_butterfly_tt.png) ![Read butterfly at tt](doc/read_butterfly_tt.png)

The plots are drawn by scripts/plot_results.py from the tables of `signoff sim signoff/plumwell.toml access
--corner ss` (105 C) and of `signoff sim signoff/plumwell.toml hold --corner tt --samples 0` and `read
--corner tt --samples 0` (nominal cell, hold SNM 687.7 mV and read SNM 358.1 mV).

Rows not met or not built yet are listed, with their figures, in signoff/pending, which CI prints.

### Drawn row

The row leaf is 86.2 um x 6.8 um. Its sixteen cells sit in one deep n-well with the access well (PWA) above
and the driver well (PWD) below the pull-ups' n-well stripe, with p-taps every two cells (4.88 um). The
controller's thick NMOS have their own p-well at VRBB in the same deep n-well, its thick PMOS an n-well of
their own 5 um outside it, and its thin NMOS sit on the substrate between the two. Both DRC decks (the
kit's KLayout deck and Magic's full rules) find no error, LVS matches 116 devices and 42 ports, and every
bench of the macro simulates the extracted leaf with the well loads measured from the drawn wells:

| Well | Area | Edge | Width | Resistance at tt, 30 C |
|---|---|---|---|---|
| PWA | 59.04 um2 | 83.79 um | 1.46 um | 399 Ohm |
| PWD | 61.46 um2 | 83.91 um | 1.52 um | 383 Ohm |
| controller (VRBB) | 106.79 um2 | 63.05 um | | junction only |

| Row | Limit | Figure | Where | Status | Run |
|---|---|---|---|---|---|
| row_wake | at most 1.6 ns | 1.386 ns (ss, -40 C: 1.380 ns) | ss, 105 C | met | `signoff run signoff/plumwell_row.toml` |
| read_access | at most 5 ns | 4.565 ns (105 C: 4.133 ns) | ss, -40 C | met | `access --corner ss` |
| wells_in_order | 0 accesses | 0 | ss, both ends | met | `access --corner ss` |
| driver_well_at_wl10 | at most 30 mV | 8.04 mV | ss, 105 C | met | `access --corner ss` |
| bitline_split_at_sae | at least 150 mV | 201.8 mV | ss, 105 C | met | `access --corner ss` |
| write_time | at most 3 ns | 0.616 ns | ss | met | `write --corner ss` |
| standby_leakage_ratio | at most 0.6 at 105 C | 1.553 (ff 0.634, sf 0.653) | fs, 1.62 V | missed, pending | `standby --corner C`, every corner |

The wake from RS at 50% to the slower well at its access level, at each corner of the row's limits:

| Corner | -40 C | 105 C |
|---|---|---|
| tt, 1.80 V | 0.809 ns | 1.048 ns |
| ss, 1.62 V | 1.318 ns | 1.530 ns |
| ff, 1.98 V | 0.547 ns | 0.755 ns |
| sf, 1.62 V | 1.099 ns | 1.132 ns |
| fs, 1.62 V | 1.121 ns | 1.443 ns |

The driver well is the slower one everywhere but at fs, -40 C, where the access well takes 1.121 ns against 1.113 ns. The split at
SAE fell from 520 mV to 202 mV at ss, 105 C, because each drawn row adds about 1.05 fF of bitline wiring
where the schematic had 6 fF for the whole column.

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
| VFBB | bias rail | +0.4 V, at most 0.45 V | access well of the selected row |
| VRBB | bias rail | -0.23 V, not below -0.4 V | both wells of idle rows, controller p-well |

| Setting | CLK high, at least | CLK low, at least |
|---|---|---|
| TRIM low | 4.5 ns | 2.5 ns |
| TRIM high | 5.5 ns | 2.5 ns |

The plan's fast setting (one delay cell less) is not offered, because at the slow corner it lets the word
line rise before the driver well has settled.

## Layout of the sources

| Folder | Contents |
|---|---|
| layout/ | the drawn row leaf, one Magic Tcl script on the kit's device generators; `make layout` writes build/gds/plumwell_row.gds and the well loads measured from it (build/plumwell_wells.sp by python/plumwell/wellload.py) |
| spice/ | one hand-written subcircuit a block (bitcell, row, row controller, decoder, column, sense amplifier), the well load, and the array, baseline and macro levels typed out by scripts/make_netlists.py |
| rtl/ | the sequencer in SystemVerilog |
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

`make signoff` runs the whole sign-off, as CI does. The project needs the `signoff` tool, ngspice, Magic, KLayout's Python module, Yosys
with read_slang and the SKY130 kit under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` means
signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
