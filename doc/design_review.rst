Design review findings
======================

Cases 1 to 10 come from the review of the library plan made before design work, which worked them with small ngspice runs on the kit's models and one run of the kit's DRC deck. Cases 11 to 14 come from a second review, made by reading the plan, and are entered here because they hold for the plan as written. Each row gives the case, its severity, the fix taken into the design, and what covers it. Where the part is not built yet, the row names its entry in ``signoff/pending``, which stays printed by CI until that part arrives.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The BiCMOS latch cannot write at 1.2 V. The npn13G2 pull-up stops near 0.42 V and the quasi-complementary pull-down near 0.7 V to 0.8 V, while a keeper trips near 0.58 V.
     - high
     - Each transition is finished at the rail by a MOS path that the N section drives while CLK is high, shown on the schematic at 1.08 V and -40 C before layout.
     - Latch write bench, pending as ``plan:bench:latch_write``, with the BiCMOS schematic work.
   * - 2
     - One driver against 255 pixel keepers leaves a shared bit line at 0.08 V, and two pixels holding opposite bits overwrite each other.
     - high
     - Q is three-state and released while CLK is low. One ``adtally_buskeep_1`` per line sits at the column foot. The bench load uses extracted released drivers holding the opposite value.
     - Bus-sharing bench, pending as ``plan:bench:bus_sharing``.
   * - 3
     - Characterising both corners at full grids takes 144 minutes on two cores, and a 1 ms hold at a 1 ns step takes 10.5 minutes.
     - high
     - CI characterises tt only while the ss Liberty is open, kit cells get only datasheet points, constraints use a 2 x 2 grid with 8 bisection steps, and the time step is bounded per deck kind.
     - ``.ci/run`` prints the wall and CPU time of every stage. The characteriser's deck count is pending with ``plan:view:tt_liberty``.
   * - 4
     - A Via1 pad on track 1 beside a 0.30 um rail clears it by 0.165 um, under rule M1.b.
     - medium
     - Rails are 0.26 um wide and pins use tracks 2 to 6.
     - ``tests/test_template.py`` (rails and pin tracks of the default template). The pin-access count is pending as ``plan:bench:pin_access``.
   * - 5
     - 40 counting pulses reach count 20 at most, so bits 5 to 7 never toggle and an open CLK on bit 5 goes unseen.
     - medium
     - 264 pulses with a reset after pulse 240, compared with Icarus and with the plain binary count.
     - Counting bench and its planted case, pending as ``plan:bench:counting`` and ``plan:fault:slice_bit5_clk_open``.
   * - 6
     - The reduced-swing nodes of the split-output stages reach only 0.5 V to 0.6 V at ss, 1.08 V, -40 C, so a keeper there cannot be flipped, and Q_N from the third stage is slow.
     - medium
     - Keepers on reduced-swing nodes are clocked off while the node is driven, or the stage is full-swing. Q and Q_N come from static inverters.
     - Flip-flop schematic bench and clock-slew sweep, pending as ``plan:cell:adtally_dfrtn_1`` and ``plan:bench:clock_slew``.
   * - 7
     - The feedback transistor holds only a 0, and a floating node loses 0.5 V in about 33 us at ss, 125 C.
     - medium
     - Keepers for both stored values on every node that floats in either hold phase.
     - Retention bench, pending as ``plan:bench:retention``.
   * - 8
     - Choosing the layout path by whether PDKMaster raised an error would redraw cells on another machine and hide a planted fault.
     - medium
     - The path of each cell is recorded in ``cells/paths.toml``, and the build follows it and stops where it cannot run.
     - ``tests/test_build.py``, in which a copy with an unimportable PDKMaster stack stops for every cell recorded on that path.
   * - 9
     - The kit recommends at most 4,000 npn13G2 emitters per chip (rule npn13G2.bR), and one 256-pixel column of 8-bit drivers already has 4,096.
     - medium
     - The datasheet states the budget of 2,000 drivers, and the slice prints its emitter count.
     - Pending as ``plan:bench:emitter_count``, with the slice.
   * - 10
     - The bus driver's load reaches 2.59 pF at 256 pixels, far past a 0.18 pF Liberty index, so its delay would be extrapolated.
     - medium
     - The driver's Liberty load index reaches 3 pF.
     - Sign-off ``arcs`` on the driver, pending as ``plan:view:bnlatch_liberty``.
   * - 11
     - A TSPC N section clocks only its pull-down, so after writing 1 the node that turns on the pull-up PMOS stays low when CLK falls, and the pixel goes on driving the shared line against every later reader.
     - high
     - Devices force every output pull-up and pull-down path off while CLK is low, whatever was last written. Release is checked on the schematic after writing 1 and after writing 0 before layout.
     - Pending as ``plan:bench:bus_release`` and in ``plan:cell:adtally_bnlatch_1``.
   * - 12
     - The hit latch has no clear apart from RESET_B, so once set it gives no further rising edge and the pixel counts one hit per reset.
     - high
     - The latch gets a clear of its own, driven after each hit and lasting until the hit input is low, and the counting bench runs through the latch.
     - Pending in ``plan:cell:adtally_hitlatch_1`` and ``plan:bench:counting``.
   * - 13
     - The clock-slew limit is found at tt and ss only, but at ff and 1.32 V the toggle loop is faster while the external edge is as slow, so a bit can toggle twice.
     - medium
     - The sweep also runs at ff, 1.32 V, -40 C and 125 C with Q_N lightly loaded, and the shortest limit becomes the CLK max_transition in the Liberty.
     - Pending as ``plan:bench:clock_slew``.
   * - 14
     - The budget lists 117 of 120 CPU-minutes for the central cells at tt, but no release can be cut while the ss Liberty is pending, so the first release needs both corners.
     - medium
     - Not fixed yet. The ss Liberty belongs to the first release, and the CI budget must be planned for every cell at both corners.
     - Pending as ``plan:view:ss_liberty`` and ``plan:goal:ci_budget``.
