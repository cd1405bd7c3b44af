Design review findings
======================

Cases 1 to 10 come from the review of the library plan made before design work, which worked them with small ngspice runs on the kit's models and one run of the kit's DRC deck. Cases 11 to 14 come from a second review, made by reading the plan, and are entered here because they hold for the plan as written. Cases 15 to 18 come from one more review of the changed plan, which worked them with small ngspice runs on the kit's models. Cases 19 to 21 come from two probes made outside the project at the same time: a routing run of the inverter and tap in OpenROAD, merged and run through the kit's DRC deck, and a schematic study of a reset TSPC flip-flop with keepers. Cases 22 to 29 come from a third review, made after the flip-flop, the tap repair and the BiCMOS study, which worked by reading and arithmetic and checked case 22 with one ngspice run at ff, 1.32 V and 125 C. Two of them, 28 and 29, come from probes of the built flip-flop made outside the project: a routed ripple counter and a draw of single-shape deletions in its layout. Cases 30 to 36 come from a fourth review, made after the characteriser, the toggle bit, the fill cell and the routed block, which worked by reading, arithmetic and one ngspice run on the kit's models. Two of them, 35 and 36, come from probes made outside the project: a build with FLOW_HOME unset and a draw of single-shape deletions in the toggle bit's layout. Each row gives the case, its severity, the fix taken into the design, and what covers it. Where the part is not built yet, the row names its entry in ``signoff/pending``, which stays printed by CI until that part arrives.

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
     - The latch-write bench ``benches/bnlatch_write.sp`` (rows ``bnlatch_write_50f`` and ``bnlatch_write_bus``: 1 over 0 and 0 over 1 into 50 fF and from the far pixel of the 256-pixel line, at tt and ss with -40 C, 25 C and 125 C), met on the schematic and on the netlists of ``signoff extract`` in every ``signoff run`` (``doc/bnlatch_layout.md``). ``doc/bicmos_study.md`` gives the levels of the bipolar pair alone (``python -m adtally.busstudy bipolar``).
   * - 2
     - One driver against 255 pixel keepers leaves a shared bit line at 0.08 V, and two pixels holding opposite bits overwrite each other.
     - high
     - Q is three-state and released while CLK is low. One ``adtally_buskeep_1`` per line sits at the column foot. The bench load uses extracted released drivers holding the opposite value.
     - The bus-sharing bench ``benches/bus_sharing.sp`` (row ``bus_sharing_16``: each pixel of a 16-pixel line read in turn against 15 released pixels holding the opposite value) and the 256-pixel read of ``benches/bnlatch_write.sp`` (row ``bus_hold``: the line held by ``adtally_buskeep_1`` against 255 released pixels), at tt and ss with -40 C, 25 C and 125 C, on the netlists of ``signoff extract``. Both are met, ``bus_sharing_16`` with the least margin (8.99 % at ss and 25 C, ``doc/bnlatch_layout.md``). The extracted reads at four positions of the 256-pixel line are pending as ``plan:bench:bus_sharing``.
   * - 3
     - Characterising both corners at full grids takes 144 minutes on two cores, and a 1 ms hold at a 1 ns step takes 10.5 minutes.
     - high
     - CI characterises every built cell at tt and ss. One ngspice process runs every grid point of an arc, each transient ends once its slowest edge has settled, and every constraint search of a round shares one deck per constraint. Constraints use a 2 x 2 grid, each searched to the resolution of 8 bisection steps from the committed bound, kit cells get only the datasheet points, and the 1 ms holds of the retention bench run at a 1 us step.
     - ``.ci/run`` prints the wall and CPU time of every stage, and ``python -m adtally.characterize`` prints its deck count, run count and CPU time for each cell and corner. The projection for every cell of the plan is over the budget and stays open as ``plan:goal:ci_budget``.
   * - 4
     - A Via1 pad on track 1 beside a 0.30 um rail clears it by 0.165 um, under rule M1.b.
     - medium
     - Rails are 0.26 um wide and pins use tracks 2 to 6.
     - ``tests/test_template.py`` (rails and pin tracks of the default template). ``adtally pins``, run in CI as ``make pins``, applies M1.b to the rails with every other shape, and ``tests/test_pincount.py`` holds the cases: a pad beside a 0.30 um rail on track 1 scores 0, and beside the 0.26 um rail on tracks 1 and 2 it scores.
   * - 5
     - 40 counting pulses reach count 20 at most, so bits 5 to 7 never toggle and an open CLK on bit 5 goes unseen.
     - medium
     - 264 pulses, first with a reset after pulse 240 and now with the reset at 11111111 (case 25), compared with Icarus and with the plain binary count.
     - The counting bench ``benches/counting.sp`` on the extracted ``adtally_slice`` (rows ``counting_tt`` and ``counting_ss``: 264 pulses with the reset at 11111111, every sample against Icarus and the count), and the fault ``slice_bit5_clk_open.patch``, which must fail ``counting_tt``.
   * - 6
     - The reduced-swing nodes of the split-output stages reach only 0.5 V to 0.6 V at ss, 1.08 V, -40 C, so a keeper there cannot be flipped, and Q_N from the third stage is slow.
     - medium
     - Keepers on reduced-swing nodes are clocked off while the node is driven, or the stage is full-swing. Q and Q_N come from static inverters.
     - The flip-flop schematic bench ``benches/dfrtn_proof.sp`` (capture, reset at either clock level and 1 ms holds at tt and at ss with -40 C and 125 C), run on the schematic as ``doc/dfrtn_schematic.md`` records and on the extracted netlist as the specification rows ``dfrtn_capture``, ``dfrtn_reset``, ``dfrtn_hold`` and ``dfrtn_cold``. The flip-flop has a full-swing first stage and a full-swing YY, so no keeper sits on a reduced-swing node. The clock-slew sweep is pending as ``plan:bench:clock_slew``.
   * - 7
     - The feedback transistor holds only a 0, and a floating node loses 0.5 V in about 33 us at ss, 125 C.
     - medium
     - Keepers for both stored values on every node that floats in either hold phase.
     - So far the flip-flop schematic bench ``benches/dfrtn_proof.sp``, which holds a 1 and a 0 for 1 ms with CLK stopped high and with CLK stopped low, D at the opposite value, at tt and at ss with -40 C and 125 C (rows ``dfrtn_hold`` and ``dfrtn_cold`` on the extracted netlist). The retention bench with counts 0x55 and 0xAA and the ff corner is pending as ``plan:bench:retention``.
   * - 8
     - Choosing the layout path by whether PDKMaster raised an error would redraw cells on another machine and hide a planted fault.
     - medium
     - The path of each cell is recorded in ``cells/paths.toml``, and the build follows it and stops where it cannot run.
     - ``tests/test_build.py``, in which a copy with an unimportable PDKMaster stack stops for every cell recorded on that path.
   * - 9
     - The kit recommends at most 4,000 npn13G2 emitters per chip (rule npn13G2.bR), and one 256-pixel column of 8-bit drivers already has 4,096.
     - medium
     - The datasheet states the budget of 2,000 drivers, and the slice prints its emitter count.
     - ``doc/bicmos_study.md`` states the budget from the kit's rule value and what it allows for a pixel matrix. ``adtally emitters NETLIST`` counts the emitters of a schematic or an extracted netlist against the kit's budget, with the latch's count by hand and the failing inputs in ``tests/test_emitters.py``. The block's printed count is pending as ``plan:bench:emitter_count``.
   * - 10
     - The bus driver's load reaches 2.59 pF at 256 pixels, far past a 0.18 pF Liberty index, so its delay would be extrapolated.
     - medium
     - The driver's Liberty load index reaches 3 pF.
     - Sign-off ``arcs`` on the driver, pending as ``plan:view:bnlatch_liberty``. The schematic study puts the 256-pixel load at 1.31 pF of line and about 2.3 pF of released drivers (``doc/bicmos_study.md``), so the index must reach beyond 3 pF.
   * - 11
     - A TSPC N section clocks only its pull-down, so after writing 1 the node that turns on the pull-up PMOS stays low when CLK falls, and the pixel goes on driving the shared line against every later reader.
     - high
     - Devices force every output pull-up and pull-down path off while CLK is low, whatever was last written. Release is checked on the schematic after writing 1 and after writing 0 before layout.
     - The release bench ``benches/bus_release.sp`` (row ``bus_release`` at tt and ss, 125 C, and the fast hot point ff, 1.32 V, 125 C in ``tests/test_busstudy.py``, which sign-off has no corner for). It holds the released driver with D at 1 and at 0, the two states after writing 1 and writing 0. Met on the schematic and pending on the extracted netlist as ``adtally:spec:bus_release``.
   * - 12
     - The hit latch has no clear apart from RESET_B, so once set it gives no further rising edge and the pixel counts one hit per reset.
     - high
     - The latch gets a clear of its own, driven after each hit and lasting until the hit input is low, and the counting bench runs through the latch.
     - Pending in ``plan:cell:adtally_hitlatch_1`` and ``plan:bench:counting``.
   * - 13
     - The clock-slew limit is found at tt and ss only, but at ff and 1.32 V the toggle loop is faster while the external edge is as slow, so a bit can toggle twice.
     - medium
     - The sweep also runs at ff, 1.32 V, -40 C and 125 C with Q_N lightly loaded, and the shortest limit becomes the CLK max_transition in the Liberty, capped at the slowest slew of the tables (1.263 ns).
     - ``python -m adtally.characterize.clockslew`` runs in CI. ``adtally_dfrtn_1`` still toggles correctly at the slow end of the search (20 ns) on both edges at all five conditions, and the rows ``dfrtn_clock_slew_rise`` and ``dfrtn_clock_slew_fall`` hold it there at tt and ss, -40 C and 125 C. The latches are pending as ``plan:bench:clock_slew``.
   * - 14
     - The budget lists 117 of 120 CPU-minutes for the central cells at tt, but no release can be cut while the ss Liberty is pending, so the first release needs both corners.
     - medium
     - Both Liberty files are written in every CI run and checked by ``[[rebuilt]]``, so the ss Liberty is part of the first release.
     - ``lib/adtally_tt_1p20V_25C.lib`` and ``lib/adtally_ss_1p08V_125C.lib`` pass liberty and arcs for every built cell. The budget for every cell of the plan at both corners is pending as ``plan:goal:ci_budget``.
   * - 15
     - A set-dominant hit latch computes Q = HIT + Q !CLEAR, so while CLEAR is high Q simply follows HIT. A 100 ns HIT fall became a 0.69 ns fall at bit 0's CLK, and a second hit 0.44 ns to 0.50 ns after the first gave runt pulses of 0.47 V down to 0.28 V at tt.
     - high
     - The hit latch is an edge-triggered capture on the TSPC stages whose CLEAR and RESET_B dominate, so both edges at bit 0's CLK come from its own state. A hit inside the clear window is dead time, and the datasheet states it.
     - Counting bench with slow-fall hits and hits inside the clear window, pending as ``plan:cell:adtally_hitlatch_1`` and ``plan:bench:counting``.
   * - 16
     - With a set-dominant latch, RESET_B released while a long hit is still high sets the latch again about 135 ps later, so the old hit is counted into the new frame or bit 0's recovery time is broken.
     - medium
     - The capture sets only on a new rising edge of HIT.
     - A reset during a long hit in the counting bench, pending as ``plan:bench:counting``.
   * - 17
     - Reading each of the 256 pixels of a line in turn costs about 3 CPU-seconds per simulated nanosecond without parasitics, about 256 CPU-minutes per corner, against 40 for the whole sign-off run.
     - high
     - CI reads four positions per corner (near end, middle, far end and its neighbour), with the released pixels of each ladder section lumped as one extracted driver with a multiplier. Reading every pixel, and the full driver table, are study runs outside CI whose committed results name their run.
     - Pending as ``plan:bench:bus_sharing`` and ``plan:bench:driver_table``.
   * - 18
     - The characterisation budget of 45 CPU-minutes had no measured deck times behind it. At about 2.6 s per 18 ns transient, the 2,272 transients of both corners take about 62 CPU-minutes before pulse width, capacitance, leakage and the 3 pF driver decks, and the stage budgets added up to exactly 100 CPU-minutes.
     - medium
     - CI is planned at 85 CPU-minutes. Stage budgets come from measured deck times, each constraint search starts from the committed bound (an ss search without one from the tt result), and sign-off's own benches share 25 CPU-minutes.
     - ``.ci/run`` prints the wall and CPU time of every stage, and the characteriser prints its deck count, run count and CPU time per cell and corner. The projection for the whole plan in ``doc/characterisation.md`` is over the budget and stays open as ``plan:goal:ci_budget``.
   * - 19
     - A routed block of 32 inverters and 12 taps left gaps between cells. Every gap broke the NWell band, so each inverter lost its tie (32 times LU.a), and P+ Activ 0.195 um from a cell edge lost its NWell enclosure (15 times NW.c, 3 times NW.b1). Every abutted pair had passed.
     - high
     - ``adtally_fill_1`` comes with the first routed block, and every gap is filled.
     - ``make block`` counts the empty sites of every row after filling and stops on any, and ``tests/test_block.py`` holds a placement with one empty site that must stop it. Sign-off ``drc``, ``abutment`` and ``lvs`` of ``adtally_fill_1``, and ``routed`` on the block, whose only open item is ``adtally_buskeep_1``, which has no layout yet (``adtally:routed:adtally_buskeep_1``).
   * - 20
     - In the same block with its gaps filled, two taps sat diagonally across a shared VDD edge, and the pSD bands of the logic cells beside them met only at a corner (pSD.a and pSD.b, twice each). Pulling the band back 0.155 um from the edge breaks the 0.30 um pSD enclosure of the 1.00 um PMOS gate (rule pSD.i).
     - high
     - The tap carries the pSD band at the VDD edge, from 2.68 um up, and its NWell tie moves low in the well (Activ from 1.99 um to 2.50 um). The template derives both from the well edge and the kit's rule values.
     - ``tests/test_wells.py`` (every cell's pSD reaches the VDD edge, and the NWell tie keeps rule NW.e and 0.18 um from the band, at 55 um and 70 um pitch). ``tests/test_tap_rows.py`` (two rows with diagonal taps run through the kit's DRC deck, and the same rows with the band removed by a planted patch, which must show pSD.a and pSD.b). Sign-off ``drc`` and ``abutment``, and ``routed`` on the block, which places its taps at both ends of nine rows with every other row flipped.
   * - 21
     - A reset TSPC flip-flop with a minimum-size split-output first stage did not capture a 1 at ss, 1.08 V, -40 C. With a full-swing first stage it worked at every corner, but its keepers gated by the stored value fought the capture on slow edges and limited the toggle bit to a 0.41 ns CLK rise at ss, -40 C.
     - medium
     - The flip-flop's schematic proof settles with numbers whether the split-output stage can be sized to work at ss, -40 C, or makes it full-swing and says why. A keeper that fights the capture is clocked off while its node is evaluated, or the clock-slew limit states the cost.
     - The split-output study ``python -m adtally.splitstudy`` in ``doc/dfrtn_schematic.md``: no size in its sweep captures a 1 at ss, -40 C, so the first stage is full-swing. Every keeper of ``adtally_dfrtn_1`` is off while a device of its stage drives the node the other way. The clock-slew sweep is pending as ``plan:bench:clock_slew``.
   * - 22
     - A CMOS column-bus driver whose first stage is static has only its clock PMOS off between VDD and the line once it is released with D at 1. That one 2.5 um PMOS leaks 33 nA at ff, 1.32 V and 125 C, so 255 released drivers push 8.5 uA into a line that the keeper holds with 9.36 uA, a ratio of 3.6 where the release rule allows 1.
     - high
     - The data PMOS of the output stage is driven by NAND(D, CLK) and the data NMOS by NOR(D, inverted CLK), so while CLK is low both devices of each output path are off and the stack leaks 7.3 nA.
     - The release bench on the schematic of ``adtally_busdrv_1`` at ss and at ff, 1.32 V and 125 C, then on its extracted netlist, pending as ``plan:cell:adtally_busdrv_1``.
   * - 23
     - The CMOS driver's 256-pixel rows (writes at two corners and three temperatures, the kit's pair on the same ladder and four reads per corner) cost at least 12 CPU-minutes at the study's 36 CPU-seconds a run, on top of at least 17 for the BiCMOS rows, against the 25 of the whole sign-off run.
     - high
     - The kit's pair enters as fixed limits from a committed study run, the 256-pixel rows run only at the conditions that govern them, and one deck is timed before its rows are added.
     - The sign-off stage time that ``.ci/run`` prints, pending as ``plan:goal:ci_budget`` and ``plan:cell:adtally_busdrv_1``.
   * - 24
     - The driver stores nothing, yet its area limit was half of ``sg13g2_dlhq_1`` with ``sg13g2_ebufn_2`` (24.5 um2), which a driver larger than the kit's own three-state buffer with its enable inverter (23.59 um2) would meet.
     - medium
     - The driver may take no more than the area of ``sg13g2_ebufn_2`` alone (18.14 um2, so 11 sites), and its delay and released capacitance are compared with ``sg13g2_ebufn_2`` enabled through ``sg13g2_inv_1``.
     - The driver's area row and datasheet, pending as ``plan:cell:adtally_busdrv_1``.
   * - 25
     - The counting bench cleared the count at 11110000, where bits 0 to 3 are already 0, so a reset fault on those bits left no trace. A toggle bit chained on Q counts down, and then a fixed pulse number lands on another count.
     - medium
     - The reset comes at the count 11111111, so every bit is cleared from 1, and the reference count follows the count direction that the toggle bit states.
     - The counting bench on the extracted slice (rows ``counting_tt`` and ``counting_ss``), with the fault ``slice_bit0_reset_open.patch``, which must fail ``counting_tt``. ``tests/test_counting.py`` checks that the reference reaches 11111111 just before the reset when counting up, and after one pulse when counting down.
   * - 26
     - Half of ``sg13g2_dfrbp_1`` with ``sg13g2_inv_1`` is 29.0304 um2, exactly an 18-site toggle bit, so a limit of 17 sites or fewer rested on a rounded figure.
     - low
     - The exact value is used. The locked limit of 29.0 um2 allows 17 sites (27.42 um2) or fewer.
     - The locked area row ``tbit_area``. ``adtally_tbit_1`` is drawn at 20 sites (32.26 um2), so the row stays open as ``adtally:spec:tbit_area``.
   * - 27
     - The BiCMOS latch's Liberty load index ended at 3 pF while a 256-pixel line with its released drivers is 3.61 pF, and the wire delay quoted for the line came from an older load.
     - low
     - The load index of ``adtally_bnlatch_1`` reaches 4 pF. The line alone is 7.25 kohm and 1.31 pF, so the wire adds 3.6 ns at 50 % (0.38 RC) and 9.5 ns at 90 % (1.0 RC).
     - ``tests/test_busload.py`` checks the 256-pixel ladder's resistance, capacitance and 50 % wire delay against these hand figures. The Liberty and the ``arcs`` check of the latch are pending as ``plan:view:bnlatch_liberty``.
   * - 28
     - A routed ripple counter of eight ``adtally_dfrtn_1`` had no router violations, but the merged GDS failed V1.a four times and M2.c1 twice. The router's Via1 for Q overlapped the cell's own Via1 under Q's Metal2, which the LEF did not show. OpenROAD's pin access also found no point on a Metal2 track for D or Q_N.
     - high
     - Every LEF pin port carries the Via1 cuts of its net and the obstruction carries the rest, and the build refuses a LEF that leaves a cut out. D and Q_N are redrawn so that each has Via1 positions on the Metal2 tracks.
     - ``tests/test_lef.py`` (every cut of every built cell is in its LEF under the right owner, and a LEF with a cut left out, moved or added fails). ``tests/test_pinaccess.py`` (OpenROAD's pin access on the lone flip-flop finds at least two on-grid points for D and Q_N). Sign-off ``routed`` on the block of eight ``adtally_tbit_1``, whose merged GDS passes the kit's DRC. ``adtally pins`` counts the on-grid Via1 positions of every pin, with OpenROAD's points beside it, and lists each pin below two as a ``plan:pins`` row.
   * - 29
     - A draw of sixteen single-shape deletions in the flip-flop's layout found fifteen caught by lvs or drc. The one that passed removed one of two identical Metal1 rectangles on Q_N, so no deletion there could ever be caught.
     - low
     - The canvas refuses a shape that repeats one already drawn on the same layer, and the flip-flop draws each of its pin wires once.
     - ``tests/test_canvas.py`` (an exact repeat is refused, overlapping unequal shapes and the same box on another layer are accepted).
   * - 30
     - A BiCMOS P latch that reuses the release gates of the N latch has them forced by CLK high, which is its transparent phase. After it writes 0 and CLK rises to release it, the gate that feeds the pull-down's base stays low, so the latch goes on sinking the line while another pixel drives 1, and the line stalls near 0.77 V.
     - high
     - The release gates of ``adtally_bplatch_1`` take the inverted clock, so every path that can drive Q has a series device off while CLK is high, and each base is clamped while CLK is high.
     - The release bench on the P latch's schematic after writing 1 and after writing 0, with D toggling while released, at ss and at ff, 1.32 V and 125 C, pending with the cell as ``plan:cell:adtally_bplatch_1``.
   * - 31
     - A 2:1 multiplexer in the place of M1 of the BiCMOS N latch conducts while CLK is low whenever the chosen input is 1. The pull-up's completion device and base feed are then each alone, and at ff, 1.32 V and 125 C 255 released drivers leak 10.8 uA where the release rule allows 2.34 uA, a ratio of 4.6.
     - high
     - The multiplexer is merged into the clock-forced gate that drives M1's gate and into the places of M3, M4 and M6, so the release stack keeps two devices.
     - The release bench over all eight states of A0, A1 and S, with S toggling while released, pending with the cell as ``plan:cell:adtally_bnlatch_mux2_1``.
   * - 32
     - The BiCMOS latch, two npn13G2 of 6.70 um by 7.11 um, cannot join the routed block as the flow stands. The placement script packs every instance into a row, no row cell may stand beside the macro's P+ Activ (rule NW.c), the fill count stops on the empty sites around it, the power grid never reaches its supply pins, and the rail check counts strap vias per rail height, so a rail piece cut off by the macro would pass unseen.
     - high
     - The latch stands outside the rows in a region of its own at the column foot, with an outline that holds every well margin to a neighbour. Its VDD and VSS pins are joined to the block's straps, and the rail check counts strap vias per connected rail piece and per macro supply pin.
     - ``python -m adtally.neighbours`` runs the kit's DRC deck on the latch with row cells against each side, upright and flipped (no violation, ``doc/bnlatch_layout.md``). Sign-off ``routed`` on the block with the latch and its keepers, and a rail-check case with a rail piece cut off from its strap, are pending as ``plan:cell:adtally_block``, ``plan:view:bnlatch_block_lef`` and ``adtally:routed:adtally_buskeep_1``.
   * - 33
     - With every cell of the plan, the three of the next release included, CI projects to about 124 CPU-minutes, 74 minutes on two cores against the 60-minute limit. The clock-slew sweeps take half of characterisation today, not a fifth.
     - high
     - Characterisation is projected again from measured deck times for all seventeen cells and cut before the cells multiply, by constraint searches that converge in fewer steps, ss searches narrowed from the tt result, one clear side state and a CI clock-slew search that ends at twice the slowest table slew.
     - The stage times that ``.ci/run`` prints and the characteriser's deck and CPU table. With the cuts made, the clean run at f85e765 took 27.8 CPU-minutes against 41.6 at c57cfeb, clockslew 1.8 against 5.9 and characterise 7.0 against 13.6. The clear side states are chosen at the four corners of the grid, not at one point, because the slowest clear of Q changes side state with the load. The projection for all seventeen cells in ``doc/characterisation.md`` is 139 CPU-minutes, over the budget because of the bus drivers' heavy-load delay arcs at the 5 ps step and their sign-off rows, and stays open as ``plan:goal:ci_budget``.
   * - 34
     - Once the CI clock-slew search ends at 2.53 ns, a changed toggle bit that stops toggling between 2.53 ns and 20 ns passes CI while the committed study still shows 20 ns.
     - medium
     - The committed full sweep records the digest of each extracted netlist it swept, and a CI test fails when a swept cell's netlist differs, so a changed cell runs its study again. The hit latch's CI search runs to the slowest HIT edge that its datasheet states.
     - ``make clockslew`` ends the CI search at 2.53 ns, and ``make clockslew-study`` writes the sweep to 20 ns into ``studies/clock_slew/`` with the SHA-256 digest of each netlist it swept. ``tests/test_clockslew_study.py`` fails when an extracted netlist differs from its study's digest, with a netlist changed in one device width and a missing study file as its failing cases. The hit latch's search comes with that cell, as ``plan:bench:clock_slew``.
   * - 35
     - With FLOW_HOME unset, ``make block`` stopped in the wire extraction with a raw Tcl error, after the routed database was written.
     - low
     - The OpenRCX rules are found under FLOW_HOME as ``adtally.kit`` finds the kit's files. A missing FLOW_HOME or rules file stops ``make block`` and ``.ci/run`` before their first step, and ``block/wires.tcl`` before it writes a SPEF, each with a message that names FLOW_HOME and the file.
     - ``tests/test_wires.py`` (``block/wires.tcl`` with FLOW_HOME unset and with FLOW_HOME naming a folder without the rules stops with the message and leaves no SPEF, and ``python -m adtally.kit rcx-rules`` fails in the same cases).
   * - 36
     - A draw of sixteen single-shape deletions in the toggle bit's layout found fifteen caught by lvs or drc. The one that passed removed a Metal1 rectangle lying wholly inside another, so no deletion there could ever be caught.
     - low
     - The canvas refuses a shape that lies wholly inside another shape of its layer, in either drawing order. The flip-flop and the toggle bit no longer draw the contact and pad patches that lay inside their wiring, and every cell was rebuilt with the same merged layers and LEF.
     - ``tests/test_canvas.py`` (a shape inside another and a shape holding another are refused, one a database unit past its neighbour on any side is accepted, and the same two shapes on different layers are accepted), and the build of every cell.
   * - 37
     - A load on Q delayed Q_N and, through the Z keepers gated by Q, lost writes and resets of the Liberty's pulse widths.
     - high
     - The keepers and Q_N take QI, an inner copy.
     - Rows ``*_load`` of bench ``q_load``.
   * - 38
     - Recovery and removal held only after a settled reset, and the Verilog models ignored a reset low from time zero.
     - low
     - Both are searched after short resets too; the models clear while RESET_B is low.
     - Rows ``*_after_reset``; ``tests/test_verilog.py``.
   * - 39
     - ``bus_sharing_16`` is met with ideal 30 ps edges only; with CLK through sg13g2_buf_1 the read misses 10 % at ss and 25 C.
     - high
     - Not fixed; the README and ``doc/bnlatch_layout.md`` state the edges.
     - Row ``bus_sharing_16`` (ideal edges); ``plan:bench:bus_sharing``.
