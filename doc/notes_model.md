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
