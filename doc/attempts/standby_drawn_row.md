# Standby attempt C: the drawn row with measured wells and single-finger well switches

## Change

The row leaf (sixteen cells and the controller of attempt A) was drawn from the kit's device generators on
commit bb416ca (layout/plumwell_row.tcl), and every bench of the macro now simulates its extraction. The
standby bench's wells carry the junction area, edge and resistance measured from the drawn wells, and the
controller's own p-well junction at VRBB (about 100 um2 at VDD + 0.23 V) is added. The drawing keeps the
cells' diffusions at minimum, shares the VSS and bitline contacts between mirrored cells where the wells
allow, and keeps the pull-up at 0.5 um.

The first drawing placed the two well-side switches as four 1.25 um fingers, which leak about twice as much
per um as one wide finger, because at 105 C a thick NMOS at zero gate drive leaks mostly along the edges of
its channel. On commit df8ceec both were redrawn as single 4 um fingers turned along the row.

## Standby figures

standby.leakage_ratio at 105 C, 1.62 V / 1.98 V, extracted row, VRBB -0.23 V, VFBB 0.4 V, with ngspice's
default gmin, from `signoff sim signoff/plumwell.toml standby --corner C` on the netlists of commits bb416ca
(first drawing) and df8ceec (single-finger switches). Attempt A, on the schematic row, is given beside them.

| Corner | Attempt A (schematic) | First drawing | Single-finger switches |
|---|---|---|---|
| tt | 0.977 / 0.896 | 1.068 / 0.971 | 1.061 / 0.969 |
| ss | 1.350 / 1.241 | 1.431 / 1.315 | 1.438 / 1.323 |
| ff | 0.578 / 0.547 | 0.634 / 0.588 | 0.621 / 0.581 |
| sf | 0.581 / 0.547 | 0.653 / 0.597 | 0.618 / 0.576 |
| fs | 1.421 / 1.320 | 1.553 / 1.451 | 1.566 / 1.464 |

The row's limit is 0.6. The drawn row met it at sf, 1.98 V only, and at ff and sf with the later VRBB of
-0.3 V (doc/vrbb_sweep.md).

## Why it falls short

Drawing the row added what the schematic had left out. The bitline contact could not be shared with the next
row, because its access well is a separate isolated p-well, and the controller's p-well adds a junction to the
deep n-well of about 100 um2. Both are fixed by the architecture's two wells a row in one deep n-well. The
single-finger switches took back most of the loss at ff and sf, where the switches' channel current matters,
and nothing at tt, ss and fs, where the cells' n+ junctions set the floor (the cells alone draw 0.608 of the
grounded cells at tt, 1.62 V and 0.98 to 0.99 at ss and fs, standby bench on commit c16e0a5 with gmin cut to
1 fS). No junction layout within the specification brings those corners to 0.6. The design notes (standby
leakage ratio) give the analysis.
