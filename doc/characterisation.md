# Characterisation

The Liberty files in `lib/` are measured on the netlists that `signoff extract` writes, with the kit's device models, at the two sign-off corners (tt at 1.20 V and 25 C, ss at 1.08 V and 125 C). Sign-off simulates the same netlists again and holds every table to ngspice within 5 % or 2 ps, so you can trust a table entry as far as the extraction goes.

## Running it

    make clockslew lib WORKERS=4

`python -m adtally.characterize` first stores every state of a cell once in a short transient. It then builds one ngspice deck for each arc and starting state. A deck runs every grid point of its arc in one process, one transient after another. Each transient starts in its stored state, an operating point seeded with that state's node voltages, and stops once the slowest edge it measures has settled. The decks go to a pool of workers, each with its own run folder and one single-threaded ngspice at a time. A failed deck, a failed measure or a printed line that cannot be read stops the run with the deck's name. The command prints each deck with its run count and CPU time, then a table of decks, runs and CPU seconds for every cell and corner.

## What is measured

| Table | How it is measured |
|---|---|
| Delay and transition | straight input ramps (20 % to 80 % is the index slew), delay from 50 % to 50 %, transition from 20 % to 80 % of the output; an output that is not measured carries 1 fF |
| Clear and preset | every level of CLK and D beside RESET_B at the four corners of the grid, then the whole grid for each side state that is the slowest at one or more corners, and at each point the slowest of them |
| Input capacitance | charge drawn from the input source over its edge, divided by the supply, in states where no output moves |
| Internal energy | supply energy of the event, less the CV2 that it puts on the loads (leakage over the event, under 0.01 fJ, is left in); both outputs of the flip-flop carry the whole energy of an event, as in the kit's Liberty of sg13g2_dfrbp_1 |
| Leakage | operating point of every state, each seeded with the node voltages of a transient that stored it |
| Setup, hold, recovery, removal | bracketed search on a 2 x 2 grid of slews, to the resolution of an 8-step bisection over the same range; a trial works when Q reaches 50 % within 1 % of its delay with ample margin, settles within 10 % of the rail and never leaves it again; a recovery or removal trial must work after a settled reset and after four short ones |
| Minimum pulse width | the same rule, with pulses narrower than their ramps drawn as triangles of the same slope |

The corners of the grid, and not one point, choose the side states that are run at every point, because a side state that is the slowest at one corner need not be at another. For the flip-flop, CLK and D high is the slowest at every point at tt and ss, for the clear of Q and the preset of Q_N alike, so it runs alone for both. At tt and 18.6 ps the clear of Q took 254.5 ps with CLK and D high at 1 fF, against 154.1 ps with CLK low, and 661.0 ps at 0.18 pF, against 583.5 ps with CLK low. The toggle bit's clear and preset are likewise slowest with CLK high at every point. These figures come from the clear decks of `adtally.characterize.flop`, run for every side state at all 16 grid points on the netlists in `build/extracted/` at commit a2bdfb7, whose cells are those of 746f738, and at the slowest side state they equal the Liberty's tables. Every clear transient runs 0.1 ns (scaled by the corner) past the settling rule of the delay decks, because with CLK high Z rises against the third stage until XX has cut it off, and Q_N follows two stages later through QI.

## Constraint searches

Each setup, hold, recovery, removal and pulse-width bound is found by a bracketed search. Its first trial lies at the end of the range that must work, and gives the CLK to Q delay that the later trials are held to. Each trial also gives a margin, the distance of its worst level check from failing as a share of the supply. The search places its next trial at the root of the straight line through the margins of its passing and failing ends, at least one resolution inside them, and halves the bracket where a margin sits at a rail or a root did not halve it. It stops once the passing and failing trials lie within the resolution that an 8-step bisection reaches over the same range (3.6 ps for a setup at tt with a fast CLK).

