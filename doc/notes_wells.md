# Power-up clamps of the wells and word lines

These notes cover the power-up peak rows (powerup_access_well_peak, powerup_driver_well_peak and
powerup_word_line_peak). They will move into the design notes.

## What floats and why

While VDD ramps, each p-well follows its deep n-well (VDD) through about 100 fF of junction, and the
decoder's word lines sit between the rails because no thin device has gate drive yet. In the power-up bench
on commit b0f44ec at tt (extracted row) the access wells, the driver wells and every word line track about
0.85, 0.72 and 0.73 of VDD until VDD reaches 0.8 to 1 V, when the decoder resolves and the controllers'
thick switches start to conduct. The figures of the unchanged macro are below. The b0f44ec run at tt reads
0.727 V, 593 mV and 28.1%.

| Corner | Access well | Driver well | Word line |
|---|---|---|---|
| tt | 0.732 V | 602 mV | 28.2% |
| ss | 0.807 V | 728 mV | 37.4% |
| ff | 0.628 V | 435 mV | 17.8% |
| sf | 0.780 V | 698 mV | 31.1% |
| fs | 0.712 V | 453 mV | 25.5% |

`signoff sim signoff/plumwell.toml powerup --corner C`, extracted row, commit 393906e (tt also on b0f44ec).

No device that takes its gate drive from VDD can hold a well near the rail early in the ramp. A driver
well is above 30 mV once VDD passes about 40 mV, where even a native device gated at VDD carries tens of
nanoamperes against the microampere or so that the junction feeds it. We therefore use native NMOS
(nfet_05v0_nvt, on the substrate), which conduct microamperes from about 0.15 V of gate drive, gated by one power-on node PON per array. PON is coupled to VDD by a
15 um x 15 um MIM capacitor and pulled to VRBB by a thick NMOS whose gate is VDD, so it follows VDD at
about 0.8 while no thick device conducts and sits at VRBB once VDD is up. Off, it draws nothing. PON is
spice/plumwell_poweron.sp, one per array. The attempts put their per-row devices in
spice/plumwell_wellclamp.sp, and the kept keeper is spice/plumwell_wlkeeper.sp. The array instantiates
them (scripts/make_netlists.py), and the drawn row is unchanged.

Each word line gets a native keeper to VSS with its gate on PON. Once PON is at VRBB its gate is 0.3 V
below its source, so it does not fight the driver in an access and draws nothing in standby. Its drain and
overlap still load the word line a little (see the bitline split below).

## Attempt 1: native clamps on both wells and the word lines

Clamps of 0.5 um / 0.9 um from PWA and PWD to VRBB, keepers of 1 um / 0.9 um, PON pull-down 2 um / 0.5 um
(commit 0adea7e).

| Corner | Access well | Driver well | Word line |
|---|---|---|---|
| tt | 0.145 V | 141.6 mV | 3.78% |
| ss | 0.200 V | 190.8 mV | 7.03% |
| ff | 0.099 V | 100.5 mV | 1.57% |
| sf | 0.257 V | 161.9 mV | 4.23% |
| fs | 0.170 V | 164.1 mV | 3.76% |

`signoff sim signoff/plumwell.toml powerup --corner C -j 1`, extracted row, commit 0adea7e. startup stays at
0 rows forward at every corner, and powerup_device_voltage does not move (tt 1.991 V, ff 2.226 V).

The access well and word line rows are met at every corner. The driver well row is not, for two reasons.
Before the natives conduct (VDD below about 0.3 V) the driver well has already coupled up by 100 to 190 mV.
And in the orders where VDD comes before VRBB, VRBB itself rises to 63 to 100 mV through its 1 kOhm feed,
because the displacement current of every well junction tied to it flows there. The unchanged macro shows the
same rise (80 mV at tt) once the controllers tie the wells to VRBB at about 1.1 V of VDD. Any well on VRBB
follows it. At sf the access well peaked at 0.257 V at 1.33 V of VDD, in a gap of about 10 ns between PON
falling and the controllers' standby switches turning on.

The attempt costs two other rows, so it was taken out:

| Row, bench | b0f44ec | Attempt 1 |
|---|---|---|
| reverse_rail_dip_fastest, macro ff | 39.455 mV | 40.113 mV (missed) |
| forward_rail_dip_fastest, macro ff | 8.496 mV | 8.877 mV |
| standby_leakage_ratio, ff, 1.62 / 1.98 V | 0.492 / 0.451 | 0.546 / 0.484 |
| standby_leakage_ratio, tt, 1.62 / 1.98 V | 0.922 / 0.802 | 1.116 / 0.930 |
| VRBB standby power, tt, 1.62 V | 2.17 nW | 4.17 nW |
| read_access, ss, -40 / 105 C | 4.6339 / 4.3335 ns | 4.6328 / 4.3328 ns |
| well_peak, ss, -40 / 105 C | 0.4469 / 0.4479 V | 0.4453 / 0.4457 V |
| driver_well_at_wl10, ss, -40 / 105 C | 1.139 / 0.654 mV | 1.129 / 0.333 mV |
| access_well_at_wl10, ss, -40 / 105 C | 0.3384 / 0.3243 V | 0.3382 / 0.3231 V |
| bitline split at SAE, ss, -40 / 105 C | 411.3 / 336.3 mV | 400.2 / 328.5 mV |
| average_power, power tt | 340.50 uW | 341.39 uW |
| reverse / forward rail dip, power tt | 17.02 / 5.79 mV | 17.12 / 5.83 mV |

