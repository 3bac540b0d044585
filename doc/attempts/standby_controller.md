# Standby attempt A: a controller with every off device below zero gate drive

## Change

The row controller (spice/plumwell_rowctl.sp) was redesigned on commit ce27db7 so that every device that is
off in standby has its gate below its source, or sits in a stack that gives it one. ACG became one side of the
cross-coupled level shifter and is pulled up straight from RSB, and the other side (Z) returns to VSS, so its
pull-down sits at -0.23 V of gate drive. The standby switches are driven by a NOR of RS and ACG (STG) that
swings VSS to VDD. The VFBB switch was split into two devices in series whose middle node is held at VSS in
standby, so its VFBB half sees -0.23 V of gate drive and its well half 0.23 V across it instead of 0.63 V. The
faster wake let the PWD switch shrink from 6 um to 2 um.

In the controller's block deck (benches/blocks/rowctl_standby.sp, schematic, 105 C, 1.98 V) one controller
went from 555 pW to 122 pW at tt, 1103 pW to 219 pW at ff and 2246 pW to 315 pW at sf.

## Standby figures

standby.leakage_ratio at 105 C, 1.62 V / 1.98 V, schematic row, VRBB -0.23 V, VFBB 0.4 V, with ngspice's
default gmin, from `signoff sim signoff/plumwell.toml standby --corner C` on the netlist of commit ce27db7.
The first column is the macro as it first landed, on the same bench.

| Corner | First cut | Attempt A |
|---|---|---|
| tt | 1.457 / 1.255 | 0.977 / 0.896 |
| ss | 1.759 / 1.549 | 1.350 / 1.241 |
| ff | 0.887 / 0.770 | 0.578 / 0.547 |
| sf | 1.207 / 0.999 | 0.581 / 0.547 |
| fs | 1.748 / 1.597 | 1.421 / 1.320 |

The row's limit is 0.6. Attempt A met it at ff and sf at both supplies and missed it at tt, ss and fs.

## Why it falls short

The controllers were about half of the baseline array at ff and sf, and attempt A took most of that away,
which is why those corners pass. At tt, ss and fs the controllers were never the floor. There the biased
cells themselves draw more than 0.6 of the grounded cells, because at 105 C most of a cell's standby power is
the saturation current of its n+ junctions at 0 V, which reverse bias of the p-well raises instead of
cutting. The standby bench's split of the same run shows it: with every controller removed the ratio would
still be above 0.9 at tt and above 1.3 at ss and fs. No controller design can reach the row at those
corners, and the design notes (standby leakage ratio) give the analysis with the two later attempts.