The search starts from the bound in the committed Liberty file of the same corner (`lib/`, or `--start`). It tries that bound after the first trial and then one resolution further. When the cell is unchanged, the first passes and the second fails, so the bound is settled by three transients, and both of them are simulated again in every run. A changed cell moves its edge and the search steps outward, one resolution and then in doubling steps, until it has a passing and a failing trial. A cell without committed tables starts from the range's far end at the first corner, and at later corners from the first corner's bound, scaled by the two corners' CLK to Q delays.

The test `test_setup_time_against_a_sixteen_step_bisection` searches the flip-flop's setup time at tt (D rising, 18.6 ps on both pins) from the ends of its range and again by a 16-step bisection. A run of the test at commit f85e765 (`pytest -s -k sixteen`) gave 162.01 ps in 9 transients for the search and 159.72 ps in 18 for the bisection, against a resolution of 3.64 ps. From its ends the search saves little, because the margin is nearly flat on the passing side and sits at a rail on the failing side. A characterisation of both corners with `--start none` on the code of commit bce125b took 438 and 316 transients for the flip-flop against 493 before, and every bound stayed within 0.84 of the resolution of the committed one.

The toggle bit `adtally_tbit_1` is measured by the same decks with its D taken as Q_N inside the cell (`flop.tbit`). Each stored state is reached by counting rising CLK edges from reset, and the states deck stops the run when a state does not hold the expected Q. The clear arcs have CLK as their only side pin. Because every rising CLK edge toggles Q, the capacitance and internal energy of CLK are measured with RESET_B held low. There is no setup or hold. The CLK to Q decks hold CLK high until Q has settled. The keepers of the stored node and the Q_N inverter take QI, an inner copy of the stored value, so a load on Q reaches neither, and the pulse widths and Q_N tables measured with 1 fF on Q hold at every load of the index. The sign-off bench `q_load` (`python -m adtally.qload`) checks this on both cells at tt and ss. It gives one CLK high pulse and one RESET_B low pulse of the Liberty's width at the fastest slew with 23.4 fF, 64.8 fF and 180 fF on Q, and measures CLK to Q_N with 23.4 fF on Q against the Q_N tables at 18.6 ps and 1 fF, within 5 % or 2 ps.

## Recovery and removal after a short reset

While RESET_B is low, the stack nodes between MN1, MN2 and MN5 charge towards XX only slowly. After a short reset they hold less charge, so XX falls sooner once RESET_B rises, and a CLK edge is taken with a later release than after a settled reset. The toggle bit's D is its own Q_N, which a reset of the shortest width leaves still rising at the release, and that works the other way: an edge soon after the release leaves Q at 0. Its removal therefore demands most after a reset of about 1.3 times the shortest.

A recovery or removal trial works only when it works after each of five resets. One is the settled reset that every other constraint starts from. The other four start from the same settled reset, release it, store Q = 1 with one CLK pulse and, once Q has settled, pull RESET_B low for 1, 1.15, 1.3 and 1.5 times the RESET_B min_pulse_width of the same run (`flop.SHORT_RESETS` and `flop.short_reset_waves`). The flip-flop has D = 1, so a taken edge stores 1 again. Q and Q_N are judged only from when the Liberty's clear arc at 1 fF, pushed out by 1 % and followed by two of its slews, says that they have come to rest. A trial's margin is the worst of its five, so one search finds the bound that holds after all of them. The resets of a trial run in decks of their own, side by side. Widths between those of the ladder are not simulated. In a run with 2 and 4 times the shortest added, at the code of commit 39b466d, every bound at those two widths lay between the bound at 1.5 times and the settled one.

Commit 23f46d4 searched each reset apart and took the most demanding bound. Its run gave, at 18.6 ps on both pins:

