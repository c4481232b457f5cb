Design review
=============

This table keeps the findings R1 to R15 of the design review of the architecture
plan (revision 1), the cases C1 to C4 of a second review of the plan, the
findings R16 to R20 of the review of revision 3, the findings F1 to F6 that
came up while sa_latch was built, F7 to F14 from sense_amp and the read
benches, F15 to F21 from the layouts of sense_amp and bitline16, F22 to
F24 from sizing the latch at every corner, the findings R21 to R25 of the
review of revision 4, F25 to F27 from the work on the read energy and the
benches, and F28 to F32 from the ladder, the VCLAMP bias and the CI budget. Each
row gives the
failing case, its severity, the fix or the reason for none, and the test or run
that covers it now. Where the part is not built yet, the row says so, and the
item stands in ``signoff/pending``.

Figures quoted below come from ``signoff run signoff/sense_sky130.toml`` on the
extracted sa_latch (40 samples at each of tt, ss_hot, ff_cold, ss_cold and
ff_hot), on the schematics of sense_amp and bitline16 up to commit d4a5a86 and
on their extracted layouts from commit 24b2d9c on, from ``make
check-prediction`` and from ``make size``, as named in each row. Rows R1 to R15 and F1, F2 quote the first, NMOS-only latch where they say
so; the complementary latch of revision 3 replaced it.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With EN low, V_IN held at VDD and BL at VSS while the clamp stayed on
       drew 184 to 450 uA and 3 to 8 pJ per cycle.
     - high
     - Built. MEN sits between the clamp's source and BL and MPEN between
       VDD and RL, both on only while EN is high and DONE is low, and no
       device pulls BL down. With EN low the read bench draws 5.3 to
       7.0 uA from VDD over the five corners (idle_ua), of which 5.6 uA at
       tt is the ladder stand-in, and the read energy is 1.74 pJ at tt
       (CI run of commit d4a5a86) on the schematic and 2.43 pJ on the
       extracted amplifier and column (CI run of commit 24b2d9c, F15).
     - ``tests/test_sense.py`` (no device but MEN on BL), row ``energy``
       and the printed idle_ua of the read bench.
   * - R2
     - The shut-off pulled the shared VCLAMP tap to 0 V, so every R_ON read
       after a read returned 1.
     - high
     - Built. DONE opens MEN and MPEN only, and VCLAMP is only the clamp's
       gate. The read bench reads 33 times back to back, every read changing
       OUT, with VCLAMP on 2 pF behind the 320 kOhm divider: no read was
       wrong at any corner, in 40 mismatch samples at tt, or in the two-read
       bench's 200 mismatch samples (CI run of commit d4a5a86).
     - ``tests/test_sense.py`` (VCLAMP reaches only MCL's gate), rows
       ``pattern``, ``pattern_corners`` and ``pattern_mc``.
   * - R3
     - Kickback onto V_IN and V_REF, which sit behind unequal source
       resistances, gave +11 to +189 mV of systematic offset that an offset
       bench with ideal sources hid.
     - high
     - Built. The isolation switches open at 2.0 ns and SAE rises at 2.2 ns.
       Each offset bench drives sa_latch through RL (22.8 kOhm, 20 fF) on
       the V_IN side and its tap's Thevenin resistance plus one tap switch
       on the V_REF side (58.7 kOhm at the trim tap 25, 68.7 kOhm at tap 9,
       200 fF), and prints the signed offset.
     - Spec rows ``offset_sigma`` and ``offset_sigma_low`` and the stretch
       rows ``offset_mean`` and ``offset_low_mean`` beside them, on the
       extracted netlist at all five corners. See F4 for the mean.
   * - R4
     - A binary-tree multiplexer left 0.8 to 1.2 steps of settling error at
       the strobe.
     - high
     - One-hot tap switches with a 5-to-32 decoder.
     - Not built yet (``ambra:cell:ref_ladder``, ``sense_sky130:spec:bist_error*``).
   * - R5
     - A shorted segment 16 can pass the self-test row.
     - medium
     - The claim is corrected. Segment 4 and segment 16 shorts are faults, and
       LVS is the catch for segment 16.
     - Not built yet (``ambra:fault:shorted_ladder_4``,
       ``ambra:fault:shorted_ladder_16``).
   * - R6
     - The window equation left out the clamp's 1/gm, a 32% miss.
     - high
     - Built. The cell current is solved from the gm/ID tables at the
       rounded VCLAMP tap, with V_SB, at every corner, with MEN and the select
       device at their on-resistance from an ngspice operating point at each
       corner and RL at its poly value there. ``make check-prediction`` puts
       the predicted window within 0.8% to 4.1% of the two-read bench at the
       five corners (225.3 mV predicted against 234.8 mV at ss_cold, the
       smallest; clean clone of commit d4a5a86).
     - ``make check-prediction`` and its tests in ``tests/test_prediction.py``
       (a case just past 25% on each side, the worst corner in both orders,
       missing and garbled figures).
   * - R7
     - At ss_cold with low resistors the window fell to 152 to 164 mV.
     - medium
     - Built. ss_cold is a locked corner, and RL (22.8 kOhm at tt) is the
       largest value that the latch's range, the clamp's saturation and the
       settling allow, which gives 1.5 x 150 mV at ss_cold with 40 Ohm to
       spare (F7). The read bench gives 227.4 mV at ss_cold, the least of the
       five corners, and the two-read bench at least 221.5 mV over 200
       mismatch samples (CI run of commit d4a5a86).
     - Rows ``window_corners`` and ``window_mc`` at ss_cold.
   * - R8
     - On SG13G2 at ff_hot the trim tap left 10 mV of margin to V_IN(R_ON).
     - medium
     - Built for SKY130. The trim code is the tap with the largest worst-case
       margin over all corners, tap 25, whose least margin is 28.3 mV to
       V_IN(R_ON) at ss_cold in the sizing's prediction (``make size``). The
       read benches put V_IN(R_ON) at ss_cold further from the tap than
       predicted, because the window there comes out 4% above the prediction.
     - Rows ``pattern_corners`` and ``pattern_mc``; SG13G2 is pending
       (``sense_sg13g2:spec:pattern*``).
   * - R9
     - Only the input pair was sized, and an unsized cross-coupled pair added
       about 9 mV.
     - high
     - Built. Both pairs, the transfer devices and both cross-coupled pairs
       enter the prediction with gains from a threshold-perturbation run at
       each bench's common mode. A_VT is taken per model from the kit's
       mismatch terms (nfet_01v8 3.356 mV um with the kit's geometry factor,
       pfet_01v8 5.856 mV um, pfet_01v8_lvt 10.89 mV um with no geometry
       factor on the mismatch term). The kit's mismatch term does not change
       with the bin, and the geometry factor is taken per finger (F1). The
       cross-coupled PMOS is 4 um at L = 0.5 um. The gains are taken at
       every locked corner, each pair is sized for the target at its bench's
       worst corner, and a design target above 4.2 mV is refused (F22).
     - ``tests/test_latch.py``, ``tests/test_prediction.py`` (the Pelgrom
       hand calculation against a pair Monte Carlo for nfet_01v8 and
       pfet_01v8_lvt), both offset rows after extraction and
       ``make check-prediction`` (figures in F3).
   * - R10
     - With the square root dropped in sizing and prediction, the prediction
       still landed within 25%.
     - medium
     - Built. The prediction check also holds the area-law ratio
       sigma(W/4) / sigma(W) of each pair within 20% of a pair Monte Carlo
       (3.12 predicted against 2.99 simulated for the NMOS pair, whose
       quarter-width fingers carry a large narrow-width factor, and 2.00
       against 1.92 for the PMOS pair, clean clone of commit d4a5a86). With
       the square root dropped the ratios were 6.58 against 3.16 and 4.00
       against 1.93, and the check printed PREDICTION FAIL (CI run of commit d4a5a86).
     - Fault ``dropped_sqrt`` on ``make check-prediction``.
       ``tests/test_prediction.py`` holds the limits.
   * - R11
     - The rank correlation of V_IN with the cell current is negative, so a
       threshold of 0.95 never passes, and an absolute value hides a swapped
       sense.
     - high
     - The figure is the correlation with the negated cell current.
     - Not built yet (``ambra:usecase:selftest_study``,
       ``ambra:fault:swapped_sense``).
   * - R12
     - At the narrow spread, quantisation alone keeps the correlation near 0.95.
     - high
     - The 5-bit study is reported as it comes out, with a 6-bit variant.
     - Not built yet (``ambra:usecase:selftest_study``,
       ``ambra:stretch:bist_6bit_variant``).
   * - R13
     - The read came to 1.9 to 2.0 pJ with no energy equation in the sizing.
     - high
     - Built. DONE stops the cell current and the strobe (F9), and the sizing
       holds the energy equation: cell current until DONE, the ladder over
       the 30 ns cycle, and the switched charge of the latch, V_IN, the SAE
       delay and the logic. It predicts 1.83 pJ at tt, and the read bench
       measures 1.74 pJ (CI run of commit d4a5a86). The equation's 25% margin (1.60 pJ) is not
       met, and the stretch row (1 pJ) is missed. The hand check at tt, for
       the R_ON read: 1.8 V x 31.9 uA x 10.4 ns until DONE is 0.60 pJ, the
       ladder 1.8 V^2 / 320 kOhm x 30 ns is 0.30 pJ, V_IN's 59 fF recharged by
       0.75 V is 0.08 pJ, the 33 fF delay capacitor 0.11 pJ, and the logic's
       gate capacitance at most 0.26 pJ. With the latch's 0.43 pJ from its
       own strobe deck the sum is 1.78 pJ, 2% above the bench. A factor of two
       in any term, or the R_OFF read taken for the worst, shows as a miss
       of more than 15%. The equation has no wiring term, and after
       extraction the bench measures 2.43 pJ (F15). At ff_cold the read bench draws 2.08 pJ; the
       specification gives the read energy at tt only.
     - Row ``energy`` at tt; ``ambra:usecase:sizing_sky130`` holds the
       margin.
   * - R14
     - Benches at three corners with 40 samples came to 2.7 h on 2 cores.
     - high
     - Every CI step is timed and projected to 2 cores in doc/ci_budget.md.
       Only the offset row samples mismatch at all five corners.
     - doc/ci_budget.md, measured on this machine with its core count.
   * - R15
     - VCLAMP and the ladder start from 0 V at power-up, which benches from the
       DC operating point never see.
     - medium
     - Built. The read bench first ramps VDD from zero in 100 ns and reads
       rows 0 and 1 in turn every 150 ns. The first read of the last unbroken
       run of right reads starts 360 to 960 ns after VDD reaches 90%
       (wake_ns, ss_cold the slowest, CI run of commit d4a5a86), which is set by the 2 pF on
       VCLAMP behind the divider's 72 kOhm. The value of that capacitor
       belongs to the ladder.
     - The printed wake_ns of the read bench, for the datasheet.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The read bench samples mismatch at tt only, and the trim code carries
       no minimum margin, so a 5 mV margin at ss_cold misreads about 12% of
       amplifiers while every row passes.
     - high
     - Built. The sizing prints the trim tap's margin at every corner beside
       six sigma of the read path's offset plus the latch's systematic
       offset, and refuses a tap below it. The read path's sigma adds the
       clamp's threshold, which RL sees through the follower's degeneration
       (1.6 to 2.0 mV), to the latch's 4.1 mV at its worst corner. At tap 25
       the worst corner is ss_cold with 28.3 mV against 27.0 mV (``make
       size`` on commit 712373b). The two-read
       bench reads the R_ON and R_OFF rows with mismatch at every corner.
     - ``tests/test_sense.py`` (a margin just past the need, the worst corner
       in both orders, missing and garbled rows); row ``pattern_mc``, 0 wrong
       reads in 200 samples (CI run of commit d4a5a86).
   * - C2
     - RL is sized for R_ON = 7 kOhm, so a low cell drives V_IN below the
       latch's input range and the self-test reports a code several steps too
       high.
     - high
     - Fixed in the latch. The complementary input stage decides from VSS
       up to VDD, and the sizing checks the whole self-test range at every
       corner (R16). The 2.85 kOhm cell (R_ON at -3 sigma of the wide
       spread) puts V_IN at 0.64 V (tt) to 0.87 V (ss_cold) by the sizing,
       inside the PMOS pair's range, and at 0.56 V (ss_hot) to 0.79 V
       (ss_cold) on the bist bench (CI run of commit ff08784).
       The bist bench reads this cell end to end on sense_top at every
       corner, and finds the PMOS-only range's V_os with it. At ss_cold it
       reports the cell three codes high, because the latch's sampling
       switches leave the hold node up to 0.23 V above V_IN there (F36).
     - The range check and its second simulation in
       ``tests/test_inputrange.py``; the bist bench (rows ``bist_error`` and
       ``bist_error_corners``) and ``tests/test_bist.py``.
   * - C3
     - A large CODE change draws its charge from the VCLAMP capacitor through
       the shared ladder, which moves VCLAMP by about 75 mV for several reads.
     - high
     - Built on the schematic. VCLAMP comes from a divider of its own
       (clamp_bias in ref_ladder) with a replica of MCL and MEN and a 1.33 pF
       NMOS capacitor, and no ladder current passes through it. The bias
       costs 0.05 pJ a cycle, which the energy equation counts. The code_jump
       bench reads R_ON and R_OFF cells right after CODE jumps from 0 and
       from 31 to the trim code, with 0 wrong reads at every corner on the
       schematic of sense_top (CI run of commit bddea7f).
     - Row ``code_jump`` at every corner (a stretch row on the schematic
       until sense_top is drawn, F33); ``tests/test_read_bench.py`` (the
       bench's counting on an ideal stand-in).
   * - C4
     - The port table lets CODE change just before EN rises, which leaves
       V_REF some 50 mV from its final value at the strobe.
     - medium
     - Built on the schematic. The sizing estimates t_CE from a transient of
       the ladder's schematic at every corner (102 ns, at ss_hot), the port
       table of sense_top states it, and the code_jump bench makes each worst
       code change with EN rising exactly t_CE later. V_REF is then within
       0.06 to 1.26 mV of its settled value at every corner (CI run of commit
       bddea7f).
     - Row ``code_jump`` (stretch until sense_top is drawn, F33); stretch
       rows ``code_jump_settle`` and
       ``code_jump_vref``; ``make check-ladder`` (the estimate against the
       bench at every corner); ``tests/test_ladder.py``.

Review of revision 3
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R16
     - With a pfet_01v8 pair beside the NMOS pair no common mode has both
       pairs on, so cells of 2.9 to 4.9 kOhm fall where neither pair works.
     - high
     - Built. The PMOS pair is pfet_01v8_lvt at L = 0.35 um, the shortest
       bin, which lowers its V_SG by about 0.1 V against L = 0.5 um. Both
       pairs follow one rule: a pair decides where its gm/ID is at most half
       of its weak-inversion peak at that corner (moderate inversion or
       stronger), with 50 mV across its tail. The sizing prints the cells'
       V_IN range beside both pair ranges at every corner and refuses a
       design whose cells reach the band where neither pair decides with
       the 0.1 V range margin, or whose pairs overlap by less than twice the
       margin. The worst corner is ss_cold, with an overlap of 209 mV
       (``make size``). The PMOS pair cannot pull the latch nodes down
       itself, because they are precharged high, so it charges two nodes
       FP and FN from VSS, and the transfer devices MXP and MXN that they
       drive pull DN and DP down. This keeps the plan's complementary stage
       and its single latch. A current-limited PMOS tail (2 um, L = 1 um)
       keeps the pair in moderate inversion at low common modes. With a
       switch tail the pair ran in strong inversion, its gain fell to 0.42
       and the transfer and cross-coupled devices decided the offset.
     - ``tests/test_inputrange.py``: cells just past each end of a pair's
       range, an overlap just past twice the margin, the worst corner with
       unequal values in both orders, missing and garbled inputs, and a
       second simulation in which the nominal latch decides 4 mV of either
       sign at the lowest cell, the highest cell and the middle of the
       crossover at all five corners. Rows ``offset_sigma`` (3.77 to
       4.29 mV) and ``offset_sigma_low`` (3.18 to 3.69 mV) on the extracted
       netlist over the five corners, CI run of commit d4a5a86.
   * - R17
     - V_IN settling with RL and both pairs' gates takes 21 ns at ss_hot, and
       an RL no longer capped by the latch range grows to 36 kOhm.
     - high
     - Built. RL is bounded by ln(dV / 2 mV) x RL x C_IN plus a 2 ns allowance
       for the latch and logic within 16 ns at every corner, with RL at its
       poly value and MPEN in series. C_IN comes from an ngspice AC run of
       the tracking latch with the clamp and precharge drains: 58 to 66 fF.
       The sampling capacitors are two 1 um fingers at L = 0.5 um, the
       smallest that the layout draws, and the sizing doubles them while the
       strobe's kick would carry the held inputs out of the deciding pair's
       range with the range margin at any corner (F8). The delay resistor is
       sized so that TRACK falls only after V_IN has settled at every corner,
       which ff_cold binds. The read bench gives 7.9 to 13.2 ns from EN to
       OUT at the five corners and 9.8 to 10.6 ns in 40 mismatch samples at
       tt; the two-read bench at most 13.7 ns at ss_hot in 200 samples
       (CI run of commit d4a5a86). The hand check at tt: the delay resistor is 595.6 kOhm
       (80.78 um of res_xhigh_po at 7.38 kOhm/um); its node carries about
       10 fF until the MOS capacitor inverts near 0.5 V and 42 fF after, so
       the node takes 595.6 kOhm x 10 fF x ln(1.8 / 1.3) = 1.9 ns and then
       595.6 kOhm x 42 fF x ln(1.3 / 1.05) = 5.3 ns to reach the narrow
       inverter's threshold near 0.75 V. With 0.3 ns of buffers and 0.7 ns
       from SAE to OUT the hand figure is 8.2 ns against 10.2 ns simulated.
       A swapped edge would show 10 ns more or less, and a factor of two in
       the RC as much. On the extracted layouts the same rows give 10.3 to
       17.2 ns over the corners and at most 17.7 ns in the two-read bench,
       because ND's wiring stretches the delay (F16, CI run of commit
       24b2d9c).
     - Rows ``t_valid``, ``t_valid_corners`` and ``t_valid_mc``;
       ``tests/test_sense.py`` (settling time against a hand figure, the
       bound at every corner, the kick rule).
   * - R18
     - The area targets left nothing for wiring, and the stretch target was
       applied on paper.
     - high
     - Each pair is sized for the 4.2 mV target at its own bench's worst
       corner, and the stretch target is not used. The latch's gate area is
       79 um2, and the drawn sa_latch is 283.5 um2 against its 280 um2
       share (``signoff run signoff/sense_sky130.toml --only drc,lvs,pex`` on
       commit 712373b), printed as the project's stretch row
       ``sa_latch_area``. Sized at tt it was 281.2 um2 with 77 um2 of gate,
       and 274.8 um2 before the sampling capacitors shrank and the PMOS pair
       grew from 45.0 um to 56.8 um (F8). The
       first row layout came to 280.4 um2 because the VSS strip's implant
       stood out past the n-well edge, and the old one-row cell was
       1588 um2.
     - Stretch row ``sa_latch_area`` in every sign-off run, and the binding
       row ``area``: the drawn sense_amp is 555.2 um2 against 600 um2, with
       sense_logic at 121.5 um2 and the read path and resistors in a strip of
       8.2 um, so the 500 um2 target is missed by 55 um2 (same run of commit
       712373b, ``ambra:cell:sense_amp``). It was 550.8 um2 in the CI run of
       commit 24b2d9c.
   * - R19
     - A read sample costs at least 14 s, and the read rows at every corner
       would take CI past 60 minutes on 2 cores.
     - high
     - Built. One read bench sample takes 13.3 s and one two-read sample
       1.7 s on one processor on the schematic, and 23.6 s and 3.6 s on the
       extracted amplifier and column (commit 24b2d9c), with a 100 ps step
       cap in the reads and 400 ps in the wake-up ramp (F12). The full pattern runs at every corner
       nominal and with 40 mismatch samples at tt, and the two-read bench
       carries the mismatch rows at every corner.
     - doc/ci_budget.md, with the 2-core run. The benches' own measurements
       (window, t_valid, wrong reads, energy, idle current and wake-up) are
       held against an ideal stand-in of sense_amp in
       ``tests/test_read_bench.py``, with the worst read in both orders and
       a bench whose TRACK never falls, which must fail.
   * - R20
     - The offset bench sits where only the NMOS pair decides, so a PMOS pair
       at a quarter of its width passes every row.
     - medium
     - Built. The bench offset_low runs at ladder tap 9 (0.506 V at tt),
       the highest tap that lies two range margins below the NMOS pair's
       range at every corner, behind RL and that tap's Thevenin resistance
       plus one tap switch (68.7 kOhm). The prediction, the area law and a
       quarter-width fault cover each pair at its own bench. The self-test's
       second V_os comes with the self-test bench.
     - Rows ``offset_sigma_low`` and ``offset_low_mean``; fault
       ``quarter_width_pmos_pair``, which raised the PMOS-range sigma to
       6.83 to 8.32 mV in the CI run of commit d4a5a86 (the NMOS fault
       ``quarter_width_pair`` gave 10.09 to 11.31 mV on ``offset_sigma``);
       ``make check-prediction``. The bist bench finds the second V_os
       with the 2.85 kOhm cell at its flip code, and a tap below the NMOS
       pair's range at tt takes it. A 10 mV shift on the gate of one PMOS
       input device moved that V_os by +11.22 mV and offset_low by
       -11.43 mV, and one on an NMOS input device moved the NMOS range's
       V_os by +9.44 mV and offset by -9.47 mV (schematics, tt; the two
       figures have opposite signs by definition, V_REF less V_IN against
       V_IN less V_REF); stretch rows ``bist_vos_low`` and
       ``bist_vos_high``. Over the 40 samples at tt the bist V_os had a
       sigma of 3.88 mV in the PMOS-only range and 2.87 mV in the NMOS
       range, against 3.23 mV (offset_low) and 3.66 mV (offset) from the
       offset benches (CI run of commit ff08784). The benches draw their
       mismatch on other netlists (sense_top's schematic against the
       extracted sa_latch), so only the sigmas compare, not the samples.

Findings while building sa_latch
--------------------------------

F1 and F2 were found on the first, NMOS-only latch; F3 to F6 on the
complementary latch.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - The kit draws one threshold per device instance and scales it with that
       instance's width. The schematic holds a four-finger pair as one
       instance, while the extracted netlist holds one device per finger, so
       the narrow-width factor acts per finger only after extraction. Taken at
       the total width, the factor gives a prediction about 10% lower than
       the one that sign-off simulates.
     - medium
     - The prediction takes the geometry factor per finger, and the prediction
       check's Monte Carlo splits every device into its fingers as the layout
       draws them.
     - ``tests/test_prediction.py`` (test_pair_sigma_matches_pelgrom_hand_calculation)
       and ``make check-prediction``.
   * - F2
     - The first layout routed every net in one unshielded channel. Unequal
       coupling onto the floating latch inputs, about 0.1 fF against 130 fF
       of hold capacitance per side, gave -10.5 mV of mean offset at tt where
       the schematic gives 0.4 mV.
     - medium
     - The layout is now mirror-symmetric about the pair. Devices without a
       partner (the tail and the TRACK inverter) are split in two halves, one
       on each side, every signal pair runs between VSS shields, and partner
       tracks span mirrored lengths. The mean is now 3.0 mV at tt. In a copy
       of the extracted netlist with every partner capacitance made equal by
       hand, the nominal offset at tt falls from 3.8 mV to 1.9 mV, and to
       0.2 mV with no wiring capacitance at all. So about 1.9 mV still comes
       from layout asymmetry (the pair's A gates are contacted above the row
       and its B gates below, and INP and INN sit at different distances
       from their neighbours in the channel), and 1.7 mV is the kickback of
       R3 through unequal source resistances acting on symmetric wiring.
     - Stretch row ``offset_mean``, printed in every sign-off run. The
       channel layout is gone. In the row layout of revision 3 the nominal
       offset of the extracted cell is 0.15 to 0.54 mV at the read window's
       common mode and 0.05 to 0.54 mV in the PMOS-only range over the five
       corners (``signoff sim ... --samples 0``, layout of commit 0538cfe).
       While it was drawn, about 0.2 fF of difference between DP and DN
       moved the offset by several mV, and one metal3 jump that only one of
       the two nets took gave +4.6 mV. Partner nets therefore run on tracks
       with identical neighbours, and only the INP and INN gate straps
       change sides at the axis.
   * - F3
     - With 40 samples, the prediction check drew 2.93 mV for the NMOS bench
       (seeds 101 to 105) against 3.88 mV predicted, a 32% miss. 200
       samples from other seeds gave 4.14 mV and the next 40 from seeds 106
       to 110 gave 4.11 mV, so the first draw sat 2.6 times its own scatter
       low.
     - medium
     - The check takes 80 samples per bench, which scatter by about 8%, so
       the 25% tolerance sits near three times the scatter. The seeds were
       not changed.
     - ``make check-prediction``. On a clean clone of commit d4a5a86:
       4.18 mV predicted against 3.87 mV (8.1%) for offset and 3.89 mV
       against 3.83 mV (1.4%) for offset_low.
   * - F4
     - The issue asked for any mean offset above 3 mV to be named, since it
       adds to the trim margin. In the CI run of commit d4a5a86 no corner comes near it: the
       mean over 40 samples is 0.51 to 0.91 mV at the read window's common
       mode and 0.55 to 1.37 mV in the PMOS-only range.
     - low
     - None needed. In the layout of commit 0538cfe the means lay within
       0.55 mV of the nominal offsets of the extracted cell (0.15 to 0.54 mV
       and 0.05 to 0.54 mV, F2), which is less than a 40-sample mean
       scatters (about 0.65 mV).
     - Stretch rows ``offset_mean`` and ``offset_low_mean`` in every
       sign-off run, and the trim margin of C1 in the sense_amp work.
   * - F5
     - The first complementary latch decided in up to 9.4 ns at ss_cold,
       with the cross-coupled PMOS at 2 um and L = 1 um, and the PMOS pair
       behind a switch tail ran in strong inversion with a gain of 0.42.
     - medium
     - The cross-coupled PMOS is 4 um at L = 0.5 um (its offset gain is
       0.02), and the PMOS tail is 2 um at L = 1 um. In a probe sweep of the
       nominal schematic latch at every corner (4 mV input, common modes
       from 0.2 V to 0.1 V below VDD in 0.1 V steps, sizes of commit
       a15da6c), every decision was right and the outputs were VDD/2
       apart at most 4.4 ns after SAE (ss_cold at 1.5 V). The offset benches
       read the decision 7.8 ns after SAE (F10). The gain cache is keyed on the
       deck's text, so a changed bench never reuses gains of the old one.
     - ``tests/test_inputrange.py`` (decisions at every corner).
   * - F6
     - The first clean-clone CI run of the complementary latch (commit
       a15da6c) missed ``offset_sigma_low`` at ff_hot with 5.62 mV. The
       sizing takes its gains at tt, where the transfer devices' gain is
       0.20, and at ff_hot it is 1.02: their low threshold turns them on
       before FP and FN have separated. A probe of the gains at every
       corner gave 5.36 mV at ff_hot against 4.17 mV at tt.
     - high
     - The transfer devices are 4 um at L = 1 um (4 um at L = 0.5 um
       before), which lowers their mismatch and raises their threshold. The
       same probe now gives 4.03 to 4.21 mV over the five corners, ff_hot
       the worst. The sizing now takes the gains at every corner (F22). The
       gain deck draws every finger as its own device: a
       two-finger 8 um transfer device at L = 0.5 um hit a model bin whose
       Pclm is negative at tt.
     - Row ``offset_sigma_low`` at all five corners, and the sizing's
       prediction at every corner (F22).


Findings while building sense_amp
---------------------------------

F7 to F14 came up while sense_amp, bitline16 and the read benches were built.
Figures of the design as it stands are from the CI run of commit d4a5a86 unless a
row names another run. Figures of a failing case that no commit holds come from
probes made while the design was built (``make size`` and ``signoff sim`` on
uncommitted states); those scripts are not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F7
     - The source follower on a VDD-ratioed tap spreads the R_ON current from
       16.6 uA (ss_cold) to 37.2 uA (ff_cold). With the clamp at gm/ID = 12
       and L = 0.5 um, a 1 um select device and a 2 um MEN, the window needs
       RL of at least 29.2 kOhm at ss_cold and the clamp's saturation for the
       lowest self-test cell allows at most 27.2 kOhm at ff_cold, so no load
       met both.
     - high
     - The clamp runs at gm/ID = 15 with L = 1 um (12.85 um wide), the select
       devices are 1.5 um and MEN 3 um. The currents now span 19.7 to
       41.1 uA, and RL = 22.8 kOhm meets the window's 1.5 x 150 mV at
       ss_cold with 40 Ohm to spare. The longer clamp also cuts its share of
       the read path's offset to 1.6 to 2.0 mV. A replica-biased VCLAMP
       would hold the bitline at a VDD-ratioed voltage whatever V_GS does.
       The sizing's own load bounds, fed with an ideal bitline at 0.288 V
       times VDD / 1.8 V (the follower's tt value, so the same cell energy
       at tt), give currents of 26.2 to 36.7 uA, RL up to 20.6 kOhm and a
       worst-corner window of 325 mV at ss_cold against the follower's
       225 mV (a probe at commit d4a5a86). The replica and its amplifier
       draw current all the time and would add their own offset to the
       bitline voltage, and VCLAMP comes from the ladder, which is not built.
       The follower meets every read row, so the replica is weighed with the
       ladder (``ambra:cell:ref_ladder``) and not built here.
     - ``make size`` (the load bounds are in sizes.json), rows
       ``window_corners`` and ``window_mc``.
   * - F8
     - With the sampling capacitors at four times the NMOS pair's gate
       (5 um at L = 2 um), C_IN was 150 fF and the settling bound allowed
       only 14.1 kOhm of load, far below the window's need.
     - high
     - The capacitors are sized from the strobe's kick: they start at two
       1 um fingers at L = 0.5 um and are doubled while the kick would carry
       the held inputs out of the deciding pair's range with the range
       margin at any corner. The kick is 233 to 352 mV down at the trim tap
       and 184 to 567 mV up at tap 9, which leaves the inputs inside, so the
       floor stands and C_IN is 58 to 66 fF. A study on the schematic of
       commit 669f871 (capacitor ratios 4 to 0.1) saw the common-mode kick
       at 1.25 V grow from 138 to 261 mV and the 40-sample offset sigma at tt
       move from 3.44 to 3.63 mV. Smaller capacitors raise the PMOS pair's
       gain in its own bench, so the pair grew from 45.0 to 56.8 um. The
       shorter capacitor row left the latch NMOS's tap strip joined to VSS
       only through the substrate, which LVS refused, and 0.42 um fingers
       broke the metal1 area rule; the outer capacitor contact now steps
       past the gate pads down to the tap's line, and the fingers are 1 um.
     - ``tests/test_sense.py`` (the kick rule just past each end, the worst
       corner in both orders, missing and garbled kicks); drc and lvs of
       sa_latch; rows ``offset_sigma`` and ``offset_sigma_low``.
   * - F9
     - With SAE held until EN fell, the first read bench drew 2.28 pJ at tt
       on the schematic. For the rest of the 20 ns the latch's PMOS stage
       kept charging FP and FN, about 0.37 pC of the latch's 0.52 pC a
       cycle.
     - high
     - DONE now ends the strobe as well as the read: SAE is the NOR of TRACK
       and RUNB, and DONE is held in a NAND latch until EN falls, so the
       latch's reset cannot clear it. The read energy at tt is 1.74 pJ.
     - Row ``energy``; the energy equation in the sizing (R13).
   * - F10
     - The first read-bench CI run (commit 4630448) gave 4.75 mV for
       ``offset_sigma_low`` at ss_cold on the extracted latch, against
       3.14 mV on the schematic with the same seeds and 3.53 mV from the gain
       probe at that corner. Near its threshold the extracted latch at
       0.46 V had not decided 5.8 ns after SAE, when the bench read it.
     - medium
     - The offset benches read the decision 7.8 ns after SAE. Read at 7.8,
       9.8 and 11.8 ns after SAE, the same 40 samples gave 3.80, 3.79 and
       3.79 mV. Each offset sample now simulates 10.5 ns instead of 8.5 ns.
       In the amplifier the SR latch and DONE wait for the decision, so a
       slow decision only delays OUT.
     - Row ``offset_sigma_low`` at ss_cold, now 3.18 to 3.69 mV over the
       five corners.
   * - F11
     - The delay stage's narrow inverter (0.42 um at L = 1 um, to keep the
       crowbar current low while its input ramps) drove TRACK itself. With
       the latch's switches as its load, TRACK fell 12.6 ns after EN at tt,
       while the delay deck without that load gave 9.3 ns.
     - medium
     - Two plain inverters now follow the narrow one, and the delay deck
       carries the latch as the load of TRACK and SAE. The sizing's t_valid
       is 11.3 ns at tt against 10.2 ns from the read bench.
     - ``make size``; rows ``t_valid`` and ``t_valid_corners``.
   * - F12
     - The read bench wrote its source times with four digits, so edges
       after 1 us collapsed onto each other and the wake-up reads at 1650 ns
       came out wrong at ff_cold.
     - medium
     - Times are written with six digits. The transient step cap is 100 ps
       in the reads and 400 ps in the wake-up ramp. Against 50 ps and 200 ps
       at tt on the schematic this moved the window by 1 mV, t_valid by
       0.04 ns and the energy by 0.1%, in half the time.
     - The read bench's printed wake_ns and its rows.
   * - F13
     - Once DONE ends the strobe, a DONE set while both latch outputs pass
       their threshold together would reset the latch before it had decided
       and leave OUT wrong. This was found by reasoning; no run showed it.
     - medium
     - DONE is set only when the SR latch holds OUTP with OUTN low, or OUTN
       with OUTP low.
     - Rows ``pattern``, ``pattern_corners`` and ``pattern_mc`` (no wrong
       read in any run).
   * - F14
     - With the cross-coupled NMOS held to one finger, as the layout draws
       it, the latch's sizing swung between two states and ended above the
       4.2 mV ceiling, because the cross-coupled NMOS's gain falls as the
       NMOS pair widens. In the first run the quarter-width PMOS fault's
       build also failed: the kick rule doubled the capacitors around the
       planted bug until the gate area passed its limit.
     - medium
     - Each sizing pass goes half way to the new sizes. The quarter-width
       faults now narrow the pairs after the whole sizing, as a drawing
       error would, and both are caught.
     - Faults ``quarter_width_pair`` and ``quarter_width_pmos_pair``.