`signoff sim signoff/plumwell.toml BENCH --corner C -j 1`, extracted row, on commit 0adea7e and on a copy of
commit b0f44ec. The b0f44ec macro figure at ff is from the same command on the main tree with twenty MIM
units on VRBB (the b0f44ec circuit).

Two things cost. In an access the clamps of the addressed row sit at zero gate drive with 0.63 V (PWA) and
0.3 V (PWD) across them. A native of 0.5 um / 0.9 um leaks about 0.38 uA there at ff, 105 C, so VRBB moves
0.7 mV more, and the fastest-cycle dip had only 0.55 mV left. In standby the natives' diffusions sit at VRBB,
0.3 V below the substrate, and their forward current is set by the diffusion perimeter. At 105 C it comes to
about 105 pA a device, or 2.0 nW for the 32 clamps (operating point of the devices alone, every corner).

## Attempt 2: access wells only, long native channel, weaker PON pull-down

The driver well row cannot be met by a clamp to VRBB (above), so its clamp was dropped. The access well's
clamp is 0.42 um / 1.5 um. A longer channel cuts the clamp's zero-drive leakage faster than its on current:
at ff, 105 C with 0.63 V across it leaks 119 nA against 555 nA at 0.9 um, and at ss, -40 C it carries
0.78 uA at 0.3 V of gate drive against 2.8 uA (operating points of the device alone). At 4 um the access well
reached 0.393 V at ss (scratch copy of the power-up deck, order 1), so 1.5 um was taken. The PON pull-down is
halved to 1 um / 0.5 um, so that PON stays up until the controllers' standby switches conduct, which closes
the gap seen at sf. The keepers are unchanged (commit 05b9aa8).

| Corner | Access well | Driver well | Word line | Device voltage |
|---|---|---|---|---|
| tt | 0.222 V | 603.2 mV | 3.86% | 1.991 V |
| ss | 0.281 V | 734.6 mV | 7.05% | 1.879 V |
| ff | 0.175 V | 434.1 mV | 1.67% | 2.226 V |
| sf | 0.182 V | 702.2 mV | 4.34% | 1.755 V |
| fs | 0.266 V | 456.1 mV | 3.83% | 1.910 V |

`signoff sim signoff/plumwell.toml powerup --corner C -j 1`, extracted row, commit 05b9aa8. startup stays at
0 rows forward at every corner.

The access well and word line rows are met at every corner, with 0.12 V and 2.9 points to spare at ss. The
driver well is back near its unclamped figure. The largest thin-device voltage at fs moved from 1.847 V
(commit 393906e) to 1.910 V, on a driver NMOS of a cell in row 12 in the order VDD, VRBB, VFBB, and stays under
1.98 V. The other benches:

| Row, bench | b0f44ec | Attempt 2 |
|---|---|---|
| reverse_rail_dip_fastest, macro ff | 39.455 mV | 39.410 mV |
| forward_rail_dip_fastest, macro ff | 8.496 mV | 8.712 mV |
| function rows, macro ff | 0 errors | 0 errors |
| standby_leakage_ratio, ff, 1.62 / 1.98 V | 0.492 / 0.451 | 0.517 / 0.466 |
| standby_leakage_ratio, sf, 1.62 / 1.98 V | 0.500 / 0.450 | 0.523 / 0.464 |
| standby_leakage_ratio, tt, 1.62 / 1.98 V | 0.922 / 0.802 | 1.011 / 0.861 |
| VRBB standby power, tt, 1.62 V | 2.17 nW | 3.09 nW |
| read_access, ss, -40 / 105 C | 4.6339 / 4.3335 ns | 4.6328 / 4.3328 ns |
| well_peak, ss, -40 / 105 C | 0.4469 / 0.4479 V | 0.4454 / 0.4465 V |
| driver_well_at_wl10, ss, -40 / 105 C | 1.139 / 0.654 mV | 1.142 / 0.655 mV |
| access_well_at_wl10, ss, -40 / 105 C | 0.3384 / 0.3243 V | 0.3382 / 0.3237 V |
| bitline split at SAE, ss, -40 / 105 C | 411.3 / 336.3 mV | 400.2 / 328.7 mV |
| average_power, power tt | 340.50 uW | 340.61 uW |
| reverse / forward rail dip, power tt | 17.02 / 5.79 mV | 17.14 / 5.82 mV |

Same commands, on commit 05b9aa8 (sf standby on a copy of it) and on a copy of commit b0f44ec. The sf figures
of b0f44ec are those of the open items (standby bench on commit c16e0a5, which differs in no standby circuit).