| Bound (ps) | Corner | Settled | 1 times | 1.15 times | 1.3 times | 1.5 times | Liberty |
|---|---|---|---|---|---|---|---|
| adtally_dfrtn_1 recovery | tt | 175.5 | 171.8 | 171.8 | 171.8 | 171.8 | 175.5 |
| adtally_dfrtn_1 removal | tt | -35.5 | -28.2 | -28.2 | -28.2 | -28.2 | -28.2 |
| adtally_tbit_1 recovery | tt | 180.1 | 209.9 | 178.2 | 166.7 | 171.6 | 209.9 |
| adtally_tbit_1 removal | tt | -38.5 | -62.9 | -31.8 | -20.9 | -24.6 | -20.9 |
| adtally_dfrtn_1 recovery | ss | 289.3 | 282.9 | 282.9 | 282.9 | 282.9 | 289.3 |
| adtally_dfrtn_1 removal | ss | -60.3 | -46.0 | -46.0 | -46.0 | -46.0 | -46.0 |
| adtally_tbit_1 recovery | ss | 293.3 | 348.4 | 301.8 | 275.5 | 276.8 | 348.4 |
| adtally_tbit_1 removal | ss | -60.2 | -104.1 | -59.7 | -33.1 | -39.6 | -33.1 |

The one search over all five resets, started from that Liberty, gave the same file byte for byte (`python -m adtally.characterize --workers 8` at the code of commit ca0ef0f), in 307 transients and 239.4 s of ngspice CPU for the flip-flop at tt, against 365 and 212.2 s when each reset was searched apart, and 225 transients and 173.8 s against 342 and 223.4 s for the toggle bit.

The sign-off bench `reset_release` (`python -m adtally.release`) holds the committed Liberty to the shortest reset and to others at all four points of each table: the same history with 1, 1.1, 1.2, 1.4, 1.7 and 3 times the RESET_B width, and RESET_B low from the start. Released at the removal, the edge must be ignored, and at the recovery it must be taken, with Q and Q_N within 10 % of their rails at the end. The bench refuses a run whose Q was not stored or whose reset did not clear it. Its rows `dfrtn_removal_after_reset`, `dfrtn_recovery_after_reset`, `tbit_removal_after_reset` and `tbit_recovery_after_reset` allow no wrong edge. On the Liberty of commit 41e3e42, whose bounds came from a settled reset alone, `signoff sim signoff/adtally.toml reset_release` took the edge at the removal in 24 of 28 trials of the flip-flop and 22 of 28 of the toggle bit, at tt and at ss; only the reset held from the start, and for the toggle bit at 18.6 ps on both pins the resets of 1 and 1.1 times the width, were right. On the Liberty of commit 23f46d4 it found no wrong edge in any row at tt or ss.

## Clock slew

`python -m adtally.characterize.clockslew` wires each clocked cell as a toggle loop and slows one CLK edge at a time until the loop fails to toggle exactly once per rising edge. For `adtally_dfrtn_1` D is tied to Q_N outside the cell. `adtally_tbit_1` has the loop inside, and its Q_N carries 1 fF. The search runs at tt, at ss with -40 C and 125 C, and at ff 1.32 V with -40 C and 125 C, in 8 geometric steps from 0.05 ns upwards. A fail at 0.05 ns stops the run with an error, and so does a printed count that cannot be read.

`make clockslew` runs the search that CI uses. It ends at 2.53 ns, which is twice the slowest slew of the tables (1.263 ns) rounded to 10 ps, and writes `build/clock_slew/CELL.json` for each cell (`--cell` limits a run to one cell). CLK's max_transition is the shortest limit rounded down to 10 ps and capped at 1.263 ns, so a cell that passes at 2.53 ns gets 1.263 ns, as it did with the old end of 20 ns. The characteriser never uses a slower CLK edge.

The search to 20 ns is kept as a study outside CI. You run it with

    make clockslew-study WORKERS=4

