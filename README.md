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

This is the first cut: every block is a hand-written transistor schematic, the sequencer is synthesised to
the kit's standard cells and simulated as transistors, and nothing is drawn yet. Every figure below is from
the schematic (estimated wire loads, well loads from the planned floorplan), none from an extracted layout,
and the real-number model is not built yet. The run that made each figure is named beside it; `signoff sim`
runs leave their logs under build/signoff/.

RESULTS_TABLE

Rows not met or not built yet are listed, with their figures, in signoff/pending, which CI prints.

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
| spice/ | one hand-written subcircuit a block (bitcell, row, row controller, decoder, column, sense amplifier), the well load, and the array, baseline and macro levels typed out by scripts/make_netlists.py |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | sign-off decks (typed out by scripts/make_benches.py where their node lists are regular), stimuli from python/plumwell/stimulus.py, and short design decks per block in benches/blocks/ |
| python/plumwell/ | measurement code: butterfly SNM, crossings and step times, the wells' order, bench figures |
| signoff/ | the sign-off configuration, the locked limits, and the open items |
| doc/ | design review, design notes |

## Running it

Set-up and the main job, the whole macro writing and reading checkerboard and inverse at the typical corner:

```
make all
make sim-macro
```

The tests of the measurement code:

```
make test
```

`make signoff` runs the whole sign-off, as CI does. The project needs the `signoff` tool, ngspice, Yosys
with read_slang and the SKY130 kit under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` means
signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