Findings while drawing sense_amp and bitline16
----------------------------------------------

F15 to F21 came up while sense_amp, its logic block and bitline16 were drawn and
the read rows moved to the extracted netlists. Figures are from ``signoff sim``
runs of one nominal sample on commit 3f4ce10 (the layouts as committed) and from
the CI run named in the row. The split of the energy comes from the same tt deck
with groups of wiring capacitors taken out of the extracted netlist; those
edited decks are not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F15
     - On the extracted amplifier and column the read energy at tt is
       2.43 pJ against the 2 pJ row (1.74 pJ on the schematic). With every
       wiring capacitor taken out of the same netlist it is 1.79 pJ, so the
       wiring adds 0.64 pJ. Of that, 0.18 pJ comes through the SAE delay's
       node ND (its wiring holds the strobe back 2.1 ns, and the cell current
       flows until DONE), 0.15 pJ from the wiring inside sa_latch (the PMOS
       tail alone carries 35 fF), and about 0.3 pJ from the logic and the
       nets between the blocks.
     - high
     - Partly fixed. ``make allowances`` writes the wiring of every net of the
       extracted sense_amp to designs/sky130.wiring.toml, and the sizing puts
       it on C_IN, on the SAE delay deck and into the energy equation, where
       the latch's strobe deck carries its own wiring. The equation predicts
       2.32 pJ against 2.323 pJ measured (``make check-energy``, CI run of
       commit b789531). The ladder stand-in went from 320 to 650 kOhm. The
       split per part at tt from ``make energy-split``, before (commit
       c4d9a4d) and after (commit b789531), in pJ:

       ================== ======= =======
       part               before  after
       ================== ======= =======
       cell and clamp     0.795   0.838
       SAE delay          0.360   0.364
       latch              0.570   0.584
       logic and buffers  0.335   0.336
       ladder             0.305   0.150
       wells and wiring   0.066   0.051
       total              2.431   2.323
       ================== ======= =======

       The cell and latch parts grew with the pairs sized at their worst
       corner (F22). The crossings in metal4 carry 46.9 fF, or 0.152 pJ,
       inside the parts above. The row is still missed; F26 gives the split
       by device and the levers that were tried.
     - Row ``energy``, open in ``signoff/pending`` with this figure.
   * - F16
     - The SAE delay grew from 9.4 to 12.1 ns at tt after extraction, and
       the worst t_valid from 13.2 to 17.2 ns at ss_hot (17.7 ns with
       mismatch, CI run of commit 24b2d9c). ND carries 7 fF of wiring and
       each of RD's six joints about 0.9 fF, against about 30 fF that the
       sizing's delay deck sees.
     - medium
     - Built. The delay deck carries the extracted wiring of its nets, with
       half of the wiring of RD's joints on ND, and C_IN carries the wiring
       of VIN and the sampled input. The settling budget went from 16 to
       19.5 ns, because with both allowances the sizing's enable to valid
       output comes to 19.1 ns at ss_hot. On the extracted cells it reads
       18.15 ns (ss_hot) and 18.84 ns on the two-read bench with mismatch
       (CI run of commit b789531), so the sizing is 1 to 2 ns pessimistic.
       RD drawn in seven segments has the same delay as one
       device of the same length in a bench of RD alone with 40 fF (17.1 and
       17.2 ns to half VDD), so the segments are not the cause.
     - Rows ``t_valid``, ``t_valid_corners`` and ``t_valid_mc``.
   * - F17
     - The quarter-width PMOS fault makes sa_latch 14.4 um tall, shorter
       than the 16.7 um that the logic block's four row pairs need, and the
       amplifier's script places everything in the latch's band. The fault's
       build failed, which signoff counts as no catch.
     - medium
     - The logic block refuses a latch shorter than its rows with a message
       that names both heights. The fault's build draws the latch alone,
       because its row reads sa_latch only. A band taller than the latch
       (MCL in two fingers, the switches' well apart from the latch's) is
       listed with ``ambra:cell:sense_amp``.
     - ``tests/test_layout.py`` (rows just too tall are refused); fault
       ``quarter_width_pmos_pair``.
   * - F18
     - The bridge from BL_COL to WL5 joins two ports of bitline16, and
       signoff refuses to extract such a layout ("the ports BL_COL and WL5
       are shorted"). Every run of the pattern row then gives no value, which
       signoff does not count as a catch.
     - medium
     - The fault stays in the configuration and open in
       ``signoff/pending`` with a reason that starts with "tool:". The
       stand-in is our own: the patched layout joins BL_COL to WL5 and to no
       other port, and the read bench with a 1 Ohm bridge from BL_COL to WL5
       on the column gives 16 wrong reads at tt, while the clean
       column reads all right.
     - ``tests/test_bridge.py``.
   * - F19
     - The kit's SRAM library has a cell named sense_amp on Magic's search
       path, so ``load sense_amp`` would bring in the kit's macro.
     - medium
     - The script makes its cell by renaming Magic's empty start cell and
       never loads it by name.
     - Check ``lvs``: 100 devices and 8 ports match.
   * - F20
     - No SKY130 rule bounds how far apart the contacts of a tap ring may
       be, so a ring with most of its contacts left out would still pass as
       contacted.
     - low
     - The layout rule check allows at most 1 um of ring without a contact
       under li. The drawn rings have 0.255 um (NMOS) and 0.17 um (PMOS), and
       at the 0.34 um contact pitch 1 um lets two neighbouring contacts go but
       not three.
     - ``tests/test_layoutcheck.py``: 1.0 um passes and 1.005 um fails.
   * - F21
     - The two-read bench reads rows 1 and 0, chosen on the schematic where
       every row is alike.
     - low
     - Kept. The extraction is capacitance only, and the column's rows
       differ by 0.03 fF on BL_COL (0.233 fF at the end rows against
       0.263 fF). In the read bench at ss_cold the R_ON reads spread over
       4 mV and the R_OFF reads over 4.5 mV, and the spread follows the order
       of the reads, not the rows: row 1 gives the highest R_ON V_IN as the
       first read of the checkerboard, and the lowest R_OFF V_IN falls on
       rows 3 to 9 late in the inverse pass.
     - Rows ``window_mc`` and ``pattern_mc``.

Findings while sizing the latch at every corner
-----------------------------------------------

F22 to F24 came up when the offset gains moved from tt to every locked corner.
Figures of the design as it stands are from commit 712373b: ``make size``,
``signoff run signoff/sense_sky130.toml --only drc,lvs,pex`` and ``signoff sim
signoff/sense_sky130.toml BENCH --corner CORNER --samples 40`` on the extracted
sa_latch, all pinned to three processors. F24 quotes the branch latch-3v8
(commit 63ea909) and probes on uncommitted states, as named in the row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F22
     - The sizing took its gains at tt, so it predicted 4.14 mV where the
       offset row read 4.29 mV at ff_cold (CI run of commit d4a5a86). Gains
       taken at every corner at the sizes of commit c4d9a4d give 3.59 to
       4.28 mV at the read window's common mode and 3.67 to 4.08 mV in the
       PMOS-only range, ff_cold the worst of both (probe with the gain deck
       of commit 712373b).
     - medium
     - Built. Each corner's gain deck loads that corner's model files
       directly (``spice.corner_header``), and one ngspice run bisects the
       unshifted latch and one copy per threshold shift together, so a
       sizing pass makes one run per bench and corner, ten in all, no more
       at a time than the processors. Each deck is cached under its own
       text. Each pair is sized for the target at its bench's worst corner.
       Half-way steps alone swung between sizes, because each pair's width
       moves the other bench's gains: PMOS fingers of 13.4 um instead of
       6.7 um raised the cross-coupled NMOS gain from about 0.7 to 1.1, and
       NMOS fingers of 13.4 um instead of 3.4 um took the PMOS pair's own gain
       at ff_hot from 0.79 to 0.01 (probe). A pass
       therefore also changes a finger by at most 25%, and the sizing stops
       once the target is met and no size moves by more than 2%. The NMOS
       pair is 8.24 um and the PMOS pair 57.92 um. The sizing makes 50 gain
       runs in 3 min 32 s with the gm/ID tables cached (36 runs in
       1 min 42 s at tt only, commit c4d9a4d), and takes 7.0 s with the gains
       cached too. The wider pairs raise C_IN at tt from 59 to 61 fF, and on
       the extracted layouts the worst t_valid goes from 17.7 to 18.9 ns
       (ss_hot, two-read bench) and the read energy from 2.43 to 2.47 pJ
       (``signoff run`` on commit 712373b against the CI run of commit
       24b2d9c).
     - ``tests/test_latch.py`` (the worst corner in both orders, a target
       just past the limit, a missing corner, garbled gains and sigmas, a
       garbled cache); rows ``offset_sigma`` and ``offset_sigma_low``. The
       figures are in the table below. In the same run the quarter-width
       faults read 9.13 mV (NMOS, ff_cold) and 6.49 mV (PMOS, ss_hot).
   * - F23
     - With the wider NMOS pair the logic block's END pin came 0.335 um below
       the reach of RD's head. The route jogged there through two via2 whose
       pads were 0.055 um apart, which broke m2.2 and via2.2 in sense_amp,
       and the route check does not compare a net with itself.
     - medium
     - A near pin's jog shorter than two via2 pads and the metal2 spacing
       stays in metal2, as wide as the via1 pad.
     - Check ``drc`` of sense_amp.
   * - F24
     - With the target at 3.8 mV at the worst corner (commit 63ea909 on the
       branch latch-3v8) the sizing refuses the design: enable to valid
       output comes to 16.3 ns at ss_hot against its own 16 ns budget. The
       pairs come to 11.24 um (NMOS) and 69.84 um (PMOS), and C_IN grows to
       72 fF. From 59.5 fF at the sizes of commit c4d9a4d, the PMOS pair adds
       8.0 fF and the NMOS pair 4.5 fF (the sizing's AC deck at tt, probe).
       A probe with the budget at 17 ns in a copy of the design file drew
       sa_latch at 331.4 um2 (16.91 x 19.60 um) and sense_amp at 645.7 um2,
       above the 600 um2 row, with drc errors in both cells and an lvs short
       from VDD to DONE in sense_amp. Its extracted latch read 2.81 to
       3.56 mV and 2.78 to 3.27 mV over the five corners against 2.98 to
       3.77 mV and 3.16 to 3.78 mV predicted.
     - high
     - Not fixed; the target stays at 4.2 mV at the worst corner. A longer
       cross-coupled NMOS does not help, because its gain rises faster than
       its mismatch falls: at 3.0 um NMOS and 8.5 um PMOS fingers the offset
       bench's worst corner (ff_cold) goes from 3.64 mV at L = 0.5 um to
       3.90 mV at 0.75 um and 4.35 mV at 1 um (gain 0.72, 1.01 and 1.28,
       probe). The PMOS pair is what sets the height: each um of its finger
       adds about 1 um to the band, and twelve fingers draw a latch 21.15 um
       wide and 16.69 um tall, shorter than the logic rows (16.71 um), so the
       band would stay near 610 um2 (estimate). The transfer devices at 3.8 mV
       need L = 1.5 um: at L = 1 um the sizing still predicted 4.00 mV at
       ff_hot after ten passes, of which the transfer term is 3.59 mV.
     - ``ambra:usecase:sizing_sky130`` in ``signoff/pending``.

The offset sigma of the design at commit 712373b, predicted by ``make size`` and
measured on the extracted latch with 40 samples at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - offset, predicted
     - offset, measured
     - offset_low, predicted
     - offset_low, measured
   * - tt
     - 4.02 mV
     - 3.66 mV
     - 4.04 mV
     - 3.23 mV
   * - ss_hot
     - 3.65 mV
     - 3.57 mV
     - 4.04 mV
     - 3.15 mV
   * - ff_cold
     - 4.09 mV
     - 3.86 mV
     - 4.09 mV
     - 3.24 mV
   * - ss_cold
     - 3.38 mV
     - 3.27 mV
     - 3.65 mV
     - 3.22 mV
   * - ff_hot
     - 3.93 mV
     - 3.73 mV
     - 4.10 mV
     - 3.17 mV

Review of revision 4
--------------------

R21 to R25 come from the review of plan revision 4, made after the amplifier was
signed off. Figures of the design as it stands are from the CI run of commit
b789531 (``signoff run signoff/sense_sky130.toml`` on a clean clone) and from its
``make size``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R21
     - With VCLAMP a fixed fraction of VDD, the read voltage carries the
       supply spread and the whole V_GS spread of the clamp. On SG13G2 no
       load meets the window at every corner.
     - high
     - Built on SKY130 (clamp_bias). VCLAMP is V_RD plus the V_GS of a
       replica of MCL (0.62 um of MCL's 12.85 um, L = 1 um) and MEN (0.42 by
       0.44 um) at 0.93 uA, MCL's current density at the reference cell.
       V_RD is the lower tap of the bias's own divider, so it follows
       VDD - V_GS through the divider's ratio. The sizing gives V_RD from
       0.237 V (ss_cold) to 0.340 V (ff_cold) and the R_ON bitline from
       0.210 to 0.307 V. With the fixed fraction it ran from 0.174 to
       0.346 V. The R_ON current now spans 24.3 uA (ss_cold) to 37.1 uA
       (ff_cold), against 19.7 to 41.1 uA, and its value at tt is 1.25 times
       that at ss_cold, against 1.62. The read benches take VCLAMP from the
       clamp_bias cell, so the bias follows every corner there. SG13G2 is
       not built yet.
     - ``make check-ladder`` (the sizing's bitline voltages against the
       code_jump bench on sense_top, within 10% at every corner); the window
       rows at every corner; ``tests/test_ladder.py``.
   * - R22
     - AMBRA's own decks load the kit with ``.lib``, 3.6 s a process on
       SKY130.
     - high
     - Built for the sizing's gain, delay, strobe, window and ladder decks,
       which include the corner's model files through
       ``spice.corner_header``. From commit bddea7f the prediction check's
       Monte Carlo decks do too, with the kit's mismatch switch on, as its
       ``tt_mm`` section sets it. The gm/ID sweep still loads the kit with
       ``.lib``; it runs only when the model files' digest changes.
     - ``tests/test_spice.py`` (the header's parameters and files against
       the kit's ``tt`` and ``tt_mm`` sections); doc/ci_budget.md.
   * - R23
     - V_REF settles to 2 mV in 80 to 127 ns at ss_hot through a 648 kOhm
       ladder, slower than a single pole says.
     - high
     - Built on the schematic. The sizing's t_CE comes from a transient of
       the ladder's own schematic, whose 34 resistors carry the kit's
       capacitance at both ends, into C_IN and the V_REF wire. It gives 73 to
       102 ns, the slowest at ss_hot from code 0. The code_jump bench on the
       schematic of sense_top, with the latch on V_REF, gives 64 to 95 ns (CI
       run of commit bddea7f), 8 to 14% below the estimate at each corner.
       The bist bench reads from the operating point at each code and
       leaves the settling to code_jump. Its sample still costs more than
       the plan's 8 s (F35).
     - ``make check-ladder`` (the estimate within 30% of the bench at every
       corner); stretch row ``code_jump_settle``; the bist bench;
       doc/ci_budget.md.
   * - R24
     - A short across segment 16 was listed as a self-test miss, but its
       error is at least 1.016 steps at zero offset, so the row fails.
     - medium
     - Not built. Segment 16 gets an lvs entry and a bist_error entry, as
       segment 4 does.
     - ``ambra:fault:shorted_ladder_16`` in ``signoff/pending``.
   * - R25
     - A 40-sample sigma scatters by about 11%, so a latch sized for
       4.2 mV fails a fixed-seed offset row with a probability near 20%.
     - medium
     - Partly built. The gains are taken at every corner (F22) and each pair
       is sized for 4.2 mV at its worst corner. At 3.8 mV the sizing
       refused the design on its 16 ns timing budget, and a probe drew
       sense_amp above the area row (F24). With the budget at 19.5 ns it
       refuses on area instead: the pairs' gate area grows to 283 um2
       against the 130 um2 that the latch's 280 um2 share leaves (commit
       9a7dd8d with the target changed in a copy of the design file). The built latch reads 3.86 mV (offset) and
       3.24 mV (offset_low), both at ff_cold, against 4.09 and 4.10 mV
       predicted.
     - Rows ``offset_sigma`` and ``offset_sigma_low``; ``make
       check-prediction``; ``ambra:usecase:sizing_sky130`` in
       ``signoff/pending``.

Findings while working on the read energy
-----------------------------------------

F25 to F27 came from probes on the extracted benches of the CI run of commit
b789531: the read decks of each corner from ``signoff run`` and the tt deck of
``make energy-split``, copied and edited, one ngspice thread each. The edited
decks are not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F25
     - V_IN has not settled to the sizing's 2 mV when TRACK falls. In the
       R_ON read, 0.3 ns before TRACK falls, the sampled input is 12.1 (tt),
       4.1 (ss_hot), 16.7 (ff_cold), 6.8 (ss_cold) and 8.0 mV (ff_hot) above
       the value that it reaches when ND is tied to VSS and the latch goes
       on tracking. There it comes within 2 mV 15.1 to 18.3 ns after EN,
       against TRACK at 10.1 to 16.5 ns. The sizing's settling is one pole
       of RL and C_IN. The slow part comes from the PMOS pair, whose tail
       floats while the latch tracks. PTAIL rests at 1.51 V after the
       previous decision and falls to 1.26 V during the read at tt as the
       pair conducts weakly into FN and FP, so the gate charge on V_IN keeps
       moving for about 5 ns.
     - medium
     - Not fixed. The error lowers the R_ON margin only, and the rows are
       measured at the sampling instant, so the windows (248.1 mV at worst)
       and the patterns hold. Holding PTAIL low while the latch tracks would
       stop the drift, but PTAIL would then swing the full supply at every
       decision, about 0.3 pJ at its present capacitance (estimate from
       MPTAIL's charge).
     - Rows ``window_corners`` and ``window_mc``;
       ``ambra:usecase:sizing_sky130`` in ``signoff/pending``.
   * - F26
     - The read energy at tt stays at 2.32 pJ against the 2 pJ row and the
       1.8 pJ budget. By device, at tt in the largest read: MPEN
       0.666 pJ (the cell current until DONE), MPRE 0.174 pJ (V_IN, LT and
       CS back to their rest after the read), the latch's resets of OP, DN
       and DP 0.141, 0.124 and 0.077 pJ, MPTAIL 0.096 pJ, the SAE driver
       0.114 pJ, the END driver into RD and ND 0.088 pJ, the TRACK driver
       0.086 pJ and RUNB 0.081 pJ. The rest is spread over the other
       devices, none above 0.063 pJ.
     - high
     - Not met. The cell part is VDD times the R_ON current times the time
       to DONE (1.8 V, 31.9 uA and 14.6 ns give 0.84 pJ). RL is set by the
       window at ss_cold, and V_IN's settling takes the same number of
       RL C_IN time constants at every corner, so the cell part at tt scales
       with the current at tt, which the fixed VCLAMP fraction leaves 1.6
       times that at ss_cold (R21). The latch's resets charge nodes whose
       devices the offset sets (F24). Attempts, each on the extracted bench
       at tt. The second and third were probes on the extracted cells of
       commit c4d9a4d with the stand-in at 650 kOhm (2.274 pJ), and the
       fourth on those of commit b789531:

       - The ladder at 650 kOhm: 0.15 pJ saved, built.
       - Every logic width halved: 0.02 pJ saved (probe), not kept.
       - MPEN held on after DONE: 0.02 pJ saved (probe). V_IN falls to
         0.46 V after DONE because it shares charge with CS through MCL,
         and a probe that turns MEN off before MPEN (one inverter from RUN
         to MPEN's gate) drew 2.328 pJ against 2.326 pJ, because that charge
         would otherwise be drawn by the next read's cell current.
       - An earlier TRACK at tt: the sizing leaves 1.1 ns between the
         settling and TRACK at tt, worth 0.06 pJ at most, and F25 shows that
         the sampled input is already short of 2 mV there.

       The replica-biased clamp is the lever left that is large enough: with
       the R_ON current at tt near that of ss_cold the cell part would fall
       by about a third (estimate).
     - Row ``energy``, open in ``signoff/pending``.
   * - F27
     - The wake-up reads of the read bench ran with a 400 ps step cap (F12),
       and on the extracted cells that step decides some reads wrongly. At
       tt the R_OFF reads 8 and 10, with V_IN at 1.48 and 1.47 V against
       V_REF near 1.39 V, were read as 0, so wake_ns came to 1710 ns. The
       same deck with a 100 ps cap reads both right and gives 660 ns, and at
       ff_cold the 400 ps cap gave 360 ns against 660 ns. A 200 ps cap in the
       pattern reads moved the read energy at tt by +1.8% (2.365 against
       2.323 pJ) and the window at ss_hot by -1.3%, against the 0.15% that
       was measured on the schematic.
     - medium
     - Fixed. The wake-up is a bench of its own (wake), nominal at every
       corner, at the reads' 100 ps cap, and the read bench keeps the
       pattern alone. The reads keep 100 ps. wake_ns is 660 ns at tt, ss_hot,
       ff_cold and ff_hot and 960 ns at ss_cold, and idle_ua is 3.0 to
       4.5 uA (``signoff sim`` on commit 047dee7).
     - Stretch rows ``wake`` and ``idle`` at every corner;
       ``tests/test_read_bench.py``.

Findings while building the ladder and the VCLAMP bias
------------------------------------------------------

F28 to F32 came from building ref_ladder, clamp_bias and sense_top on the
schematic (commits 2961a62 to 5f6be4e). The figures come from ``make size``,
from ``signoff sim`` on single benches and from the CI runs named in each row.
The bench timings come from paired runs, one ngspice thread each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F28
     - The wake-up bench on sense_top costs 77 to 112 s a corner at the 100 ps
       step, against 26 s for the amplifier alone, because the ladder's 330
       transistors and 34 resistors are solved at every step. At a 200 ps step
       it took 49 to 60 s, with the same wake_ns at tt, ss_hot, ss_cold and
       ff_hot, but 660 ns against 360 ns at ff_cold, where one more read
       came out wrong (``signoff sim`` at each corner on commit 2961a62 with
       the step changed in a copy of the deck).
     - medium
     - The bench keeps 100 ps. It reads over half the sizing's slowest
       wake-up estimate (8 reads from commit 5f6be4e, 12 before), since the
       reads turn right well inside the estimate and VCLAMP only comes
       closer after that. The rest of the cost is paid by the cuts of F29
       and F32.
     - Stretch rows ``wake`` and ``idle``; doc/ci_budget.md.
   * - F29
     - The plan halves the cost of the dropped_sqrt fault by caching the
       prediction check's runs by deck text. The patch changes
       ``kits.sigma_vth``, which the latch sizing uses, so the patched copy
       sizes a different latch. Its offset, pair and window decks then differ
       from the clean copy's, and a cache shares none of them.
     - low
     - The cache is built (``spice.cached_run``), so a second
       ``make check-prediction`` on one build runs nothing again, but it saves
       nothing in the fault. The saving comes from the Monte Carlo decks'
       header instead (R22): one latch deck of 8 copies took 15.4 s with the
       model files included directly against 26.3 s with ``.lib`` (median of
       three pairs on one processor, ratio 0.58), with the same offsets to
       every printed digit.
     - ``tests/test_spice.py``; doc/ci_budget.md.
   * - F30
     - The bias capacitor sets both the kick that MCL's gate puts on VCLAMP
       when a read starts and the wake-up time. At a kick of 2% of V_RD the
       sizing drew 3.32 pF and estimated the wake-up at 3.9 to 5.4 us. A wake
       bench that reads over that estimate would simulate up to 5.4 us a
       corner, where 3 us at tt already took 112 s.
     - medium
     - The design file allows 5% of V_RD (15 mV). Over a 30 ns cycle with EN
       high for 20 ns, VCLAMP sits about a third of the kick below its rest
       while a read runs, and the sizing takes the whole kick off VCLAMP when
       it solves the read currents. The capacitor is 1.33 pF (10 fingers of
       10 by 4 um), and the wake-up estimate is 1.3 to 1.8 us. The sizing's
       kick of 13.3 mV lies within 18% of the code_jump bench's 11.3 to
       14.4 mV at every corner, and wake_ns is 360 to 660 ns (CI run of
       commit bddea7f).
     - ``make check-ladder`` (kick within 40%); stretch rows
       ``clamp_kick`` and ``wake``.
   * - F31
     - F26 expected the replica bias to cut the cell part of the read
       energy by about a third. At tt the R_ON current fell only from 31.9 to
       30.4 uA, since the bias holds V_RD at the design's 0.3 V there, where
       the fixed fraction had given 0.277 V. The spread below tt is what
       shrank, and RL stays at its largest allowed value (23.3 kOhm, the
       latch's range at ss_hot), so the time to DONE hardly moved.
     - high
     - Not met. Attempt: RL at the window's bound (18.5 kOhm) would settle
       V_IN about a fifth sooner, but the sizing then refuses the latch
       (5.36 mV predicted at tt after ten passes, the cross-coupled NMOS term
       4.97 mV), because V_IN and the trim tap sit higher (``make size`` with
       the load rule changed in a copy). The remaining levers are a lower
       read voltage, which the design file sets, and the latch's resets
       (F26).
     - Row ``energy``, open in ``signoff/pending``.
   * - F32
     - The 2-core CI run of commit 88294c5 took 51 min 9 s, over the
       45 minutes that this release holds it to (inside the 60-minute
       budget). The wake-up and code_jump benches added 201 s to the spec
       check, and the build had grown by 117 s, most of it the latch's five
       sizing passes of ten gain runs each.
     - medium
     - Fixed in commit 5f6be4e with four cuts that leave every figure as it
       was. The latch search starts from the design file's first guess,
       which now holds the settled finger widths (one pass instead of five,
       the same sizes.json). The offset searches bracket at 12.5 mV first
       (the same offset_mv in 80 of 80 samples). The prediction's Monte
       Carlo decks search as the offset bench does (the same figures). The
       wake-up bench reads over half the bias's wake-up estimate. The 2-core
       run of commit 5f6be4e took 43 min 44 s: the build 175 s, the spec
       check 1196 s, the faults 1098 s and the tests 142 s.
     - doc/ci_budget.md; ``tests/test_latch.py`` and
       ``tests/test_read_bench.py``.
   * - F33
     - The code_jump row was gated with its pending row
       ``sense_sky130:spec:code_jump``, because signoff fails a row whose
       cell has no layout. The locked pending list lets the project add only
       rows that begin with 'tool:', and this row is the project's own, so
       the project's CI run of commit 72cf1d3 ended LOCK FAIL ('1 pending
       rows are not on the locked list').
     - high
     - The row prints on the schematic of sense_top as a stretch row until
       sense_top is drawn, and then gates on the extracted block. The
       ``ambra:cell:sense_top`` row says so. ``signoff lock`` passes.
     - Stretch row ``code_jump``; ``ambra:cell:sense_top`` in
       ``signoff/pending``.
   * - F34
     - The falling edge of TRACK kicks V_IN down by some 20 mV within
       0.1 ns, and V_REF by some 10 mV. V_IN taken where TRACK crosses
       VDD/2 lies inside that kick: in one read of a 2.9 kOhm cell at code
       11 (schematic of sense_top, tt) it was 588.2, 590.9, 591.9 and
       597.9 mV at step caps of 20, 50, 100 and 200 ps. The bist bench's
       first V_os figures, from V_IN at that crossing, were 26 mV in the
       PMOS-only range and 9 mV in the NMOS range at tt, nominal.
     - medium
     - The bist bench takes V_IN 0.5 ns before TRACK crosses VDD/2. 0.3 ns
       before it, V_IN was 616.49, 616.49, 616.48 and 616.34 mV at the same
       four caps. With that V_IN the nominal V_os is 0.3 to 1.8 mV, and
       error_steps5 at tt came out as 0.5350, 0.5348 and 0.5352 steps at 50,
       100 and 200 ps. The read and two-read benches still take V_IN at the
       crossing, so their window_mv moves by a few mV with the step cap;
       both reads of a window carry the kick.
     - ``tests/test_bist.py``; the README's bench section.
   * - F35
     - The plan holds a bist sample to 8 s on one processor. On the
       schematic of sense_top one sample took 28 s at tt with the 100 ps
       step cap: 2.4 s to read the netlist, most of it the kit's expansion
       of the ladder's 330 transistors, 1 s for the 32-point DC sweep of
       the taps, and about 0.8 s for each of 29 reads, since every time step
       solves the ladder and its decoder with the amplifier. The plan's
       figure took the cost of a read on sense_amp alone.
     - medium
     - Not met. Built: each read starts from the operating point at its
       code through ``alter``, with no reset, and ends when DONE rises
       instead of at 20 ns; the guessed read is reused where it lies in the
       window. Tried: a 200 ps step cap, 20 s a sample, moved V_os by up to
       1.6 mV and error_steps5 by up to 0.023 steps against 100 ps at ss_hot
       and ff_cold, so the bench keeps 100 ps; caps of 400 ps and 1 ns gave
       wrong decisions. The offset benches' cut pays about a quarter of
       the bench's processor time (doc/ci_budget.md). The machine of the
       CI run of commit ff08784 runs these decks about twice as slowly (a
       read sample at tt took 41.0 s alone, against 19.2 s on the run
       folders of commit bddea7f), and there one bist sample at tt took
       51.5 s alone on a processor. ngspice's own count on that run
       folder: the 32-point DC sweep of the taps takes 1413
       Newton iterations, a read about 500 (about 47 of them for its
       operating point), and loading the device equations is three
       quarters of the analysis time. Tried on that machine: the KLU
       solver, 80 s against 72 s for the same sample under the same load,
       so it is slower; ``.option bypass=1``, 0.5 to 11% less time, moved
       V_os by up to 2.1 mV (ff_hot) and gave 14.9 steps at ff_cold against
       0.537, so neither is used.
     - doc/ci_budget.md.
   * - F36
     - At ss_cold (1.62 V, -40 C), nominal, the bist bench on the schematic
       of sense_top gives error_steps5 = 3.79 steps: the 2.85 kOhm cell,
       whose V_IN is 0.794 V, reads high up to code 18 (V_REF 0.911 V) and
       reports 19, and the PMOS-only range's V_os comes out as 166.6 mV (CI
       run of commit ff08784). The cause is the latch's sampling switches,
       not its pairs. The transmission gates MSNP and MSPP (and MSNN and
       MSPN on the V_REF side), nfet_01v8 and pfet_01v8 of 1.0/0.15 um, are
       both near cut-off at mid-rail at ss_cold. The hold node INP starts
       at VDD from the precharge and is still 161 to 226 mV above V_IN when
       TRACK falls, for V_IN of 0.69 to 0.85 V, and 10.5 mV above it at
       R_ON's 1.11 V. The same reads at code 18 of cells from 2.0 to
       7.0 kOhm left INP within 8 mV of V_IN at tt, ss_hot, ff_cold and
       ff_hot (reruns of that CI run's bist folders, 100 ps cap). The
       latch's pairs are sound there: the offset bench of sa_latch at
       ss_cold, with the common mode moved from 0.456 to 1.0 V, gave offsets
       within 4 mV in its first mismatch sample, and with V_IN at 0.79 V
       it decided right for V_REF 5 to 400 mV above it. The range rule (R16) checks the pairs and not the
       switches. The window and pattern rows hold at ss_cold, since R_ON
       and R_OFF put V_IN at 1.11 and 1.42 V.
     - high
     - Open. In a copy of the ss_cold netlist, INP's error over the same
       reads was at most 172 mV with 2 um switches, 128 mV with 4 um and
       93 mV with 8 um; 152 mV with nfet_01v8_lvt alone; 15 mV with
       nfet_01v8_lvt 1.0/0.15 um and pfet_01v8_lvt 1.0/0.35 um, 4.7 mV at
       2.0 um and 2.1 mV at 4.0 um. With the 2.0 um low-threshold switches
       in copies of the five corners' netlists, the whole bist run gave
       error_steps5 of 0.561 (tt), 0.514 (ss_hot), 0.548 (ff_cold), 0.535
       (ss_cold) and 0.619 (ff_hot) steps, nominal, and V_os of -3.4 to
       1.8 mV in both ranges. The fix is low-threshold switches of
       about 2 um, with a sizing rule that the hold node settles from VDD
       to the lowest self-test V_IN within the track time at every corner,
       and the layout of sa_latch with the NMOS low-threshold implant,
       which the layout procedures do not draw yet. It changes a drawn and
       signed-off cell, its offset and its area, so it is left for its own
       change. Until then the row bist_error is unmet at ss_cold, and
       signoff/pending says so.
     - Stretch row ``bist_error_corners`` (3.79 steps at ss_cold, printed
       by every CI run); ``sense_sky130:spec:bist_error*`` in
       ``signoff/pending``.
   * - F37
     - At ss_hot the trim tap lies close to V_IN(R_OFF), so R_OFF cells a
       little below 25 kOhm read as R_ON. Every read bench uses the nominal
       cells.
     - medium
     - Documented, no circuit change.
     - The README's sense_amp section and Status.