and it writes `studies/clock_slew/CELL.json`, the same record plus the commit, whether the tree was clean, the command and the SHA-256 digest of the swept netlist `build/extracted/CELL.spice`. The records are generated, so you commit them as written and never edit them. `tests/test_clockslew_study.py` fails when an extracted netlist no longer matches the digest of its study, so you must rerun the study and commit the new records whenever a clocked cell changes. The datasheets print the CI limits and cite the study, with its commit, for slower edges.

Both cells pass at the slow end of each search for both edges at all five conditions. The study was run at commit 746f738 from a clean tree on 2 workers, and the CI search by `make lib` at the same commit on 6 workers and the same netlists. The CPU seconds are those of ngspice. The 20 ns search at commit c57cfeb, on 4 workers and the cells of that commit, is the CI search that the 2.53 ns one replaced.

| Cell | Search | Every limit (ns) | Runs | ngspice CPU (s) |
|---|---|---|---|---|
| adtally_dfrtn_1 | CI, to 2.53 ns, at 746f738 | at least 2.53 | 20 | 83.4 |
| adtally_dfrtn_1 | study, to 20 ns, at 746f738 | at least 20 | 20 | 189.1 |
| adtally_dfrtn_1 | former CI, to 20 ns, at c57cfeb | at least 20 | 20 | 178.6 |
| adtally_tbit_1 | CI, to 2.53 ns, at 746f738 | at least 2.53 | 20 | 82.1 |
| adtally_tbit_1 | study, to 20 ns, at 746f738 | at least 20 | 20 | 160.0 |
| adtally_tbit_1 | former CI, to 20 ns, at c57cfeb | at least 20 | 20 | 177.6 |

Every search here ends after its two end runs, so its time follows the length of the slow edge. The runs at 0.05 ns take 34 % to 37 % of the CI search.

## Energy per count

The internal energy tables give each event alone, and the toggle bit's CLK energies are measured with RESET_B low, so they cannot be added up to the energy of counting. `python -m adtally.characterize.count` therefore simulates whole counts. It runs the extracted `adtally_tbit_1` and `sg13g2_dfrbp_1` with D tied to Q_N outside the cell, each with 1 fF on Q and on Q_N, at tt and ss. RESET_B rises at 0.2 ns with CLK low, and two counts follow with 18.6 ps CLK edges and a period of 3 ns. The current of the VDD source is integrated from 10 ps before a rising CLK ramp starts to 10 ps before the next one starts, so each window holds the rising edge that toggles Q and the falling edge after it. The first count sets Q and the second clears it. A run stops with an error when Q or Q_N is more than 10 % of the supply from its expected rail at the start of a window, just before its falling edge or at its end.

The figure is the whole energy drawn from VDD, loads included, so each count holds the C V2 of the 1 fF output that rises in it (1.44 fJ at tt). The charge of the CLK pin comes from the clock's driver and is not included. Each cell gets its own record, `build/count_energy/CELL.json`, with both corners, each count and their mean, the netlist's SHA-256 digest and the command, and `make lib` writes them after the kit cells. The run of `make lib` at commit 746f738 (`--workers 6`) gave these figures in 5.8 CPU seconds of ngspice:

| Cell | Corner | Count that sets Q (fJ) | Count that clears Q (fJ) | Mean (fJ) |
|---|---|---|---|---|
| adtally_tbit_1 | tt | 22.34 | 34.62 | 28.48 |
| adtally_tbit_1 | ss | 18.03 | 27.80 | 22.92 |
| sg13g2_dfrbp_1 | tt | 55.55 | 60.59 | 58.07 |
| sg13g2_dfrbp_1 | ss | 44.88 | 49.03 | 46.95 |

