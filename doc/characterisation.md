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
| Setup, hold, recovery, removal | bracketed search on a 2 x 2 grid of slews, to the resolution of an 8-step bisection over the same range; a trial works when Q reaches 50 % within 1 % of its delay with ample margin, settles within 10 % of the rail and never leaves it again |
| Minimum pulse width | the same rule, with pulses narrower than their ramps drawn as triangles of the same slope |

Note that the flip-flop's clear from RESET_B is slower with CLK high at light loads and slower with CLK low at heavy loads, so the table mixes side states. At tt and 18.6 ps the slowest clear of Q took 260.9 ps with CLK and D high at 1 fF, against 150.5 ps with CLK low, and 860.6 ps with CLK low and D high at 0.18 pF, against 659.0 ps with CLK high. This is why the corners of the grid, and not one point, choose the side states that are run at every point. For the preset of Q_N, CLK and D high is the slowest at every point, so it runs alone.

## Constraint searches

Each setup, hold, recovery, removal and pulse-width bound is found by a bracketed search. Its first trial lies at the end of the range that must work, and gives the CLK to Q delay that the later trials are held to. Each trial also gives a margin, the distance of its worst level check from failing as a share of the supply. The search places its next trial at the root of the straight line through the margins of its passing and failing ends, at least one resolution inside them, and halves the bracket where a margin sits at a rail or a root did not halve it. It stops once the passing and failing trials lie within the resolution that an 8-step bisection reaches over the same range (3.6 ps for a setup at tt with a fast CLK).

The search starts from the bound in the committed Liberty file of the same corner (`lib/`, or `--start`). It tries that bound after the first trial and then one resolution further. When the cell is unchanged, the first passes and the second fails, so the bound is settled by three transients, and both of them are simulated again in every run. A changed cell moves its edge and the search steps outward, one resolution and then in doubling steps, until it has a passing and a failing trial. A cell without committed tables starts from the range's far end at the first corner, and at later corners from the first corner's bound, scaled by the two corners' CLK to Q delays.

The test `test_setup_time_against_a_sixteen_step_bisection` searches the flip-flop's setup time at tt (D rising, 18.6 ps on both pins) from the ends of its range and again by a 16-step bisection. In its run on the working tree for the commit that added it, the search gave 162.01 ps in 9 transients and the bisection 159.72 ps in 18, against a resolution of 3.64 ps.

The toggle bit `adtally_tbit_1` is measured by the same decks with its D taken as Q_N inside the cell (`flop.tbit`). Each stored state is reached by counting rising CLK edges from reset, and the states deck stops the run when a state does not hold the expected Q. The clear arcs have CLK as their only side pin. Because every rising CLK edge toggles Q, the capacitance and internal energy of CLK are measured with RESET_B held low. There is no setup or hold. Q_N also drives the gates of the first stage, so its preset with CLK high ends later than the flip-flop's, and the toggle bit's clear transients run 0.1 ns longer (scaled by the corner). Note also that the keeper of the stored node takes its feedback from Q, so with a heavy load on Q the clock must stay high until Q has crossed. The CLK to Q decks hold CLK high that long, and the minimum pulse widths hold for a 1 fF load only.

## Clock slew

`python -m adtally.characterize.clockslew` wires each clocked cell as a toggle loop and slows one CLK edge at a time until the loop fails to toggle exactly once per rising edge. For `adtally_dfrtn_1` D is tied to Q_N outside the cell. `adtally_tbit_1` has the loop inside, and its Q_N carries 1 fF. The search runs at tt, at ss with -40 C and 125 C, and at ff 1.32 V with -40 C and 125 C, in 8 geometric steps from 0.05 ns upwards. A fail at 0.05 ns stops the run with an error, and so does a printed count that cannot be read.

`make clockslew` runs the search that CI uses. It ends at 2.53 ns, which is twice the slowest slew of the tables (1.263 ns) rounded to 10 ps, and writes `build/clock_slew/CELL.json` for each cell (`--cell` limits a run to one cell). CLK's max_transition is the shortest limit rounded down to 10 ps and capped at 1.263 ns, so a cell that passes at 2.53 ns gets 1.263 ns, as it did with the old end of 20 ns. The characteriser never uses a slower CLK edge.

The search to 20 ns is kept as a study outside CI. You run it with

    make clockslew-study WORKERS=4

and it writes `studies/clock_slew/CELL.json`, the same record plus the commit, whether the tree was clean, the command and the SHA-256 digest of the swept netlist `build/extracted/CELL.spice`. The records are generated, so you commit them as written and never edit them. `tests/test_clockslew_study.py` fails when an extracted netlist no longer matches the digest of its study, so you must rerun the study and commit the new records whenever a clocked cell changes. The datasheets print the CI limits and cite the study, with its commit, for slower edges.

Both cells pass at the slow end of each search for both edges at all five conditions. The study was run at commit 6149087 from a clean tree, and the CI search at the same commit. The CPU seconds are those of ngspice on 4 workers, and the 20 ns search at commit c57cfeb is the CI search that this one replaced.

