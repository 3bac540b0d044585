Plumwell design review
======================

The plan was reviewed twice before the circuits were built, by readers who had only the specification and
the plan. Each finding below is a concrete failing case with the fix we adopted and the bench, row or
record that covers it. Identifiers R1 to R9 come from the first review and S1 to S4 from the second. Those starting with L
come from the review of the first landed macro, which read the netlists and benches after they were built,
and those starting with M from the review of the built macro, which also ran its own decks of the idle
periphery. A finding whose part is not built yet says so, and its rule is written into that part's description.
Run F below is `signoff run signoff/plumwell.toml` on commit 53e21cf, stopped after 55 minutes, before its
idle, sense offset, write under mismatch, TRIM-high macro and fault runs and with the macro runs at ss and ff
cut off by the 30-minute time-out that the whole-macro benches now raise (extracted row).
Run G is the sign-off run of .ci/run on a clean clone of commit 072c179 (extracted row).

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A sequencer clocked at 400 MHz burns about 530 uW in its flops alone at tt, above the whole
       macro's 400 uW.
     - serious
     - The access is self-timed inside the CLK high phase. The 21 input latches and the clock gate
       switch once per access.
     - ``average_power`` row; the power bench prints ``sequencer_share``.
   * - R2
     - CEN sampled on a rising edge and WL_EN launched from the falling edge gives negative setup slack
       at ss, -40 C.
     - serious
     - No half-cycle path is left. WL_EN and SAE come from chains of kit delay cells inside the
       CLK high phase.
     - ``sequencer_setup_slack`` and ``sequencer_hold_slack`` rows: 0.00 ns (the input latches borrow) and
       0.1248 ns at the slow and fast Liberty corners with a 5% derate (``scripts/sequencer_flow.sh`` on
       commit 764d186, flow).
   * - R3
     - The first read budget left out clock insertion and output buffers (4.6 ns rather than 3.7 ns).
     - moderate
     - The budget is rebuilt from the slow Liberty for the self-timed path.
     - ``read_access`` row at ss, -40 and 105 C; the access bench prints ``step_*_ns`` for each step.
   * - R4
     - At ss and fs, -40 C, 1.62 V the VFBB switch (body at VRBB) stalls short of VFBB.
     - serious
     - The VFBB switch is a wide thick-oxide device sized at ss and fs cold. PWA only has to reach
       VFBB - 0.15 V by WL 10%. VFBB stays at or below 0.45 V and VRBB at or above -0.4 V.
     - ``access_well_at_wl10`` and ``wells_in_order`` rows; the access bench prints
       ``pwa_at_wl10_v``.
   * - R5
     - At fs, 105 C, 1.98 V the pull-up carries most of a cell's leakage and the ratio stays above 0.7.
     - serious
     - The pull-up is 0.5 um long, chosen at fs, 105 C, 1.98 V.
     - ``standby_leakage_ratio`` row at every corner and both supplies; the standby bench prints
       ``probe_vdd_share`` (the VDD pin's share of one idle cell's power, both wells at VRBB), and the
       block deck benches/blocks/bitcell_leakage.sp prints ``pullup_share`` (the pull-up channel's share).
   * - R6
     - At sf, -40 C, 1.62 V the level shifter's weak thick-oxide PMOS is slow, and WL can rise with PWD
       still negative.
     - serious
     - The shifter is sized at ss and sf cold. Every access in the macro bench checks the wells'
       order, and PWD more than 30 mV from VSS at WL 10% counts as an error.
     - ``function_corners`` row; ``driver_well_at_wl10`` row; access bench figures.
   * - R7
     - About 180 fC a access lands on VRBB, which needs about 6 pF to hold 30 mV.
     - moderate
     - VFBB carries four 30 um x 30 um MIM units (about 7.4 pF) inside the macro and VRBB twelve (about
       22 pF), because the controllers' gate charge and the deeper reverse rail (-0.3 V) put more charge
       on VRBB at the fastest cycle; the benches feed both rails through 1 kOhm.
     - The power bench prints ``vfbb_dip_mv`` and ``vrbb_dip_mv``; ``forward_rail_dip`` and
       ``reverse_rail_dip`` rows.
   * - R8
     - The kit's nfet_01v8 has no GIDL, so a deeper VRBB looks free.
     - moderate
     - VRBB is not taken below -0.4 V, and the datasheet states that GIDL is not modelled.
     - VRBB sweep record (not run yet, listed as pending).
   * - R9
     - At tt, ss and fs, 105 C the cell's leakage is mostly junction saturation current, which reverse
       bias does not cut, so the ratio misses 0.6.
     - serious
     - No circuit change within the specification reaches 0.6 there by the estimate. The design keeps
       junctions minimal and the pull-up long, reports the absolute power per bit beside the ratio, and
       never makes the grounded-body array leakier.
     - ``standby_leakage_ratio`` row; the standby bench prints the power of each source and per bit;
       the attempts are recorded in the design notes.
   * - S1
     - A wake-up chain fed by DEC_EN is still high when the next access starts after the minimum
       2.5 ns CLK low, so WL rises before the wells move.
     - serious
     - The chain is fed by the gated clock, and each stage is ANDed with the gated clock, so the whole
       chain clears when CLK falls.
     - The macro bench runs at 4.5 ns high and 2.5 ns low at every corner (``function_corners``), and
       counts every access whose wells are out of order.
   * - S2
     - A drawn leaf of 16 cells alone leaves the controller and its p-well at VRBB undrawn, and adding
       the controller later makes the wells internal nets.
     - serious
     - The drawn leaf holds the row and its controller, with the controller outputs (PWAT, PWDT) and
       the well taps (PWA, PWD) on separate ports, and the array puts the well loads measured from the
       drawn wells between them.
     - LVS of plumwell_row and the ``row_wake`` row in signoff/plumwell_row.toml; the planted fault
       ``row_well_wall_missing``.
   * - S3
     - The fast trim setting lets WL rise before PWD settles at ss, and the safe setting runs SAE past
       the end of a 4.5 ns CLK high phase.
     - serious
     - The fast setting is removed. TRIM adds one delay cell to the wake-up chain and needs a longer
       CLK high time, which the pin table gives.
     - ``read_access_safe_trim`` row (4.778 ns at ss, -40 C, extracted, access_safe bench on commit 764d186)
       and ``function_safe_trim`` row (0 errors at ss, macro_safe bench on commit 393906e). The sense
       enable now also waits for a replica word line, which the ``bitline_split_at_sae_fast`` and
       ``bitline_split_at_sae_fs_cold`` rows cover.
   * - S4
     - The benches simulate the synthesised sequencer, so delays that the flow adds (a clock-tree buffer
       on WL_EN) could break the access order with every row met.
     - serious
     - The sequencer is typed out from the routed netlist with its extracted wire capacitance
       (spice/plumwell_sequencer.sp, scripts/sequencer_routed.py), and the delay cells, the clock gate and the
       drivers are kept from optimisation in the flow. The routed netlist first slowed DEC_EN by 0.24 ns,
       which the sequencer's rework took back (design notes, sequencer flow).
     - The ``[[rebuilt]]`` check of the committed netlist against ``make all``'s flow run; every macro bench
       simulates the routed netlist (``function_corners``, ``read_access``, ``wells_in_order``).
   * - L1
     - At ff and sf, 105 C the 16 controllers drew about half of the grounded-body array's standby power,
       mostly channel current of thick NMOS at zero gate drive.
     - serious
     - The controller was redesigned: ACG is one side of the cross-coupled shifter, the other side returns
       to VSS with its pull-down at -0.23 V of gate drive, the standby gate is a NOR of RS and ACG, and the
       VFBB switch is split with its middle held at VSS. Only the two well-side switches stay at zero gate
       drive, each one wide finger. A controller draws 99 pW at tt and 272 pW at sf, 105 C, 1.62 V (it drew
       486 and 1991 pW; operating points of the schematic controller before its switches became single
       fingers, design notes), which is still above the 5% of a baseline row that the fix aimed at.
     - ``standby_leakage_ratio`` row at ff and sf; the standby bench prints ``controller_pw`` and
       ``controllers_share_of_baseline``; design notes, row controller.
   * - L2
     - At tt, ss and fs, 105 C the cells' n+ junction current, which reverse bias raises, sets a floor above
       0.6 for the standby ratio.
     - serious
     - Three design attempts were measured at every corner and both supplies: the controller of L1, the
       drawn row's junctions and wells (with single-finger well switches), and the VRBB sweep, which chose
       -0.3 V. With the simulator's gmin cut in the standby deck (a measurement fix) the ratio is 0.922,
       1.471 and 1.687 at tt, ss and fs, and the cells alone read 0.608 at tt and 0.98 and 0.99 at ss and fs
       (standby bench on commit c16e0a5, extracted), so the row is out of reach there and listed as pending
       with its best figures.
     - ``standby_leakage_ratio`` row; the standby bench prints ``cell_junction_share``,
       ``wells_share_of_baseline``, ``controllers_share_of_baseline`` and ``floor_ratio``; the attempts
       table in the design notes; the ``make vrbb-sweep`` record.
   * - L3
     - The standby bench read currents from one operating point and checked no cell's state, so a flipped
       cell or a false point would pass as a leakage figure.
     - serious
     - The post reads every cell's Q and QB of both arrays from the operating point's node table, under the
       schematic or the extracted name, and fails on a lost state, on a cell it cannot find, and on any
       array source current above 1 uA (a false point draws microamperes or more).
     - tests in tests/test_benchpost.py: a lost cell in either array, a lost probe cell, a missing cell, a
       cell under both names and a false point each fail.
   * - L4
     - The sense amplifier's offset and the write were held under mismatch only in block decks.
     - moderate
     - A sign-off bench of one amplifier on its column, ramped up and down through its trip point under
       30 fixed-seed samples at ss and fs, and a bench that writes one cell both ways through its column at
       sf, -40 C under 30 samples.
     - ``sense_offset_high`` and ``sense_offset_low`` rows (within a third of the 150 mV split at SAE);
       ``write_mismatch`` row.
   * - L5
     - At ss, 105 C the access well overshoots towards 0.45 V when the word line rises.
     - moderate
     - The access bench prints the peak of each well, addressed and idle. On the drawn row the word line's
       edge lifts the addressed access well about 110 mV above VFBB, so VFBB was set to 0.33 V, which keeps
       the peak at 0.440 V at ss and 0.427 V at fs, -40 C (CI run of ``signoff run signoff/plumwell.toml`` on
       commit bffbf78, extracted layout).
     - ``well_peak`` and ``well_peak_fs_cold`` rows.
   * - L6
     - Read access at ss, -40 C was 4.43 ns on the schematic, and the drawn row adds wiring to WL, BL and
       both wells.
     - moderate
     - The drawn leaf replaces its schematic in every bench of the macro by its layout key, without the
       estimated wire loads. Read access on the extracted row with the routed sequencer is 4.478 ns at ss,
       -40 C and 4.280 ns at 105 C, and the wells settle 1.3 ns before the word line reaches 10% (access bench
       on commit ac5307d).
     - ``read_access``, ``bitline_split_at_sae`` and the access-order rows on the extracted row;
       ``row_wake`` in signoff/plumwell_row.toml.
   * - L7
     - Retention at 1.98 V puts 2.21 V or more across thin-oxide junctions, and no bench reports device
       voltages.
     - moderate
     - The access and power-up benches save every net of every thin-oxide device of the netlist that ran and
       print the largest gate-source, gate-drain and drain-source voltage; a net not saved fails the post.
       Floating stack nodes exceeded 1.98 V (2.533 V at ss, -40 C, access bench on commit c16e0a5). Three
       design attempts (a held stack node in the decoder's NAND2s, the pin order of the sequencer's gates set
       in the RTL, a pass-gate predecoder) brought the access figures to 2.069 V and 2.000 V at ss and the
       power-up figure at tt to 1.941 V (access and power-up benches on commit ac5307d). What is left sits
       inside the kit's cells, whose netlists carry no junctions, and at ff on the power-up bench, where the
       supply equals the limit, so the rows stay open (design notes, thin-oxide device voltage). The standby bench prints the same figure, which its
       row holds to 1.98 V.
     - ``access_device_voltage``, ``access_device_voltage_fs_cold`` and ``powerup_device_voltage`` rows
       (open, listed as pending); ``standby_device_voltage`` row (met).
   * - L8
     - At the fastest cycle the reverse rail was estimated to dip by 50 mV at tt and 68 mV at ff.
     - moderate
     - The macro bench, which runs the fastest cycle, prints both rails' dips. Most of the VRBB dip is the
       average current of back-to-back accesses through the 1 kOhm feed, so VRBB now carries twenty MIM
       units (about 37 pF). With VRBB at -0.3 V it moves by 38.48 mV at tt and 39.45 mV at ff, and VFBB by
       9.81 and 8.50 mV (``signoff sim signoff/plumwell.toml macro --corner tt`` and ``--corner ff`` on
       commit b0f44ec, extracted row).
     - ``forward_rail_dip_fastest`` and ``reverse_rail_dip_fastest`` rows at tt and ff.
   * - L9
     - The power-up bench tied the sequencer's outputs low and read only the final state.
     - serious
     - The synthesised sequencer sits on the ramp with RSTN low and CLK low and then high, and the post
       judges the wells' and word lines' peaks over every ramp. The wells follow VDD up to 0.56 to 0.80 V
       (access) and 0.43 to 0.73 V (driver) before any thick-oxide device can hold them, and the word lines
       floated to 17 to 37% of VDD. A native keeper on every word line, held on by a power-on node while VDD
       is low, now holds them below 7.4% of VDD at every corner (power-up bench on commit ac5307d, extracted
       row). Clamps of the wells to VRBB were tried and left out, because they cost standby power or the
       reverse rail's dip (design notes, power-up clamps), so the well peak rows are open. Every row is in
       standby at the end.
     - ``startup`` and ``powerup_word_line_peak`` rows; ``powerup_access_well_peak`` and
       ``powerup_driver_well_peak`` rows (open, listed as pending).
   * - L10
     - The VFBB switch's sizing case, fs at -40 C, had no figure.
     - moderate
     - The access bench also runs at fs, -40 C. The wells are in order there and the access well reads
       0.294 V at WL 10% with VFBB at 0.33 V (same CI run).
     - ``wells_in_order_fs_cold``, ``driver_well_at_wl10_fs_cold``, ``access_well_at_wl10_fs_cold`` and
       ``well_peak_fs_cold`` rows.
   * - M1
     - The macro idle at 105 C drew 140 to 700 times its array: 19.1 uW at ff, 1.98 V and 1.41 uW at tt,
       1.62 V, almost all in minimum-length PMOS of the decoder and replica that are off with VDD across them.
     - serious
     - A whole-macro idle bench with a supply source a block, read from a 2 us transient once settled, prints
       each pin's current and each block's share at every corner and both supplies. Every periphery device that
       is off in idle with the full supply across it now uses the high-Vt PMOS, a 0.18 um channel or a long
       keeper, chosen device by device (design notes, read path idle leakage and idle leakage of the columns and
       sense amplifiers). The decoder and replica fell from 9.57 uA to 7.4 nA at ff, 1.98 V, and the columns and
       sense amplifiers from 18.9 to 3.9 nA (block decks). The landed macro's table is in the design notes (the
       macro idle at its pins). The whole macro now idles at 15.3 to 143.2 nW over every corner and both
       supplies at 105 C, against 264 nW to 19.1 uW before (run G). The sequencer's standard cells are the
       largest share at ff and fs, and the sleep mode that would switch them off is not built yet.
     - ``idle_power`` row at every corner and both supplies, 105 C; the idle bench's per-pin and per-block
       figures.
   * - M2
     - The access well peaked at 0.446 V at ss and, unjudged, at 0.473 V at ff, 105 C, against 0.45 V, with
       VFBB at 0.33 V.
     - serious
     - The word-line drivers became high-Vt devices left at 2 um for a slower edge, and VFBB moved to 0.28 V.
       The access well now peaks at 0.375 and 0.385 V at ss (-40 and 105 C), 0.391 and 0.413 V at ff and
       0.387 V at fs, -40 C (run F), and at 0.348 to 0.395 V in the macro bench at every corner (run G). The access
       well reads 0.276 V or more when the word line reaches 10%. The datasheet gives 0.28 V as the only level
       at which every row was run.
     - ``well_peak_margin`` (0.42 V at ss and ff, both temperatures), ``well_peak_margin_fs_cold`` and
       ``well_peak_fastest`` (macro bench, every corner) rows.
   * - M3
     - The model's read time is a sum of intervals from a deck that holds the same transistors as the access
       bench, so its agreement cannot fail, and its word line does not wait for the wells.
     - serious
     - Not built yet. It comes with the model built from block decks, together with the sleep mode.
     - Open; ``model_read_access`` is still judged as before.
   * - M4
     - The write under mismatch ran at sf, -40 C, named as the weak access device, but sf is the fast-NMOS
       corner of this kit.
     - serious
     - A deck at fs, -40 C, 1.62 V with the sequencer's edges at that corner and the fastest cycle's word
       line (2.88 ns high). Over 30 samples every cell flipped both ways, at worst in 0.432 ns (write under
       mismatch bench on commit 1e0563a, schematic). The sf row stays, because the pull to 90% after the flip
       is slowest there.
     - ``write_mismatch_fs_cold`` row (2.8 ns, 30 samples); ``write_mismatch`` at sf.
   * - M5
     - The power-up access-well row was met by a clamp and then dropped for 0.9 nW of standby power, and the
       device-voltage rows were called out of reach while their excess was partly an artefact of simulation.
     - serious
     - Native clamps from each access well to VRBB now stand in the power-on node's p-well at VRBB, where
       their diffusions see no bias in standby. The access well peaks at 0.117 to 0.205 V over every supply
       order (run F), for 32 to 38 pW more standby power in the array. The device-voltage rows were run with
       a charge tolerance of 1e-16 and, for the access bench, at its new 25 ps step. Neither brings them to
       1.98 V, and the pending reasons now name the sequencer cells that set them.
     - ``powerup_access_well_peak`` (met); ``access_device_voltage``, ``access_device_voltage_fs_cold`` and
       ``powerup_device_voltage`` (open, listed as pending).
   * - M6
     - The function sequence never accessed one row twice in a row, though the wells' release outlasts the CLK
       low phase.
     - moderate
     - The macro bench reads word 7 twice, writes it and reads it again at the fastest cycle. On the landed
       circuit at ss the run had no wrong bit and no access out of order (design notes, back-to-back accesses
       of one word), and in run G every corner reads 0 errors.
     - ``function_corners`` and ``function_typical`` with the new sequence.
   * - M7
     - CLK to WL_EN moved from 3.12 to 2.74 ns with the time step, so the 100 ps step flattered the wells'
       lead over the word line.
     - moderate
     - The access bench was run at 100, 50, 25 and 12.5 ps at ss, -40 C (design notes, access time step).
       Halving 25 ps moves every time by under 0.5% and the split at SAE by 2.4%, so the access and
       access_safe benches run at 25 ps.
     - The design note with the runs; the access bench's step.
   * - M8
     - Each controller has its own p-well junction, the rails' MIM takes 2.3 times the rows' area, and the
       datasheet gives no macro area.
     - moderate
     - Not built yet. It comes with the drawn array.
     - Open.
   * - M9
     - The sequencer's cells were simulated without junctions or cell wiring; extracted, the access bench
       at ss read 5.71 ns (design notes, sequencer on its extracted cells).
     - serious
     - Benches simulate the extracted cells, and a NAND4 wake-up chain follows the wells.
     - ``read_access``, ``sequencer_slow_liberty``.