The test `test_energy_per_count_against_a_second_simulation` simulates the extracted toggle bit again at tt with its own deck, a PULSE clock of 4 ns period, and integrates the supply current over two whole counts and over each count. The counts of `adtally.characterize.count` must agree with them within 10 %, both summed and one by one. The single counts are needed because in a steady count every window of two periods holds the same four edges, so only a single count shows a window that opens on the falling edge instead of the rising one. In a run of the test at commit a2bdfb7 (`pytest -s -k second`), on the toggle bit of 746f738, the deck gave 57.08 fJ for the two counts against 56.96 fJ from `adtally.characterize.count`, and 22.39 fJ and 34.69 fJ for the single counts. Windows that open half a period early gave 30.87 fJ and 26.21 fJ, well outside the tolerance.

## Cost

The characteriser prints the decks, runs and ngspice CPU of every cell and corner. Two clean runs of `.ci/run` on 8 cores with an empty HOME, the first at commit c57cfeb before the cuts and the second at commit f85e765 after them, gave these figures:

| Cell | Corner | Decks before | Runs before | CPU before (s) | Decks after | Runs after | CPU after (s) |
|---|---|---|---|---|---|---|---|
| adtally_inv_1 | tt | 2 | 17 | 1.6 | 2 | 17 | 1.1 |
| adtally_inv_1 | ss | 2 | 17 | 2.0 | 2 | 17 | 1.6 |
| adtally_dfrtn_1 | tt | 107 | 493 | 208.6 | 47 | 223 | 93.4 |
| adtally_dfrtn_1 | ss | 107 | 493 | 272.6 | 47 | 223 | 129.4 |
| adtally_tbit_1 | tt | 60 | 251 | 122.2 | 28 | 141 | 56.6 |
| adtally_tbit_1 | ss | 60 | 251 | 143.1 | 28 | 141 | 81.8 |

The constraint searches now take 3 transients each where the cell is unchanged, 90 at each corner for the flip-flop instead of 300. The clear arcs take 68 transients instead of 128. The CPU time of each CI stage (user and system, in seconds) moved as follows:

| Stage | c57cfeb | f85e765 |
|---|---|---|
| setup | 49.6 | 32.5 |
| clockslew | 353.9 | 105.1 |
| characterise (own cells, kit cells, energy per count) | 815.9 | 421.4 |
| block | 19.1 | 15.9 |
| test | 411.7 | 349.3 |
| signoff | 833.7 | 736.5 |
| whole run | 2496 (996 s wall) | 1670 (641 s wall) |

The two runs produced the same Liberty files, byte for byte, and the committed ones. Note that CPU times of the same decks differ by up to about 40 % from one run to the next on this machine.

### Projection for the whole plan

The table below projects the characteriser's cost for all seventeen cells of the plan. Built cells carry the figures of the run at f85e765. A cell that is not characterised yet is scaled from the built cell nearest in kind, each category of deck on its own: delay arcs by their count, constraint arcs by their count, the states, input pins and leakage as they are, and the CPU time of every run by the ratio of device counts. Device counts of cells that are not built are estimates from their circuits in the plan.

The column-bus drivers are different, because their load index reaches 4 pF (3 pF for `adtally_busdrv_1`) and a transient at the 5 ps time step lasts as long as the slow line needs. Their delay runs therefore take the CPU time measured for the extracted `adtally_bnlatch_1` driving 0.001, 0.1, 1 and 4 pF with the flip-flop's settling rule at 12 ns/pF (the 256-pixel write of 3.6 pF takes 40 ns): 3.18 s per run at tt and 5.55 s at ss, scaled by device count. A flip-flop delay run takes 0.46 s at tt.

