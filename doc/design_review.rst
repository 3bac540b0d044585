Plumwell design review
======================

The plan was reviewed twice before the circuits were built, by readers who had only the specification and
the plan. Each finding below is a concrete failing case with the fix we adopted and the bench, row or
record that covers it. Identifiers R1 to R9 come from the first review and S1 to S4 from the second.
A finding whose part is not built yet says so, and its rule is written into that part's description.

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
     - ``sequencer_setup_slack`` and ``sequencer_hold_slack`` rows (flow not built yet, listed as
       pending).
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
     - VFBB carries four 30 um x 30 um MIM units (about 7.4 pF) inside the macro and VRBB eight (about
       14.8 pF), because the controllers' own gate charge brings the charge on VRBB to about 400 fC a
       access; the benches feed both rails through 1 kOhm.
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
     - ``read_access_safe_trim`` and ``function_safe_trim`` rows.
   * - S4
     - The benches simulate the synthesised sequencer, so delays that the flow adds (a clock-tree buffer
       on WL_EN) could break the access order with every row met.
     - serious
     - The sequencer will be typed out from the routed netlist with its extracted wire loads, and the
       delay cells kept from optimisation in the flow.
     - Not built yet (the flow comes with the sequencer's bench); listed as pending.
