# Plumwell datasheet

Plumwell is a 16-word by 16-bit SRAM macro in SKY130 for an industrial microcontroller, with a retention
standby that biases the bodies of its cells row by row. Each row of sixteen 6T cells sits in its own deep
n-well with two p-wells, one under the access devices (PWA) and one under the drivers (PWD). An idle row
holds both wells at the reverse rail VRBB. When a row is addressed, its controller moves PWA to the forward
rail VFBB and PWD to VSS, and only then does the word line rise, so the access device is strong and the
driver keeps the read margin. Both wells return to VRBB after the word line has fallen.

An access is self-timed inside the high phase of CLK. The sequencer latches the inputs as CLK rises, and a
chain of delay cells then enables the decoder, wakes the wells, raises the word line and fires the sense
amplifiers. The sense amplifiers fire only when both the sequencer's request and a replica word line are
high, so SAE follows the word line over the corners. Q holds the last word read.

## Main figures

| Quantity | Figure | Conditions | View, run |
|---|---|---|---|
| Organisation | 16 words x 16 bits | | |
| Supply | 1.62 to 1.98 V | -40 to 105 C | |
| Read access, decoder clock edge to sense output | 4.713 ns (4.684 ns at 105 C) | ss, 1.62 V, -40 C, TRIM low | extracted row, run H |
| Write, word line rise to 90% of the cell's final level | 0.699 ns | ss, 1.62 V, -40 C | extracted row, run H |
| Average power, whole macro from every supply and rail | 382.4 uW | tt, 1.8 V, 27 C, 50 MHz with CLK 10 ns high and 10 ns low, five words written and each read back at once (0x5555, 0xAAAA, 0x3C3C, 0xC3C3, 0x0FF0) | extracted row, run H |
| Macro idle power, every pin | 135.2 nW at ff, 1.98 V | 105 C, CLK stopped, CEN high | extracted row, run H |
| Standby power a bit, biased array | 37.4 pW (40.4 pW grounded bodies) | tt, 1.62 V, 105 C, VRBB -0.3 V | extracted row, run H |
| Standby ratio, biased array against the grounded-body array | 0.925 at tt, 0.493 at ff | 105 C, 1.62 V | extracted row, run H |
| Hold SNM, mean less 3 sigma | 508.5 mV at sf, -40 C (617.9 mV at tt, 105 C) | 30 samples, both temperature ends | schematic cell, run H |
| Read SNM, mean less 3 sigma | 170.8 mV at sf, 105 C (249.9 mV at tt, 105 C) | 30 samples, both temperature ends, PWA at VFBB | schematic cell, run H |
| Drawn row | 85.7 um x 6.8 um | sixteen cells and their controller | layout, run D |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| CLK | input | VDD | access clock; an access runs while CLK is high |
| RSTN | input | VDD | sequencer reset, active low |
| CEN | input | VDD | access request, active low |
| WEN | input | VDD | write request, active low (high reads) |
| TRIM | input | VDD | static; high adds one delay stage to the wake-up chain |
| A[3:0] | input | VDD | word address |
| D[15:0] | input | VDD | write data |
| Q[15:0] | output | VDD | read data, held until the next read |
| VDD | supply | 1.62 to 1.98 V | core supply, n-wells and deep n-wells |
| VSS | supply | 0 V | ground, driver well of the selected row |
| VFBB | bias rail | 0.28 V | access well of the selected row |
| VRBB | bias rail | -0.3 V, not below -0.4 V | both wells of idle rows, the controllers' p-well |

The bias rails come from off the macro. VFBB is 0.28 V, the only level at which every row was run. The word
line's edge kicks the addressed access well up to 0.13 V above VFBB (0.414 V at ff, 105 C), which must stay
30 mV under the 0.45 V at which the access well's junctions to the cells' n+ begin to conduct, and the access
well must be at 0.25 V or above when the word line reaches 10% (0.286 V at fs, -40 C). Those two margins (6 mV
up and about 36 mV down, run H, extracted row) bound the level, and a range around 0.28 V has not been simulated. VRBB must not go below -0.4 V, because the kit's nfet_01v8
model holds no gate-induced drain leakage (GIDL), so the cost of deeper reverse bias is not proven by any
simulation here. Both rails feed a MIM capacitance on the macro (7.4 pF on VFBB, 37 pF on VRBB).

