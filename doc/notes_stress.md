# Thin-oxide device voltage: notes

These notes cover the device-voltage rows of the access and power-up benches (largest |Vgs|, |Vgd| or |Vds|
of any thin-oxide device, at most 1.98 V). Unless a line says otherwise, every figure comes from `signoff sim
signoff/plumwell.toml BENCH --corner C -j 1` with the extracted row, on the commit named in its table, and the
device and node that set it were read from the run's own node table (access_nodes.raw, powerup*_nodes.raw)
with the device list that the bench's post step uses.

## What set the figures

On commit b0f44ec the three access corners read 2.533 V (ss, -40 C), 2.255 V (ss, 105 C) and 2.530 V (fs,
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

## Design attempts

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

## Power-up

| Commit | tt | ff | ss | sf | fs |
|---|---|---|---|---|---|
| b0f44ec | 1.991 | 2.394 | | | |
| 393906e, as reported in the datasheet | 1.991 | 2.226 | 1.879 | 1.755 | 1.847 |
| 2dbd915 | 1.9405 | 2.103 | 1.871 | 1.758 | 1.734 |

(`signoff sim signoff/plumwell.toml powerup --corner C`; ffc758f, which carries the same sequencer fix, read
1.9405 V at tt as well.)

As CLK rises at 600 ns with RSTN low, the latches' NOR pulls its output down, and on the B pin the release
tap followed through both the PMOS and the NMOS overlap to -0.19 V at tt and -0.25 V at ff. On the A pin the
tap couples through the NMOS only, and it dips by 46 mV at ff. The tt figure is now met (1.9405 V, set by
an inner node of the clock gate). For the power-up row, the kept circuit (the NOR pin order with the other changes above)
is one design attempt, measured at all five corners on 2dbd915, and the row is met at every corner except ff.

At ff the supply is 1.98 V, equal to the limit, so any node that leaves the rails by a millivolt fails the
row. On 2dbd915 the ff run reads 2.103 V at the latches' clock node (latch_open rises to 2.033 V and the
latches' inner clock node rings between -0.12 V and +0.08 V from step to step as CLK rises), 2.088 V at the
NOR's output, which now takes CLK's full overlap, 2.006 V at a cell of the extracted row, and between 1.980
and 1.985 V on devices of the decoder, the column, the sense amplifiers and the replica. The powerup deck
steps by up to 10 ns, and every block of the macro shows a few millivolts of trapezoidal ringing. The ff
figure cannot be met by the decoder and the sequencer alone.

## Other benches on the kept circuit (2dbd915)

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