| Cell | Search | Every limit (ns) | Runs | ngspice CPU (s) |
|---|---|---|---|---|
| adtally_dfrtn_1 | CI, to 2.53 ns, at 6149087 | at least 2.53 | 20 | 66.0 |
| adtally_dfrtn_1 | study, to 20 ns, at 6149087 | at least 20 | 20 | 170.2 |
| adtally_dfrtn_1 | former CI, to 20 ns, at c57cfeb | at least 20 | 20 | 178.6 |
| adtally_tbit_1 | CI, to 2.53 ns, at 6149087 | at least 2.53 | 20 | 62.9 |
| adtally_tbit_1 | study, to 20 ns, at 6149087 | at least 20 | 20 | 145.5 |
| adtally_tbit_1 | former CI, to 20 ns, at c57cfeb | at least 20 | 20 | 177.6 |

Every search here ends after its two end runs, so its time follows the length of the slow edge. The runs at 0.05 ns take 35 % to 40 % of the CI search.

## Energy per count

The internal energy tables give each event alone, and the toggle bit's CLK energies are measured with RESET_B low, so they cannot be added up to the energy of counting. `python -m adtally.characterize.count` therefore simulates whole counts. It runs the extracted `adtally_tbit_1` and `sg13g2_dfrbp_1` with D tied to Q_N outside the cell, each with 1 fF on Q and on Q_N, at tt and ss. RESET_B rises at 0.2 ns with CLK low, and two counts follow with 18.6 ps CLK edges and a period of 3 ns. The current of the VDD source is integrated from 10 ps before a rising CLK ramp starts to 10 ps before the next one starts, so each window holds the rising edge that toggles Q and the falling edge after it. The first count sets Q and the second clears it. A run stops with an error when Q or Q_N is more than 10 % of the supply from its expected rail at the start of a window, just before its falling edge or at its end.

The figure is the whole energy drawn from VDD, loads included, so each count holds the C V2 of the 1 fF output that rises in it (1.44 fJ at tt). The charge of the CLK pin comes from the clock's driver and is not included. Each cell gets its own record, `build/count_energy/CELL.json`, with both corners, each count and their mean, the netlist's SHA-256 digest and the command, and `make lib` writes them after the kit cells. The run at commit 150c857 (`--workers 4`) gave these figures in 5.4 CPU seconds of ngspice:

| Cell | Corner | Count that sets Q (fJ) | Count that clears Q (fJ) | Mean (fJ) |
|---|---|---|---|---|
| adtally_tbit_1 | tt | 19.67 | 32.46 | 26.07 |
| adtally_tbit_1 | ss | 15.89 | 26.05 | 20.97 |
| sg13g2_dfrbp_1 | tt | 55.55 | 60.59 | 58.07 |
| sg13g2_dfrbp_1 | ss | 44.88 | 49.03 | 46.95 |

The test `test_energy_per_count_against_a_second_simulation` simulates the extracted toggle bit again at tt with its own deck, a PULSE clock of 4 ns period, and integrates the supply current over two whole counts and over each count. The counts of `adtally.characterize.count` must agree with them within 10 %, both summed and one by one. The single counts are needed because in a steady count every window of two periods holds the same four edges, so only a single count shows a window that opens on the falling edge instead of the rising one. In a run of the test at commit 65a3a78 the deck gave 52.25 fJ for the two counts against 52.13 fJ from `adtally.characterize.count`, and 19.72 fJ and 32.53 fJ for the single counts. Windows that open half a period early gave 28.41 fJ and 23.84 fJ, well outside the tolerance.

## Cost

A clean run of `.ci/run` at commit 5045307 on two cores (`taskset -c 0,1`) gave these CPU times of the ngspice processes:

| Cell | Corner | Decks | Runs | CPU (s) |
|---|---|---|---|---|
| adtally_inv_1 | tt | 2 | 17 | 1.5 |
| adtally_inv_1 | ss | 2 | 17 | 1.8 |
| adtally_dfrtn_1 | tt | 107 | 493 | 177 |
| adtally_dfrtn_1 | ss | 107 | 493 | 226 |
| adtally_tbit_1 | tt | 60 | 251 | 92 |
| adtally_tbit_1 | ss | 60 | 251 | 114 |

The toggle bit needs about half of the flip-flop's time, because it has no setup or hold search and half as many clear side states. The kit cells at the datasheet points took 44 s, and the clock-slew sweeps 165 s for the flip-flop and 163 s for the toggle bit. The whole run took 1127 s and 31.6 CPU-minutes. Note that the same flip-flop decks took 129 s and 160 s in the clean run at commit 19dde1b on the same machine, so CPU times from one run to the next differ by up to about 40 %. The constraint searches took 57 % of the flip-flop's time in that run (300 transients at each corner) and the clear arcs over four side states 23 % to 25 %.