| Cell | Source | Devices | Delay arcs | Constraint arcs | tt decks, runs, CPU-min | ss decks, runs, CPU-min |
|---|---|---|---|---|---|---|
| adtally_inv_1 | measured | 2 | 1 | 0 | 2, 17, 0.02 | 2, 17, 0.03 |
| adtally_tap_1 | no Liberty tables | 0 | 0 | 0 | 0 | 0 |
| adtally_fill_1 | no Liberty tables | 0 | 0 | 0 | 0 | 0 |
| adtally_dfrtn_1 | measured | 26 | 4 | 6 | 47, 223, 1.55 | 47, 223, 2.16 |
| adtally_tbit_1 | measured | 26 | 4 | 4 | 28, 141, 0.95 | 28, 141, 1.37 |
| adtally_bnlatch_1 | flip-flop, bus loads | 28 | 3 | 0 | 17, 108, 4.17 | 17, 108, 7.23 |
| adtally_buskeep_1 | inverter, leakage and capacitance only | 4 | 0 | 0 | 1, 1, 0.00 | 1, 1, 0.00 |
| adtally_nlatch_1 | flip-flop | 12 | 2 | 3 | 27, 128, 0.40 | 27, 128, 0.56 |
| adtally_platch_1 | flip-flop | 12 | 2 | 3 | 27, 128, 0.40 | 27, 128, 0.56 |
| adtally_bnlatch_m10_1 | flip-flop, bus loads | 34 | 2 | 3 | 27, 128, 3.85 | 27, 128, 6.48 |
| adtally_hitlatch_1 | flip-flop | 20 | 3 | 7 | 48, 213, 1.12 | 48, 213, 1.55 |
| adtally_buf_1 | inverter | 4 | 1 | 0 | 2, 17, 0.04 | 2, 17, 0.05 |
| adtally_tie_1 | inverter, leakage only | 4 | 0 | 0 | 1, 1, 0.00 | 1, 1, 0.00 |
| adtally_busdrv_1 | inverter, bus loads | 14 | 3 | 0 | 4, 49, 1.28 | 4, 49, 2.23 |
| adtally_bplatch_1 | flip-flop, bus loads | 30 | 3 | 0 | 17, 108, 4.47 | 17, 108, 7.74 |
| adtally_bnlatch_mux2_1 | flip-flop, bus loads | 34 | 5 | 0 | 23, 158, 8.29 | 23, 158, 14.39 |
| adtally_nlatch_mux2_1 | flip-flop | 18 | 4 | 7 | 52, 238, 1.14 | 52, 238, 1.58 |
| Total | | | | | 27.7 CPU-min | 45.9 CPU-min |

With the other stages the whole CI run projects as follows, in CPU-minutes:

| Stage | f85e765 | Whole plan | How it is scaled |
|---|---|---|---|
| setup | 0.5 | 0.5 | unchanged |
| cells and extraction | 0.1 | 0.3 | by the number of cells |
| clockslew | 1.8 | 6.1 | seven clocked cells (the flip-flop, the toggle bit, the N, P, hit, M10 and multiplexer latches) at 0.88 CPU-min each |
| characterise | 7.0 | 77.6 | the table above, the kit cells at 0.84 CPU-min today and four more of the flip-flop's size (sg13g2_dlhq_1, sg13g2_ebufn_2, sg13g2_mux2_1, sg13g2_dllrq_1) |
| block | 0.3 | 0.5 | the macro and more rows |
| test | 5.8 | 8 | about 0.2 CPU-min for each new cell |
| signoff | 12.3 | 46 | the checks outside the bus rows (about 4.3 CPU-min) by the characterised cells, 3 to 15, and the bus rows (about 8 CPU-min today) once for each of the three line drivers |
| whole run | 27.8 | 139 | 70 min on 2 cores |

The projection does not fit the 85 CPU-minutes the plan is set at. Two items cause it. The heavy-load delay arcs of the five bus drivers take 57 CPU-min at the 5 ps time step, and the same four transients of `adtally_bnlatch_1` took 2.4 s at tt and 3.1 s at ss with a 50 ps step instead of 12.7 s and 22.2 s, with every delay within 4 ps (0.6 %). A step that grows with the load would need the plan's time-step rule to change, and the second simulation with a ten times finer step that the latch's Liberty comes with. Sign-off's bus rows for each driver are the other item. The open row `plan:goal:ci_budget` in `signoff/pending` carries these figures.