## Operation

An access begins when CLK rises with CEN low. The steps at ss, -40 C, 1.62 V with TRIM low, from the access
bench (run H, extracted row), in ns after CLK rises:

| Step | Event | Time (ns) |
|---|---|---|
| 1 | DEC_EN rises, the decoder is enabled | 0.498 |
| 2 | RS of the addressed row at 50% | 1.030 |
| 3 | PWD within 30 mV of VSS | 2.148 |
| 4 | PWA at VFBB - 0.15 V | 2.193 |
| 5 | WL_EN rises | 3.265 |
| 6 | word line at 10% and 50% | 3.745 and 3.886 |
| 7 | SAE rises | 4.071 |
| 8 | sense output valid | 4.713 |

The wake-up chain between steps 1 and 5 is built to follow the wells over the corners. Its stages are slowest
where the controller's thick NMOS switches are, at fs and hot, so the word line reaches 10% 0.81 ns after both
wells are at their access levels (PWA at 0.25 V) at ss, -40 C, and 0.15 ns after in a write at fs, 105 C
(`signoff sim signoff/plumwell.toml access --corner ss,fs` on the circuit of commit f238b34, extracted row). SAE fires when
both the sequencer's request and the replica word line are high, and the replica sets it at every corner.

```
CLK      ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________/‾‾‾
CEN,A,D  ==X== valid (setup 1 ns, hold 3 ns) ==X=========================
DEC_EN   _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________
RS       _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
PWA      VRBB____/‾‾‾‾‾‾‾ VFBB ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__ VRBB ___
PWD      VRBB____/‾‾‾‾‾‾‾ VSS ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__ VRBB ___
WL_EN    _______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________
WL       ________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________
SAE      ______________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________ (reads)
Q        ==================================X== new word =================
```

DEC_EN, RS and the wells stay up until CLK falls and the word line is down, then the release delay returns
the row to standby and precharges the bitlines. A write drives the bitlines through the write drivers while
the word line is up, and SAE stays low. The input latches reopen once DEC_EN has fallen.

![Read access at ss, -40 C](access_ss.png)

The plot is the access bench at ss, -40 C, 1.62 V (run A, extracted row, on the circuit before the periphery's
high-Vt devices and VFBB at 0.28 V), drawn by scripts/plot_results.py.

## Timing requirements

| Parameter | TRIM low | TRIM high |
|---|---|---|
| CLK high, at least | 4.5 ns | 5.5 ns |
| CLK low, at least | 2.5 ns | 2.5 ns |
| CEN, WEN, A, D set up before CLK rises | 1 ns | 1 ns |
| CEN, WEN, A, D held after CLK rises | 3 ns | 3 ns |
| RSTN changes after CLK falls, at least | 0.5 ns | 0.5 ns |
| RSTN changes before CLK rises, at least | 1 ns | 1 ns |

TRIM high is the safe setting. It adds one delay stage between the wells' wake and WL_EN, for parts whose
wells turn out slower than the corners simulated here, and reads in 4.902 ns at ss, -40 C and 4.880 ns at
105 C (run H, extracted row). The plan's faster setting (one stage less) is not
offered, because at ss the word line would rise before the driver well had settled. The macro's function
bench runs back-to-back accesses at the shortest CLK high and low of each setting.

## Power-up

The supplies and both rails may come up in any order. RSTN must be low until all of them are up, and CLK
may then start. A power-on node follows VDD while no thick-oxide device conducts and holds on a native keeper
on every word line and a native clamp from every access well to VRBB. The word lines stay below 6.8% of the
final VDD and the access wells below 0.205 V during the ramp. The driver wells are not held until VDD reaches
about 1.3 V, when the controllers' standby switches take them to VRBB, and until then they follow the deep
n-well up to 736 mV. No data is held before the first power-up, and every row is in standby once the supplies
are up (power-up bench, six supply orders each ramped in 100 ns, run H, extracted row).

## How the figures were made

Every figure names its view and its run. Runs A, B, C and E predate the periphery's high-Vt devices, VFBB at
0.28 V and the access-well clamps, and their figures describe that earlier circuit. Runs A to G simulated the
sequencer's kit cells from the kit's plain netlists, without junctions or wiring inside the cells, and only
run H from their extracted layouts. The views are:

