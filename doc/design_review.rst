Design review
=============

This table keeps the findings R1 to R15 of the design review of the architecture
plan (revision 1), the cases C1 to C4 of a second review of the plan, the
findings R16 to R20 of the review of revision 3, and the findings F1 to F6 that
came up while sa_latch was built. Each row gives the
failing case, its severity, the fix or the reason for none, and the test or run
that covers it now. Where the part is not built yet, the row says so, and the
item stands in ``signoff/pending``.

Figures quoted below come from ``signoff run signoff/sense_sky130.toml`` on the
extracted sa_latch (40 samples at each of tt, ss_hot, ff_cold, ss_cold and
ff_hot), from ``make check-prediction`` and from ``make size``, as named in each
row. Rows R1 to R15 and F1, F2 quote the first, NMOS-only latch where they say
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
     - MEN in series between the clamp and BL, on only while EN is high and
       DONE is low, and no bitline pull-down.
     - Not built yet. The read bench (idle_ua, energy_pj) stands in the pending
       rows ``sense_sky130:spec:energy*`` and ``ambra:cell:sense_amp``.
   * - R2
     - The shut-off pulled the shared VCLAMP tap to 0 V, so every R_ON read
       after a read returned 1.
     - high
     - DONE opens MEN and MPEN only, and VCLAMP is never switched.
     - Not built yet. The checkerboard read bench is pending
       (``sense_sky130:spec:pattern*``).
   * - R3
     - Kickback onto V_IN and V_REF, which sit behind unequal source
       resistances, gave +11 to +189 mV of systematic offset that an offset
       bench with ideal sources hid.
     - high
     - Built. The isolation switches open at 2.0 ns and SAE rises at 2.2 ns.
       Each offset bench drives sa_latch through RL (27.5 kOhm, 20 fF) on
       the V_IN side and its tap's Thevenin resistance plus one tap switch
       on the V_REF side (72.75 kOhm at the trim tap 22, 68.7 kOhm at tap 9,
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
     - Built in the sizing. The cell current is solved from the gm/ID tables at
       the rounded VCLAMP tap, with V_SB, at every corner.
     - The sizing runs in every ``make build``. The window prediction check
       against ngspice is not built yet, because the read bench is missing
       (``ambra:usecase:prediction``).
   * - R7
     - At ss_cold with low resistors the window fell to 152 to 164 mV.
     - medium
     - ss_cold is a locked corner, and RL is sized for 1.5 x 150 mV at the
       worst corner. The first-cut sizing gives 233 mV at ss_cold, the worst
       corner (``make size``, build/sky130/sizes.json).
     - Window row at ss_cold, not built yet (``sense_sky130:spec:window*``).
   * - R8
     - On SG13G2 at ff_hot the trim tap left 10 mV of margin to V_IN(R_ON).
     - medium
     - The trim code must have the largest worst-case margin over all
       corners. The present sizing still picks the tap at the tt common mode,
       so the fix is not in yet.
     - Not built yet (``sense_sky130:spec:pattern*``,
       ``sense_sg13g2:spec:pattern*``).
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
       cross-coupled PMOS is 4 um at L = 0.5 um, and a design target above
       4.2 mV is refused.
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
       (3.27 predicted against 3.14 simulated for the NMOS pair, whose
       quarter-width fingers carry a large narrow-width factor, and 2.00
       against 1.92 for the PMOS pair, clean copy in the CI run of commit
       0538cfe). With the square root dropped the ratios were 6.49 against
       3.12 and 4.00 against 1.95, and the check printed PREDICTION FAIL.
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
     - The self-timed shut-off and an energy equation with 25% margin.
     - Not built yet (``sense_sky130:spec:energy*``).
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
     - A VDD ramp from zero in the read bench (wake_ns).
     - Not built yet (``sense_sky130:spec:t_valid*``).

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
     - The read bench must sample mismatch at every corner, and the trim code
       must keep six sigma of the whole read path's offset at the worst
       corner. This is the rule for the read bench and the trim choice.
     - Not built yet. The rule stands with ``sense_sky130:spec:pattern*``.
   * - C2
     - RL is sized for R_ON = 7 kOhm, so a low cell drives V_IN below the
       latch's input range and the self-test reports a code several steps too
       high.
     - high
     - Fixed in the latch. The complementary input stage decides from VSS
       up to VDD, and the sizing checks the whole self-test range at every
       corner (R16). The 2.85 kOhm cell (R_ON at -3 sigma of the wide
       spread) puts V_IN at 0.31 V (ff_cold) to 0.86 V (ss_cold), inside the
       PMOS pair's range.
     - The range check and its second simulation in
       ``tests/test_inputrange.py``. The self-test bench that reads this
       cell is not built yet (``sense_sky130:spec:bist_error*``).
   * - C3
     - A large CODE change draws its charge from the VCLAMP capacitor through
       the shared ladder, which moves VCLAMP by about 75 mV for several reads.
     - high
     - VCLAMP gets its own divider, counted in the energy budget, and the read
       bench reads R_ON and R_OFF right after CODE steps from 0 and from 31 to
       the trim code.
     - Not built yet (``ambra:cell:ref_ladder``).
   * - C4
     - The port table lets CODE change just before EN rises, which leaves
       V_REF some 50 mV from its final value at the strobe.
     - medium
     - The datasheet states a minimum time from a CODE change to the rise of
       EN, the V_REF settling is budgeted from that edge, and the bench makes
       the worst code change at that limit.
     - Not built yet (``ambra:cell:ref_ladder``, ``sense_sky130:spec:t_valid*``).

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
       crossover at all five corners. Rows ``offset_sigma`` (3.66 to
       4.16 mV) and ``offset_sigma_low`` (3.72 to 3.90 mV) on the extracted
       netlist over the five corners, CI run of commit 0538cfe.
   * - R17
     - V_IN settling with RL and both pairs' gates takes 21 ns at ss_hot, and
       an RL no longer capped by the latch range grows to 36 kOhm.
     - high
     - Partly built. RL is still capped so that V_IN(R_ON) stays 0.15 V
       inside the NMOS pair's range at every corner, which now gives
       27.5 kOhm (22.4 kOhm with the old tt-only floor). The settling bound,
       t_SAE and the sampling capacitors from the kickback charge belong to
       the sense_amp sizing.
     - Not built yet (``sense_sky130:spec:t_valid*``,
       ``ambra:usecase:sizing_sky130``).
   * - R18
     - The area targets left nothing for wiring, and the stretch target was
       applied on paper.
     - high
     - Each pair is sized for the 4.2 mV target on its own, and the stretch
       target is not used. The latch's gate area is 86 um2. The drawn
       sa_latch is 274.8 um2 (16.18 um by 16.99 um) against its 280 um2
       share, printed as the project's stretch row ``sa_latch_area``. The
       first row layout came to 280.4 um2 because the VSS strip's implant
       stood out past the n-well edge, and the old one-row cell was
       1588 um2.
     - Stretch row ``sa_latch_area`` in every sign-off run; the binding area
       row waits for sense_amp (``sense_sky130:spec:area*``).
   * - R19
     - A read sample costs at least 14 s, and the read rows at every corner
       would take CI past 60 minutes on 2 cores.
     - high
     - The two-read bench and its timing come with the read bench. The
       offset_low bench was timed and added to doc/ci_budget.md.
     - Not built yet (``sense_sky130:spec:pattern_mc*``); doc/ci_budget.md.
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
       6.34 to 6.84 mV in the CI run of commit 0538cfe (the NMOS fault
       ``quarter_width_pair`` gave 11.4 to 11.9 mV on ``offset_sigma``);
       ``make check-prediction``. The second
       V_os is not built yet (``sense_sky130:spec:bist_error*``).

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
     - ``make check-prediction``. On the clean copy in the CI run of commit
       0538cfe: 3.89 mV predicted against 3.64 mV (6.8%) for offset and
       4.19 mV against 4.16 mV (0.7%) for offset_low.
   * - F4
     - The issue asked for any mean offset above 3 mV to be named, since it
       adds to the trim margin. In the clean-clone CI run of commit 0538cfe
       no corner comes near it: the mean over 40 samples is 0.59 to 1.07 mV
       at the read window's common mode and -0.42 to 0.35 mV in the
       PMOS-only range.
     - low
     - None needed. The means lie within 0.55 mV of the nominal offsets of
       the extracted cell (0.15 to 0.54 mV and 0.05 to 0.54 mV, F2), which
       is less than a 40-sample mean scatters (about 0.65 mV).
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
       read the decision 5.8 ns after SAE. The gain cache is keyed on the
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
       the worst. The sizing still predicts at tt only, so a corner whose
       gains differ this much is found by the offset rows, not by the
       sizing. The gain deck now draws every finger as its own device: a
       two-finger 8 um transfer device at L = 0.5 um hit a model bin whose
       Pclm is negative at tt.
     - Row ``offset_sigma_low`` at all five corners. Predicting at every
       corner is open (``ambra:usecase:sizing_sky130``).