No row changes its state, but the standby figures move. The one clamp a row still puts 0.9 nW into VRBB at
105 C through its two diffusions, 0.3 V forward of the substrate. That is 2 to 5% of the grounded array at ff
and sf, and 9% at tt, where the ratio is already out of reach. The bitline split at SAE fell by 11 mV at ss,
-40 C in both attempts. The keepers' drain and overlap load every word line, but not the replica's, so SAE
comes at the same time on a slightly slower word line.

## Attempt 3: the word-line keepers alone

The well clamp leaves the row, so that nothing sits at VRBB but the PON pull-down, whose p-well is at VRBB
inside the deep n-well. PON and the keepers are as in attempt 2 (commit 029f8d4).

| Corner | Access well | Driver well | Word line | Device voltage |
|---|---|---|---|---|
| tt | 0.736 V | 601.1 mV | 3.83% | 1.991 V |
| ss | 0.804 V | 730.7 mV | 7.34% | 1.879 V |
| ff | 0.573 V | 429.0 mV | 1.72% | 2.390 V |
| sf | 0.779 V | 698.9 mV | 4.31% | 1.755 V |
| fs | 0.714 V | 452.6 mV | 3.82% | 1.847 V |

`signoff sim signoff/plumwell.toml powerup --corner C -j 1`, extracted row, commit 029f8d4. startup stays at
0 rows forward at every corner.

The keepers alone hold the word lines. The wells float as in the unchanged macro. At ff the largest
thin-device voltage reads 2.390 V instead of 2.226 V (393906e), on the pull-ups of cell 15 in row 14 at the
last point of the first order. That cell sat near its metastable point until about 860 ns, with both nodes
near 0.9 V, and then flipped within one 8 ns step of the simulator, where the trapezoidal rule overshoots
VDD. It is a figure of the time step on an unresolved cell, not of the keepers, and the row was already open.

| Row, bench | b0f44ec | Attempt 3 |
|---|---|---|
| standby_leakage_ratio, ff, 1.62 / 1.98 V | 0.4923 / 0.4510 | 0.4924 / 0.4511 |
| standby_leakage_ratio, tt, 1.62 / 1.98 V | 0.9216 / 0.8021 | 0.9221 / 0.8025 |
| VRBB standby power, tt, 1.62 V | 2.167 nW | 2.167 nW |
| read_access, ss, -40 / 105 C | 4.6339 / 4.3335 ns | 4.6328 / 4.3328 ns |
| well_peak, ss, -40 / 105 C | 0.4469 / 0.4479 V | 0.4458 / 0.4471 V |
| driver_well_at_wl10, ss, -40 / 105 C | 1.139 / 0.654 mV | 0.617 / 0.656 mV |
| access_well_at_wl10, ss, -40 / 105 C | 0.3384 / 0.3243 V | 0.3384 / 0.3242 V |
| bitline split at SAE, ss, -40 / 105 C | 411.3 / 336.3 mV | 400.3 / 328.7 mV |
| reverse_rail_dip_fastest, macro ff | 39.455 mV | 39.496 mV |
| forward_rail_dip_fastest, macro ff | 8.496 mV | 8.479 mV |
| function rows, macro ff | 0 errors | 0 errors |
Same commands, on commit 029f8d4 and on a copy of commit b0f44ec. The power bench at tt was not run on
this attempt. Attempt 2, which has the same keepers and PON and one more clamp, read 340.61 uW and dips of
17.14 mV and 5.82 mV there.

## Result

We keep attempt 3 (commit 402cd41 moves its keeper into spice/plumwell_wlkeeper.sp and drops the unused
well ports, with the same devices). It meets powerup_word_line_peak at every corner and costs no other row. Attempt 2 also
meets powerup_access_well_peak at every corner and keeps every row in its state, but it raises the standby
power by 0.9 nW at 105 C, against the specification's aim of a clamp that draws nothing in standby. It is
kept as commit 05b9aa8 for a decision on that trade.

The driver well row is out of reach without a change of the drawn controller or the reverse rail. In the
orders where VDD comes up before VRBB the controllers tie the driver wells to VRBB at about 1.1 V of VDD, and
VRBB then stands 63 to 100 mV above VSS until VDD stops (power-up bench, every attempt and the unchanged
macro), because the displacement current of 4 to 5 pF of well junction to VDD flows through its 1 kOhm feed.
Twenty MIM units give the rail a time constant of 37 ns, short against the 100 ns ramp. Before that a clamp
to VRBB cannot act below about 0.2 V of VDD, where the driver well has already coupled up by 100 to 190 mV
(attempt 1). A clamp to VSS instead would hold the well while VRBB is up. A native device with its gate at
VRBB and its source at the idle well leaks 1.3 uA at ff, 105 C, and a thick device does not conduct below
about 1 V of VDD.

On a slower ramp PON falls earlier in VDD, because its capacitor charges it more slowly than the pull-down's
subthreshold current drains it. With VDD ramped in 10 us at tt (scratch copy of the power-up deck on commit
029f8d4, first order, the rails after VDD) PON follows VDD at 0.93 to 0.8 of it up to about 0.72 V and is
at VSS by 0.9 V, when the decoder already holds the word lines. The word lines peak at 0.3% of VDD, and the
wells at 0.54 V and 448 mV. Ramps slower than that and the other corners were not simulated.