- extracted row: the macro with the drawn row leaf extracted (devices and wiring capacitance) and the well
  loads measured from the drawn wells, the other blocks as transistor schematics, and the sequencer as its
  routed netlist with its extracted wire capacitance, each of its kit cells as Magic extracts it from the kit's
  layout (devices with their junctions, and the cell's wiring capacitance);
- schematic: a block or the cell as a transistor schematic;
- model: the real-number SystemVerilog model, fitted from block simulations at the corner.

The runs are:

| Run | Command | Commit |
|---|---|---|
| A | `signoff sim signoff/plumwell.toml access --corner ss` | ac5307d |
| B | `signoff run signoff/plumwell.toml`, the sign-off as CI runs it (.ci/run on a clean clone) | 01ee6fb |
| F | `signoff run signoff/plumwell.toml`, stopped after 55 minutes, before its idle, sense offset, write under mismatch, TRIM-high macro, sequencer and fault runs, with its macro runs at ss and ff timed out | 53e21cf |
| G | `signoff run signoff/plumwell.toml` from .ci/run on a clean clone | 072c179 |
| H | `signoff run` of both configurations from .ci/run on a clean clone | f238b34 |
| C | `signoff sim signoff/plumwell.toml model --corner C`, every corner | b47cc62 |
| D | `signoff run signoff/plumwell_row.toml` | b0f44ec |
| E | `make model-leakage`, `make model-bias-grid` and `make model-supply` | 764d186 |

The corners are the kit's tt, ss, ff, sf and fs at 1.8, 1.62, 1.98, 1.62 and 1.62 V. Unless a row gives its
temperature, ss and sf run at -40 C, ff and fs at 105 C and tt at 27 C.

## Rows at every corner

Each row of the specification and of our own (from the design review) with its figure at every corner and
temperature it is judged at. The From column says whether the row is the specification's or our own.

<!-- rows: begin, typed out by scripts/datasheet_rows.py; do not edit -->

Figures from run H, the sign-off run of .ci/run on a clean clone of commit f238b34.

| Row | From | Limit | Figure by corner | View | Status |
|---|---|---|---|---|---|
| standby_leakage_ratio | specification | at most 0.6 | tt temp=105 vdd=1.62: 0.9247; tt temp=105 vdd=1.98: 0.8046; ss temp=105 vdd=1.62: 1.477; ss temp=105 vdd=1.98: 1.297; ff temp=105 vdd=1.62: 0.4931; ff temp=105 vdd=1.98: 0.4516; sf temp=105 vdd=1.62: 0.5008; sf temp=105 vdd=1.98: 0.4504; fs temp=105 vdd=1.62: 1.693; fs temp=105 vdd=1.98: 1.54 | extracted row | missed at 6 of 10, open |
| standby_leakage_ratio_stretch | specification | at most 0.45 | tt temp=105 vdd=1.62: 0.9247; tt temp=105 vdd=1.98: 0.8046; ss temp=105 vdd=1.62: 1.477; ss temp=105 vdd=1.98: 1.297; ff temp=105 vdd=1.62: 0.4931; ff temp=105 vdd=1.98: 0.4516; sf temp=105 vdd=1.62: 0.5008; sf temp=105 vdd=1.98: 0.4504; fs temp=105 vdd=1.62: 1.693; fs temp=105 vdd=1.98: 1.54 | extracted row | stretch goal, missed at 10 of 10, gates nothing |
| hold_snm | specification | at least 300 mV | tt temp=-40, mean less 3 sigma of 30: 641.1; tt temp=105, mean less 3 sigma of 30: 617.9; ss temp=-40, mean less 3 sigma of 30: 593; ss temp=105, mean less 3 sigma of 30: 596.2; ff temp=-40, mean less 3 sigma of 30: 660.9; ff temp=105, mean less 3 sigma of 30: 628.1; sf temp=-40, mean less 3 sigma of 30: 508.5; sf temp=105, mean less 3 sigma of 30: 514; fs temp=-40, mean less 3 sigma of 30: 649.4; fs temp=105, mean less 3 sigma of 30: 630.4 | schematic | met |
| read_snm | specification | at least 100 mV | tt temp=-40, mean less 3 sigma of 30: 317.2; tt temp=105, mean less 3 sigma of 30: 249.9; ss temp=-40, mean less 3 sigma of 30: 297.6; ss temp=105, mean less 3 sigma of 30: 262.8; ff temp=-40, mean less 3 sigma of 30: 309.9; ff temp=105, mean less 3 sigma of 30: 231; sf temp=-40, mean less 3 sigma of 30: 225.9; sf temp=105, mean less 3 sigma of 30: 170.8; fs temp=-40, mean less 3 sigma of 30: 314.7; fs temp=105, mean less 3 sigma of 30: 280.6 | schematic | met |
| read_access | specification | at most 5 ns | ss temp=-40: 4.713; ss temp=105: 4.684 | extracted row | met |
| read_access_stretch | specification | at most 3 ns | ss temp=-40: 4.713; ss temp=105: 4.684 | extracted row | stretch goal, missed at 2 of 2, gates nothing |
| write_time | specification | at most 3 ns | ss: 0.6992 | extracted row | met |
| average_power | specification | at most 400 uW | tt: 382.4 | extracted row | met |
| function_typical | specification | at most 0 | tt: 0 | extracted row | met |
| function_corners | specification | at most 0 | tt: 0; ss: 0; ff: 0; sf: 0; fs: 0 | extracted row | met |
| startup | specification | at most 0 | tt: 0; ss: 0; ff: 0; sf: 0; fs: 0 | extracted row | met |
| model_read_access | specification | at most 15 % | tt: 0.1622; ss: 0.4171; ff: 0.03973; sf: 0.07547; fs: 0.1666 | model and extracted row | met |
| sequencer_bench | specification | at most 0 | tt: 0 | gate level | met |
| sequencer_reset | specification | at most 0 | tt: 0 | gate level | met |
| sequencer_route | specification | at most 0 | tt: 0 | routed flow | met |
| sequencer_setup_slack | specification | at least 0 ns | tt: 0 | routed flow | met |
| sequencer_hold_slack | specification | at least 0 ns | tt: 0.1123 | routed flow | met |
| function_safe_trim | own | at most 0 | tt: 0; ss: 0 | extracted row | met |
| idle_power | own | at most 300 nW | tt temp=105 vdd=1.62: 21.95; tt temp=105 vdd=1.98: 31.41; ss temp=105 vdd=1.62: 16.09; ss temp=105 vdd=1.98: 22.35; ff temp=105 vdd=1.62: 78.36; ff temp=105 vdd=1.98: 135.2; sf temp=105 vdd=1.62: 40.93; sf temp=105 vdd=1.98: 60.26; fs temp=105 vdd=1.62: 52.92; fs temp=105 vdd=1.98: 79.79 | extracted row | met |
| wells_in_order | own | at most 0 | ss temp=-40: 0; ss temp=105: 0 | extracted row | met |
| driver_well_at_wl10 | own | at most 30 mV | ss temp=-40: 2.077; ss temp=105: 1.266 | extracted row | met |
| access_well_at_wl10 | own | at least 0.25 V | ss temp=-40: 0.2952; ss temp=105: 0.2913 | extracted row | met |
| bitline_split_at_sae | own | at least 150 mV | ss temp=-40: 202.8; ss temp=105: 163.5 | extracted row | met |
| bitline_split_at_sae_fast | own | at least 100 mV | ff temp=-40: 284.5; ff temp=105: 230.5 | extracted row | met |
| bitline_split_at_sae_fs_cold | own | at least 100 mV | fs temp=-40: 125 | extracted row | met |
| write_read_back | own | at most 0 | ss: 0 | extracted row | met |
| reverse_rail_dip | own | at most 40 mV | tt: 16.48 | extracted row | met |
| forward_rail_dip | own | at most 40 mV | tt: 5.107 | extracted row | met |
| read_access_safe_trim | own | at most 5 ns | ss temp=-40: 4.902; ss temp=105: 4.88 | extracted row | met |
| sequencer_slow_liberty | own | at most 0 | tt: 0 | gate level | met |
| sense_offset_high | own | at most 50 mV | ss, mean plus 3 sigma of 30: 33.23; fs, mean plus 3 sigma of 30: 35.1 | schematic | met |
| sense_offset_low | own | at least -50 mV | ss, mean less 3 sigma of 30: -28.95; fs, mean less 3 sigma of 30: -30.13 | schematic | met |
| write_mismatch | own | at most 3 ns | sf, worst of 30: 0.5239 | schematic | met |
| write_mismatch_fs_cold | own | at most 2.4 ns | fs temp=-40, worst of 30: 0.4707 | schematic | met |
| well_peak | own | at most 0.45 V | ss temp=-40: 0.3762; ss temp=105: 0.3914 | extracted row | met |
| well_peak_fs_cold | own | at most 0.45 V | fs temp=-40: 0.3929 | extracted row | met |
| well_peak_margin | own | at most 0.42 V | ss temp=-40: 0.3762; ss temp=105: 0.3914; ff temp=-40: 0.3909; ff temp=105: 0.414 | extracted row | met |
| well_peak_margin_fs_cold | own | at most 0.42 V | fs temp=-40: 0.3929 | extracted row | met |
| well_peak_fastest | own | at most 0.42 V | tt: 0.3692; ss: 0.37; ff: 0.3831; sf: 0.3534; fs: 0.3829 | extracted row | met |
| wells_in_order_fs_cold | own | at most 0 | fs temp=-40: 0 | extracted row | met |
| driver_well_at_wl10_fs_cold | own | at most 30 mV | fs temp=-40: 1.219 | extracted row | met |
| access_well_at_wl10_fs_cold | own | at least 0.25 V | fs temp=-40: 0.2857 | extracted row | met |
| access_device_voltage | own | at most 1.98 V | ss temp=-40: 1.9; ss temp=105: 1.889 | extracted row | met |
| access_device_voltage_fs_cold | own | at most 1.98 V | fs temp=-40: 1.942 | extracted row | met |
| powerup_device_voltage | own | at most 1.98 V | tt: 1.928; ss: 1.796; ff: 2.072; sf: 1.779; fs: 1.715 | extracted row | missed at 1 of 5, open |
| standby_device_voltage | own | at most 1.98 V | tt temp=105 vdd=1.62: 1.62; tt temp=105 vdd=1.98: 1.98; ss temp=105 vdd=1.62: 1.62; ss temp=105 vdd=1.98: 1.98; ff temp=105 vdd=1.62: 1.62; ff temp=105 vdd=1.98: 1.98; sf temp=105 vdd=1.62: 1.62; sf temp=105 vdd=1.98: 1.98; fs temp=105 vdd=1.62: 1.62; fs temp=105 vdd=1.98: 1.98 | extracted row | met |
| powerup_access_well_peak | own | at most 0.4 V | tt: 0.1573; ss: 0.2048; ff: 0.1172; sf: 0.1145; fs: 0.1942 | extracted row | met |
| powerup_driver_well_peak | own | at most 30 mV | tt: 591.7; ss: 736; ff: 438.3; sf: 705.8; fs: 458.1 | extracted row | missed at 5 of 5, open |
| powerup_word_line_peak | own | at most 10 % | tt: 3.771; ss: 6.79; ff: 1.591; sf: 4.213; fs: 3.727 | extracted row | met |
| forward_rail_dip_fastest | own | at most 40 mV | tt: 8.781; ff: 7.776 | extracted row | met |
| reverse_rail_dip_fastest | own | at most 40 mV | tt: 37.52; ff: 39.43 | extracted row | met |
| model_standby_ratio | own | at most 0.6 | ff: 0.4375 | model and extracted row | met |
| row_wake | specification | at most 1.6 ns | tt temp=-40: 0.6798; tt temp=105: 0.8185; ss temp=-40: 1.186; ss temp=105: 1.206; ff temp=-40: 0.4624; ff temp=105: 0.581; sf temp=-40: 1.05; sf temp=105: 0.9474; fs temp=-40: 0.955; fs temp=105: 1.082 | extracted row | met |

<!-- rows: end -->

## Standby

In standby every row has both wells at VRBB and its controller idle. These are the array's figures, not the
macro's at its pins (see idle at the pins). The standby bench simulates the biased array and a grounded-body array of the same cells side by side at 105 C, and splits the power into the cells'
channels, their junctions, the controllers and the wells (run H, extracted row, VRBB -0.3 V):

| Corner | Ratio, 1.62 V | Ratio, 1.98 V | Biased a bit, 1.62 V | Grounded a bit, 1.62 V |
|---|---|---|---|---|
| tt | 0.925 | 0.805 | 37.4 pW | 40.4 pW |
| ss | 1.477 | 1.297 | 29.5 pW | 20.0 pW |
| ff | 0.493 | 0.452 | 72.7 pW | 147.4 pW |
| sf | 0.501 | 0.450 | 81.0 pW | 161.8 pW |
| fs | 1.693 | 1.540 | 36.1 pW | 21.3 pW |

Reverse bias cuts the cells' channel current, which dominates at ff and sf, and raises the current of their
n+ junctions to the wells, which dominates at tt, ss and fs. At tt, 1.62 V the sixteen cells of a row alone
draw 0.608 of the grounded cells, so the ratio of 0.6 is out of reach there whatever the controllers draw.
The controllers take 0.217 of the baseline at tt, 1.62 V (run H).

The array's ratio against temperature and VRBB comes from the model (run E), fitted from the standby block deck on
the schematic leaves at each corner. Against temperature at 1.8 V and VRBB -0.3 V:

| Corner | -40 C | 20 C | 65 C | 105 C |
|---|---|---|---|---|
| tt | 0.326 | 0.344 | 0.454 | 0.838 |
| ss | 0.503 | 0.514 | 0.685 | 1.370 |
| ff | 0.289 | 0.310 | 0.353 | 0.453 |
| sf | 0.293 | 0.324 | 0.367 | 0.459 |
| fs | 0.578 | 0.594 | 0.793 | 1.482 |

Against VRBB at 105 C and 1.62 V:

| Corner | -0.1 V | -0.2 V | -0.3 V | -0.4 V |
|---|---|---|---|---|
| tt | 1.069 | 0.937 | 0.904 | 0.950 |
| ss | 1.397 | 1.399 | 1.459 | 1.571 |
| ff | 0.785 | 0.576 | 0.477 | 0.455 |
| sf | 0.835 | 0.591 | 0.487 | 0.491 |
| fs | 1.459 | 1.490 | 1.558 | 1.656 |

![Standby power against temperature, model](model_leakage.png)

The model's ratio below about 50 C rests on operating points near the simulator's current floor, and the
block column of doc/model_leakage.md gives the ratio straight from the block runs at -40, 27 and 105 C.

## Idle at the pins

The standby figures above are the array's. Idle at the pins, the macro also feeds its decoder, replica word
line, columns, sense amplifiers, sequencer and power-on node. The idle bench runs the whole macro with a supply
source a block: three accesses at the fastest cycle, then CLK low, CEN and WEN high and RSTN high for 2 us at
105 C, and each source's power averaged over the last 200 ns (run H, extracted row). The row idle_power holds
the total to 300 nW.

| Corner, supply | Macro (nW) | VDD (nA) | VDDL (nA) | VFBB (nA) | VRBB (nA) | Array (nW) | Decoder | Replica | Columns | Sense | Sequencer | Power-on (nW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.62 V | 22.0 | 9.69 | 2.50 | 0.090 | -7.23 | 8.1 | 3.0 | 0.32 | 1.76 | 4.72 | 4.1 | 0.038 |
| tt, 1.98 V | 31.4 | 11.03 | 3.72 | 0.090 | -7.26 | 10.7 | 4.5 | 0.45 | 2.50 | 5.81 | 7.4 | 0.045 |
| ss, 1.62 V | 16.1 | 7.85 | 1.01 | 0.083 | -5.72 | 6.3 | 1.9 | 0.24 | 1.39 | 4.58 | 1.6 | 0.037 |
| ss, 1.98 V | 22.3 | 8.73 | 1.68 | 0.083 | -5.72 | 8.4 | 2.9 | 0.32 | 1.88 | 5.57 | 3.3 | 0.044 |
| ff, 1.62 V | 78.4 | 19.29 | 27.09 | 0.108 | -10.62 | 15.1 | 8.6 | 0.81 | 4.43 | 5.52 | 43.9 | 0.039 |
| ff, 1.98 V | 135.2 | 23.99 | 42.64 | 0.108 | -10.70 | 21.7 | 13.6 | 1.26 | 7.02 | 7.09 | 84.4 | 0.046 |
| sf, 1.62 V | 40.9 | 16.36 | 5.59 | 0.146 | -17.76 | 16.0 | 4.4 | 0.41 | 5.84 | 5.16 | 9.1 | 0.044 |
| sf, 1.98 V | 60.3 | 20.01 | 7.71 | 0.146 | -17.76 | 21.8 | 6.8 | 0.59 | 9.20 | 6.62 | 15.3 | 0.050 |
| fs, 1.62 V | 52.9 | 13.25 | 18.32 | 0.080 | -5.84 | 8.0 | 7.2 | 0.68 | 1.24 | 6.04 | 29.7 | 0.037 |
| fs, 1.98 V | 79.8 | 15.28 | 24.10 | 0.080 | -6.00 | 10.5 | 11.3 | 1.02 | 1.65 | 7.56 | 47.7 | 0.044 |

The block columns are powers in nW. A pin's current flows into the macro, so VRBB's is negative. The keepers carry under 0.03 nA. The sequencer's standard cells are the largest share at ff and fs, and the array with its controllers at tt, ss and sf. The sleep mode that would switch the sequencer and the periphery off is not built yet.

## Bias rails

A bias generator for the rails must supply the currents below. VRBB sinks current, because the junctions of
the wells and the controllers' p-well to the deep n-wells at VDD flow into it. For the array with its controllers
in standby at 105 C (run B, on the circuit before the periphery's cut;
extracted row, the rails' powers divided by their levels):

| Corner, supply | VDD | VFBB | VRBB |
|---|---|---|---|
| tt, 1.62 V | 4.53 nA | 0.091 nA | 7.22 nA |
| tt, 1.98 V | 5.28 nA | 0.091 nA | 7.25 nA |
| ss, 1.62 V | 3.58 nA | 0.082 nA | 5.70 nA |
| ff, 1.62 V | 9.48 nA | 0.110 nA | 10.63 nA |
| ff, 1.98 V | 12.07 nA | 0.110 nA | 10.71 nA |
| sf, 1.62 V | 9.46 nA | 0.152 nA | 17.8 nA |
| fs, 1.62 V | 4.59 nA | 0.082 nA | 5.83 nA |

In operation at tt, 1.8 V, with reads and writes alternating at 50 MHz, the power bench reads 0.756 uW from VFBB and 2.598 uW
into VRBB at the macro's rail pins (run B, extracted row), that is 2.29 uA and 8.66 uA on average. Each access moves the selected row's wells
by about 0.6 V. Through a 1 kOhm feed, with the macro's MIM capacitance, the rails dip by:

| Bench, corner | VFBB dip | VRBB dip | Cycle |
|---|---|---|---|
| power, tt | 5.11 mV | 16.48 mV | 50 MHz, the power bench's five words, each written and read back |
| macro, tt | 8.78 mV | 37.52 mV | fastest (4.5 ns high, 2.5 ns low) |
| macro, ss | 10.34 mV | 35.48 mV | fastest |
| macro, ff | 7.78 mV | 39.43 mV | fastest |
| macro, sf | 7.39 mV | 32.29 mV | fastest |
| macro, fs | 10.35 mV | 38.52 mV | fastest |

All from run H, extracted row. The rows hold both dips to 40 mV, so VRBB at the fastest cycle has 0.57 mV to
spare at ff.

A bias generator with an output impedance below 1 kOhm at the access rate keeps both dips smaller.

## Margins

The hold and read butterflies of the nominal cell at tt, 1.8 V (`signoff sim signoff/plumwell.toml hold
--corner tt --samples 0` and `read`, commit 393906e, schematic cell, drawn by scripts/plot_results.py). The
read butterfly has PWA at VFBB and PWD at VSS, as in an access. The margins under mismatch at both ends of the
temperature range (run H, schematic cell):

![Hold butterfly at tt](hold_butterfly_tt.png) ![Read butterfly at tt](read_butterfly_tt.png)

| Corner | Hold SNM, -40 C | Hold SNM, 105 C | Read SNM, -40 C | Read SNM, 105 C |
|---|---|---|---|---|
| tt | 641.1 mV | 617.9 mV | 317.2 mV | 249.9 mV |
| ss | 593.0 mV | 596.2 mV | 297.6 mV | 262.8 mV |
| ff | 660.9 mV | 628.1 mV | 309.9 mV | 231.0 mV |
| sf | 508.5 mV | 514.0 mV | 225.9 mV | 170.8 mV |
| fs | 649.4 mV | 630.4 mV | 314.7 mV | 280.6 mV |

Each figure is the mean less 3 sigma of 30 samples. The read margin is lowest at sf, 105 C.

The sense amplifier's offset (30 samples, mean plus and minus 3 sigma) is +33.2 mV and -29.0 mV at ss, +35.1 mV and -30.1 mV at fs (run H, schematic), well
inside the smallest bitline split at SAE.

## Drawn row

The row leaf is 85.7 um x 6.8 um. The sixteen cells sit in one deep n-well with PWA above and PWD below the
pull-ups' n-well stripe, with p-taps every two cells. The controller's thick-oxide NMOS have their own p-well
at VRBB in the same deep n-well.

![Drawn row](plumwell_row.png)

The wells as measured from the drawn row by `make layout` (layout view):

| Well | Area | Edge | Width | Resistance at tt, 30 C |
|---|---|---|---|---|
| PWA | 59.04 um2 | 83.79 um | 1.46 um | 399 Ohm |
| PWD | 61.46 um2 | 83.91 um | 1.52 um | 383 Ohm |
| controller (VRBB) | 106.79 um2 | | | junction only |

The wake from RS at 50% to the slower well at its access level (run D, extracted row):

| Corner | -40 C | 105 C |
|---|---|---|
| tt, 1.80 V | 0.710 ns | 0.822 ns |
| ss, 1.62 V | 1.262 ns | 1.279 ns |
| ff, 1.98 V | 0.457 ns | 0.580 ns |
| sf, 1.62 V | 1.090 ns | 0.990 ns |
| fs, 1.62 V | 1.048 ns | 1.176 ns |

## Model

The real-number model (model/) runs in Icarus and gives the access step by step, the standby power of each
source against corner, temperature, supply and the rails, and the hold and read margins. Its read access is
within 0.16%, 0.42%, 0.04%, 0.08% and 0.17% of the transistors' at tt, ss, ff, sf and fs (run H, model
against extracted row). Read access against supply from the model (run E):

![Read access against supply, model](model_supply.png)

The model's bitline split at SAE follows its one-column path deck, not the whole macro. At ss, -40 C the
model reads 1073 mV and the path deck 1081 mV (run C), while the access bench reads 386 mV on the macro
(run A), so the model's split and wrong-bit figures are not margins.

## What is not met

Two rows of our own and one of the specification are not met. The design notes give the attempts, their
figures and the analysis. Figures are from run H, extracted row.

| Row | Limit | Best figure, kept circuit | Why |
|---|---|---|---|
| standby_leakage_ratio | at most 0.6 | biased array against grounded-body array: tt 0.925 / 0.805, ss 1.477 / 1.297, fs 1.693 / 1.540 (105 C, 1.62 / 1.98 V) | Out of reach at tt, ss and fs by three recorded attempts and analysis. The cells' n+ junction current, which reverse bias raises, carries most of their power there. At tt, 1.62 V the cells alone draw 0.608 of the grounded cells. Met at ff and sf. |
| powerup_device_voltage | at most 1.98 V | 2.072 V at ff | At ff the supply is 1.98 V, the limit itself, and the NOR that opens the input latches takes the largest drain-source voltage while the supplies ramp. Met at tt, ss, sf and fs. |
| powerup_driver_well_peak | at most 30 mV | 736 mV at ss | The driver wells couple up before any device conducts and peak at 1.24 to 1.34 V of VDD, before the controllers' standby switches hold them. A native clamp on each driver well still read 303 mV at ss and raised a device voltage at tt. |

powerup_access_well_peak is met (at most 0.205 V at ss) by native clamps in the power-on node's p-well,
which add 32 to 38 pW to the array in standby. The stretch goals for standby (0.45) and read access (3 ns)
are missed and gate nothing.

The kit's nfet_01v8 model holds no gate-induced drain leakage. Deeper reverse bias than the -0.3 V of VRBB
cuts the cells' channel current further at ff and sf in simulation, but its cost in GIDL is not modelled, so
VRBB below -0.4 V is not proven and the pin table forbids it.
