# adtally

adtally is a true single-phase clock (TSPC) standard-cell library for IHP SG13G2 at 1.2 V, made for the per-pixel counters of a hybrid pixel read-out ASIC. If you place sg13g2_dfrbp_1 and sg13g2_inv_1 in your pixel today and they do not fit the column pitch, adtally gives you cells on a row whose height is set by your pixel pitch, with every view a digital flow needs.

The library is generated. Each cell has a hand-written schematic (`cells/CELL.cdl`) and a small layout recipe (`src/adtally/cells/CELL.py`) that draws it on the row template. The build writes the GDS and the LEF, and the committed views are checked against a fresh build at sign-off.

## Quick start

You need Python 3.11, GNU make, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, ngspice 45, Magic, Netgen, KLayout, OpenROAD and the `signoff` command on your `PATH`. `FLOW_HOME` must name the OpenROAD flow folder, whose `platforms/ihp-sg13g2/IHP_rcx_patterns.rules` holds the OpenRCX rules that the routed block's wire extraction reads.

To set up a virtual environment and build the library with the default template (55 um pitch, 16 rows):

    make

To run the tests:

    make test

The first command installs the package with pip into `.venv` and writes every cell's GDS and LEF into `build/`. The packages that the plan names are all served by the registry and are used as named: klayout, pdkmaster, c4m-flexcell and c4m-pdk-ihpsg13g2.

## Row template

The row height is the largest whole number of Metal1 tracks (0.42 um pitch) for which the chosen number of rows fits in the column pitch. A pitch that gives fewer than 8 tracks is refused. You can build for another pitch with `adtally --pitch 60 --rows 16 build`, and `adtally template` prints the figures below for any pitch.

| Property | Default |
|---|---|
| Column pitch | 55 um |
| Rows per pixel | 16 |
| Metal1 tracks per row | 8 |
| Row height | 3.36 um |
| Rows in the pitch | 53.76 um |
| Left at the pixel edge | 1.24 um |
| Site | `adtally_site`, 0.48 x 3.36 um, symmetry Y |
| Rails | 0.26 um Metal1, VSS at y = 0, VDD at y = 3.36 um |
| Pin tracks | y = 0.84, 1.26, 1.68, 2.10, 2.52 um |
| Inner wiring tracks | y = 0.42 and 2.94 um |
| Metal2 tracks | x = 0.24 + 0.48 i um |
| NWell | y = 1.68 to 3.67 um, full cell width |
| pSD | y = 1.68 to 3.36 um over logic cells, 2.68 to 3.36 um in the tap |
| Substrate tie | Activ y = 0.19 to 0.70 um, pSD 0.16 to 0.73 um |
| NWell tie | Activ y = 1.99 to 2.50 um |
| Tap spacing | at most 40 um, and a tap at both ends of every row |

Logic cells contain no well ties, so every row needs `adtally_tap_1` at both ends and at most 40 um apart. Every gap in a row must hold `adtally_fill_1`, one site wide, because a gap breaks the NWell band and leaves the next cell's PMOS without a tie (rule LU.a) and its P+ Activ without NWell enclosure (rule NW.c). The site LEF is `lef/adtally_site.lef`.

Every cell, the tap included, carries pSD up to the VDD edge. Two taps placed diagonally across a shared VDD edge therefore still leave the pSD bands of the logic cells beside them joined, where a tap without the band would make them meet only at a corner (rules pSD.a and pSD.b). The tap's NWell tie sits low in the well to make room for the band. Its bottom is rule NW.c above the well edge, level with the logic cells' PMOS Activ, and its top is 0.18 um (rule pSD.d) below the band. The tie and band figures are derived from the well edge and the rule values in the kit's DRC deck, so they follow the pitch (at 70 um, 10 tracks: tie 2.41 to 2.92 um, band 3.10 to 4.20 um).

## Cells

| Cell | Function | Size | Kit cell compared |
|---|---|---|---|
| `adtally_inv_1` | Y = !A | 1.44 x 3.36 um (4.84 um2) | sg13g2_inv_1, 1.44 x 3.78 um (5.44 um2) |
| `adtally_tap_1` | NWell and substrate ties | 0.96 x 3.36 um | none |
| `adtally_fill_1` | fill, rails and well bands only | 0.48 x 3.36 um | none |
| `adtally_dfrtn_1` | positive-edge D flip-flop, asynchronous low-true reset, outputs Q and Q_N | 9.60 x 3.36 um (32.26 um2) | sg13g2_dfrbp_1, 13.92 x 3.78 um (52.62 um2) |
| `adtally_tbit_1` | toggle counter bit, Q toggles on each rising CLK, RESET_B clears | 9.60 x 3.36 um (32.26 um2) | sg13g2_dfrbp_1 with sg13g2_inv_1 (58.06 um2) |

The inverter has a 0.74 um NMOS and a 1.00 um PMOS. At tt (1.20 V, 25 C), with an 18.6 ps input slew and a 1 fF load, its extracted netlist gives 19.9 ps rise and 17.4 ps fall delay. The kit's sg13g2_inv_1, extracted the same way and driven by the same deck, gives 19.2 ps and 17.8 ps. These figures come from the sign-off bench `inv_delay` (`signoff sim signoff/adtally.toml inv_delay --corner tt`) and agree within 0.1 % with `make compare` (`python -m adtally.compare`), which runs the same circuit straight in ngspice, outside sign-off, at a 10 times finer time step.

The flip-flop is a TSPC flip-flop with keepers on every node that floats while the clock is stopped, so it holds either value for 1 ms with CLK stopped high or low. The keepers of the stored node and the Q_N inverter take an inner copy of the stored value (QI), so a load on Q reaches neither, and the Liberty's pulse widths and CLK to Q_N tables hold at every load that Q's max_capacitance allows. Its circuit, the study behind its full-swing first stage, and the schematic proof at tt and at ss with -40 C and 125 C are in `doc/dfrtn_schematic.md`. At tt, with an 18.6 ps CLK slew and 1 fF on Q, its extracted netlist gives 101 ps from CLK to Q rising and 140 ps to Q falling. The kit's sg13g2_dfrbp_1, extracted the same way and driven by the same deck, gives 161 ps and 160 ps. These figures come from the sign-off bench `dfrtn_delay` (`signoff sim signoff/adtally.toml dfrtn_delay --corner tt`), and two goals of `signoff run` keep the flip-flop no slower than the kit's. The flip-flop routes CLK, RESET_B and three inner nets (Y, Z and QI) partly on Metal2. Its LEF lists the Metal2 of CLK and RESET_B in their pins and the rest as obstruction.

### Pin access

Every cell LEF carries the cell's own Via1 cuts, each in the port of the pin whose Metal1 it lands on or else in the obstruction, so a router never places a cut that overlaps or crowds one it cannot see. The build stops when a drawn cut is missing from the LEF or listed under the wrong owner.

The table gives the Via1 positions on the template's track grid (Metal2 track x, Metal1 track y, in um in the cell) that OpenROAD's pin access finds on the flip-flop placed alone, in a plain and in a flipped row. A router lands on CLK and RESET_B on their own Metal2.

| Pin | On-grid access points |
|---|---|
| D | (1.20, 0.84), (1.68, 0.84) |
| Q | (7.92, 1.26), (7.92, 1.68), (7.92, 2.10) |
| Q_N | (9.36, 1.26), (9.36, 1.68), (9.36, 2.52) |
| CLK | Metal2 at y = 0.42, x = 2.16 to 5.52 |
| RESET_B | Metal2 at y = 2.94, x = 0.72 to 5.04 |

These come from `python -m adtally.pinaccess build/lef/adtally_dfrtn_1.lef`, which needs `openroad` on your `PATH`. A pin may have more legal positions than OpenROAD lists, as the own count below shows. The kit's DRC deck passes a router's Via1 with its Metal1 pad and a Metal2 stub at each D and Q_N position (`tests/test_pin_vias.py`). Note that a via on Q_N at (9.36, 2.10) is refused by rule M1.b, because its pad leaves a 0.155 um notch under the PMOS contact of Q_N, so it is not listed.

`adtally pins` is the project's own count of these positions. For every signal pin of every cell LEF it takes each crossing of a Metal2 track with a Metal1 track that lies on the pin's Metal1, and places there a Via1 with the Metal1 and Metal2 pads that the enclosure rules give (0.21 x 0.29 um and 0.20 x 0.29 um). The position counts when the cut does not overlap one of the cell's own cuts and the cut and both pads keep rules V1.b, M1.a, M1.b, M2.a and M2.b to every other shape of the cell, the rails and the pin's own shapes included, so a pad that leaves a notch fails. Each pad is tried along x and along y, because a router can turn its via, and the vias that clear are named by the long axes of their Metal1 and Metal2 pads, as in the kit's Via1_XX to Via1_YY. The rule values come from the kit's DRC deck. Power pins are left out, because they are joined by abutment and by the straps.

Run `adtally pins` to count the committed LEF, or give it LEF files or folders. It prints a table of counts and positions, then every pin with fewer than two positions. It stops with a message on a missing LEF, a RECT it cannot read or a pin without a shape. With `--openroad` it also runs OpenROAD's pin access on each cell placed alone and upright, prints beside the own count the number of OpenROAD's on-grid points with a Via1 up and of all its points on Metal2 tracks, and gives the reason for every position where the two differ. `make pins` does this on `build/lef`, and CI runs it as the stage `pins`, which took 42 s of CPU in the clean run at b91b2f9, nearly all of it in OpenROAD.

| Cell | Pin | Own | OpenROAD | Own positions (x, y um) |
|---|---|---|---|---|
| `adtally_inv_1` | A | 2 | 2 | (0.24, 1.68), (0.72, 1.68) turned |
| `adtally_inv_1` | Y | 6 | 6 | x = 1.20, y = 0.84 to 2.94 |
| `adtally_dfrtn_1` | D | 2 | 2 | (1.20, 0.84), (1.68, 0.84) |
| `adtally_dfrtn_1` | Q | 3 | 3 | (7.92, 1.26) turned, (7.92, 1.68), (7.92, 2.10) |
| `adtally_dfrtn_1` | Q_N | 3 | 3 | (9.36, 1.26), (9.36, 1.68), (9.36, 2.52) |
| `adtally_dfrtn_1` | CLK | 0 | 0 | none, Metal2 only |
| `adtally_dfrtn_1` | RESET_B | 0 | 0 | none, Metal2 only |
| `adtally_tbit_1` | CLK | 3 | 3 | (2.16, 0.42), (3.60, 0.42), (5.52, 0.42) |
| `adtally_tbit_1` | Q | 3 | 2 | (7.92, 1.26) turned, (7.92, 1.68), (7.92, 2.10) |
| `adtally_tbit_1` | Q_N | 4 | 5 | x = 9.36, y = 1.26 to 2.52 |
| `adtally_tbit_1` | RESET_B | 0 | 0 | none, Metal2 only |
| `adtally_buskeep_1` | Z | 2 | 2 | (0.24, 1.68), (0.72, 1.68) |
| `adtally_bnlatch_1` | CLK | 2 | 3 | (0.72, 5.46), (1.20, 5.46) Metal2 pad along y |
| `adtally_bnlatch_1` | D | 2 | 3 | (0.72, 4.62), (1.20, 4.62) Metal2 pad along y |
| `adtally_bnlatch_1` | Q | 3 | 1 | (15.60, 6.72), (25.68, 4.62), (25.68, 5.88) |

The figures of the inverter and the BiCMOS cells are from commit 5738542, and those of the flip-flop and the toggle bit from commit 746f738. "Turned" means that only a via with its Metal1 pad along y clears. At Q (7.92, 1.26) the usual pad along x leaves 0.175 um to the NMOS contact patch of QI (M1.b), and the kit's deck passes the turned via (`tests/test_pin_vias.py`). OpenROAD offers more where it stacks on one of the cell's own cuts (CLK (1.68, 5.46), D (1.68, 4.62) and Q (15.60, 7.14) of the driver, Q_N (9.36, 0.84) of the toggle bit), which the own count does not take as a new position. It offers fewer where it gives only planar Metal1 access (Q (15.60, 6.72) of the driver) or does not list a clean position even with `min_access_points` 12 (Q (25.68, 4.62) and (25.68, 5.88) of the driver, Q (7.92, 1.26) of the toggle bit). CLK and RESET_B of the flip-flop and RESET_B of the toggle bit have no Via1 position, because every crossing on their Metal1 overlaps the cell's own cut, and a router reaches them on their Metal2. They stand in `signoff/pending`.

Note that the count checks the via and its pads, not the Metal2 wire that leaves the pad along its track. At Q (25.68, 4.62) of the driver such a wire can only go up onto Q's own Metal2, and at Q (7.92, 1.26) of the toggle bit only up, away from Q_N's Metal2.

The BiCMOS column-bus driver `adtally_bnlatch_1` and the line keeper `adtally_buskeep_1` are drawn. Q follows D while CLK is high and is released while CLK is low, and one keeper at the column foot holds a released line. Their benches (writing into 50 fF and into a 256-pixel line, reading each pixel of a 16-pixel line in turn, and the release of a driver against the keeper) run on the extracted netlists in every `signoff run`. The circuit and the study of whether the bipolar pair pays at 1.2 V are in `doc/bicmos_study.md`, and the full driver table is in `doc/bicmos_driver_table.md`, measured on the schematic netlists; after extraction every released driver loads the line with more capacitance, so the drawn driver's line is slower, draws more current and toggles more slowly than the table gives.

The driver is a block of 65 sites by three rows (31.20 x 10.08 um), with its MOS devices around a routing channel on the left and two npn13G2 from the kit's PCell library on the right. Place it upright where the row at its bottom edge is upright, and flipped about x otherwise, because its sides carry the NWell bands of those rows for the cells beside it. `doc/bnlatch_layout.md` gives its floorplan, pins and bench figures after extraction. On the extracted netlists it meets every bus row at tt and ss, with the least margin in `bus_sharing_16` at ss and 25 C (8.99 % against 10 %), with ideal 30 ps edges on CLK and D; with CLK driven through a kit buffer the same read misses 10 % at ss and 25 C.

The keeper is 4 sites wide (6.45 um2). Its recipe turns the weak feedback pair MP2/MN2 through 90 degrees into one column, so MN2's 0.5 um gate runs along y below the well edge, and joins ZI to that gate with a poly run under the sense inverter. Z is a Metal1 bar on the pin track at y = 1.68 um, where OpenROAD finds on-grid access at (0.24, 1.68) and (0.72, 1.68) in every orientation. The routed block places one keeper beside the flip-flop on a pin of its own, and its Liberty and Verilog come with the driver's.

The toggle counter bit is the flip-flop with D tied to Q_N inside the cell, so Q toggles on each rising CLK and RESET_B clears it at either clock level. Its schematic is `cells/adtally_tbit_1.cdl`, and its recipe draws the flip-flop's gate columns with the feedback from Q_N to the first stage on Metal2. Its three CLK gates are joined on poly, so no clock wire runs beside that feedback, and in the retention bench (row `tbit_retention_hold`) Q_N moves by at most 3.5 % of the supply at a clock edge, at ss and 125 C. In a ripple counter Q_N of each bit clocks the next, so the count goes up. At tt, with an 18.6 ps CLK slew and 1 fF on Q, its Liberty gives 101 ps from CLK to Q rising and 141 ps falling, against 158 ps and 158 ps for sg13g2_dfrbp_1 on the same decks (`doc/datasheets/adtally_tbit_1.md`). A whole count (the rising CLK edge that toggles Q and the falling edge after it) draws 28.5 fJ from VDD at tt, against 58.1 fJ for sg13g2_dfrbp_1 with D tied to Q_N, with 1 fF on each output (the run of `make lib` at 746f738 in `doc/characterisation.md`).

| Pin | On-grid access points of `adtally_tbit_1` |
|---|---|
| CLK | Metal1 landings (2.16, 0.42), (3.60, 0.42), (5.52, 0.42), joined inside the cell on poly |
| RESET_B | Metal2 at y = 2.94, x = 0.72 to 5.04 |
| Q | (7.92, 1.68), (7.92, 2.10) |
| Q_N | x = 9.36, y = 0.84 to 2.52 |

The cell is 20 sites wide (32.26 um2), over the 29.0 um2 that the locked row `tbit_area` allows, and that row stays open in `signoff/pending`. The slice it tiles and the routed test block are described in `doc/slice.md`.

The other planned cells are not built yet. Each one stands as a row in `signoff/pending`.

`adtally bus --pixels 256 --own 0` prints the column-bus load that the benches use: a 20-section RC ladder from the technology LEF's Metal2 figures over 256 pixels at the template's pitch, with the other pixels as released drivers and the keeper at the foot. The bench decks hold it in a generated block, and `adtally bus --update benches/*.sp` renews them after a change of pitch or ladder.

To count the npn13G2 emitters of a block, run `adtally emitters NETLIST ...` on its CDL schematic or extracted SPICE netlist. It prints how many such blocks you can place on a chip within the kit's recommended 4,000 (rule npn13G2.bR, read from the kit's DRC deck), such as 2000 for the 2 emitters of `cells/adtally_bnlatch_1.cdl`, counts instances of the file's other subcircuits too, and stops with a message when a netlist is missing or garbled or one block alone exceeds the budget.

## Layout paths

Every cell is first tried on PDKMaster with c4m-flexcell and c4m-pdk-ihpsg13g2, on a canvas with the template's height, grid, rails and well edge. Where that path cannot install, cannot generate at the template, or gives a cell off the template, the cell is drawn with klayout.db instead. The outcome for each cell is recorded in `cells/paths.toml`, and `doc/cell_paths.md` lists it with the reason. The build follows the record and stops with a message where the recorded path cannot run, so it never switches path by itself. To try the first path again and renew the record, run `adtally paths --update` and commit the result.

At the default template c4m-flexcell draws the inverter, the tap and the fill, but it places each rail inside the cell rather than centred on the row edge, so they fall back to klayout.db. It has no recipe for a TSPC flip-flop or for the bus keeper, and it draws rows of MOS devices only, with no npn13G2, so `adtally_dfrtn_1`, `adtally_tbit_1`, `adtally_buskeep_1` and the block `adtally_bnlatch_1` are drawn with klayout.db as well. The flip-flop and the toggle bit share the helper `adtally.layout.columns`, which places gate columns, diffusion strips, contact rows and gate pads on the template's tracks.

## Views

| Folder | Contents |
|---|---|
| `cells/` | CDL schematics and the layout path record |
| `lef/` | site and cell LEF, written from the built GDS with every Via1 cut |
| `lib/` | Liberty at tt (`adtally_tt_1p20V_25C.lib`) and ss (`adtally_ss_1p08V_125C.lib`), generated by the characteriser |
| `verilog/` | behavioural models, with specify blocks written from the tt Liberty of the same build |
| `benches/` | SPICE benches for the sign-off specification |
| `block/` | the test block's and the slice's netlists and their OpenROAD and merge scripts (`make block`, `make slice`, described in `doc/slice.md`), and the pin-access run of one placed cell |
| `signoff/` | sign-off configuration and the list of open items |
| `doc/` | design review table, the layout path report, the flip-flop's schematic proof, the BiCMOS driver study and the cell datasheets |

After a change to a recipe, a schematic or the template, run `make views`. It copies the built LEF, path report, Liberty files and Verilog models over the committed ones, and sign-off checks that they still agree with a fresh build.

### Liberty and Verilog timing

The Liberty files come from the project's own characteriser, which simulates the netlists that `signoff extract` writes with the kit's models at each sign-off corner. `make lib` runs it for every built cell at both corners (`python -m adtally.characterize --workers N`), then for the kit cells at the points that the datasheets print (`--kit`, into `build/kit/`), then simulates whole counts of the toggle bit and of sg13g2_dfrbp_1 with D on Q_N for the datasheet (`python -m adtally.characterize.count`, into `build/count_energy/`), and then writes the specify blocks into `build/verilog/` (`python -m adtally.verilog`). It needs the clock-slew sweep of each clocked cell first, which `make clockslew` runs. How the tables are measured is described in `doc/characterisation.md`.

| Item | Value |
|---|---|
| Delay and slew thresholds | 50 %, and 20 % to 80 % |
| Input slew index | 0.0186, 0.0966, 0.3294, 1.263 ns |
| Load index | 0.001, 0.0234, 0.0648, 0.18 pF |
| Constraints | setup, hold, recovery, removal and minimum pulse width, on a 2 x 2 grid; recovery and removal hold after a settled reset and after resets of 1, 1.15, 1.3 and 1.5 times the RESET_B pulse width |
| Leakage | every state, from an operating point of the stored state |
| CLK max_transition | the clock-slew limit, capped at 1.263 ns |

The Verilog delays are the tt table entries at 96.6 ps input slew and 23.4 fF load, and the timing checks are the entries at the fastest slews. A timing simulation with these models therefore assumes that load, and a static timing run with the Liberty files gives the right figure for yours. The models of the flip-flop and the toggle bit hold their state at 0 whenever RESET_B is low, also when a testbench holds it low from time zero with a declaration initialiser, which makes no edge under `iverilog -g2012`; `tests/test_verilog.py` runs both models through such a reset under -g2012 and -g2005.

The clock-slew search in CI (`python -m adtally.characterize.clockslew`) ends at 2.53 ns, twice the slowest table slew, because the Liberty cannot describe a slower edge. The flip-flop passes it with either CLK edge at tt, at ss with -40 C and 125 C, and at ff 1.32 V with -40 C and 125 C, so CLK's max_transition is 1.263 ns. The full sweep to 20 ns is a committed study (`make clockslew-study`, records in `studies/clock_slew/`), in which both clocked cells pass at 20 ns everywhere. Each record holds the digest of the extracted netlist it swept, and a test fails when a cell's netlist no longer matches, so a changed cell must run its study again. The retention bench (rows `dfrtn_retention_*` of `signoff run`) holds both values for 1 ms with CLK stopped high and with CLK stopped low at tt and ss, each at -40 C and 125 C, and at ff 1.32 V 125 C, and the next edge then writes the opposite value.

The toggle bit `adtally_tbit_1` is characterised with the flip-flop's decks, its D being Q_N inside the cell, so it has no setup or hold. Its clock-slew sweep (`python -m adtally.characterize.clockslew --cell adtally_tbit_1`) and its retention bench (rows `tbit_clock_slew_*` and `tbit_retention_*`) repeat the flip-flop's, with every rising edge toggling Q. Its datasheet also gives the transition of Q_N into the CLK pin of the next bit of a ripple counter.

The load-on-Q bench (`python -m adtally.qload`, bench `q_load` and rows `dfrtn_*_load` and `tbit_*_load` of `signoff/adtally.toml`) checks both clocked cells with a load on Q. With 23.4 fF, 64.8 fF and 180 fF on Q it gives one CLK high pulse and one RESET_B low pulse of the Liberty's min_pulse_width at the fastest slew and counts the loads that lose the write or the clear. It also holds CLK to Q_N with 23.4 fF on Q to the Q_N tables at 18.6 ps and 1 fF, within the arcs check's 5 % or 2 ps. It reads the Liberty of sign-off's corner from the `[[corner]]` entries of that file. In the `signoff run` at a2bdfb7 no load lost a write or a clear at tt or ss, and the worst CLK to Q_N was 0.44 of that tolerance (312.8 ps against the table's 317.8 ps for Q_N of the flip-flop rising at ss).

The reset-release bench (`python -m adtally.release`, bench `reset_release` and rows `*_after_reset`) holds the recovery and removal of both clocked cells to the Liberty's shortest reset, to longer ones between and past those that the characteriser searches after, and to a reset held from the start. It stores Q = 1 with a CLK pulse, pulls RESET_B low for 1, 1.1, 1.2, 1.4, 1.7 and 3 times the Liberty's RESET_B width, or holds it low from the start, releases it at the Liberty's removal or recovery at each table point, and counts the CLK edges that are taken at the removal or ignored at the recovery. On the Liberty of commit 23f46d4, `signoff sim` of the bench found no wrong edge at tt or ss, where the Liberty before it, measured after a settled reset alone, took the edge at the removal in 24 of 28 trials of the flip-flop and 22 of 28 of the toggle bit. How the characteriser searches these bounds is in `doc/characterisation.md`, section Recovery and removal after a short reset.

### Datasheets

Each cell with a Liberty entry has a one-page datasheet in `doc/datasheets/CELL.md` with a layout picture beside it. A page gives the function, the pins, the size, timing and power at tt and ss, the setup, hold, recovery, removal and pulse-width checks, the clock-slew limit of a clocked cell and a comparison with the matching kit cell, where the kit has one. The comparison covers delay, transition, input capacitance, leakage, the internal energy of every event and the area. The toggle bit's page also compares the supply energy of a whole count with that of sg13g2_dfrbp_1 with D tied to Q_N, as measured by `python -m adtally.characterize.count` (see Characterisation, section Energy per count). Every table names the file it was read from.

`make datasheets` (`python -m adtally.datasheet --out doc/datasheets`) writes the pages from `lib/adtally_tt_1p20V_25C.lib` and `lib/adtally_ss_1p08V_125C.lib`, the kit cells' Liberty files in `build/kit/`, the clock-slew sweep in `build/clock_slew/` with the committed studies in `studies/clock_slew/` (checked against the netlists in `build/extracted/`), the count-energy records in `build/count_energy/` and the built GDS and LEF. Run it after the characteriser and commit the result. The command stops with a message when one of these inputs is missing or cannot be read, and it writes no page until every page has been made. You must not edit the pages by hand.

## Counter slice and routed block

`make block` places and routes the test block `adtally_block` from its hand-written netlist `block/adtally_block.v`. The netlist holds the counter slice, eight toggle bits in a ripple chain with Q_N of each bit on CLK of the next, and one instance of every other logic row cell. OpenROAD places one bit per row with a tap at each end and every other row flipped, fills every gap with `adtally_fill_1`, joins the rails to VDD and VSS straps, and routes on the template's tracks from Metal2 to Metal4, with each Q as a pin on a Metal2 track at the top edge. KLayout then merges the routed DEF with the cells' GDS, and OpenRCX extracts the wires (`python -m adtally.wires` lists the load of each carry net). Without the OpenRCX rules under `FLOW_HOME`, `make block` stops before placement with a message that names the file (`python -m adtally.kit rcx-rules` prints the path it uses). The target prints the time of every step. It stops on any OpenROAD error, any routing violation, an empty site left after filling or a rail without a via to its strap, and it leaves no database from a run that did not finish. Sign-off's `routed` check runs the kit's DRC and LVS on the merged GDS. The slice's area against the kit's cells and the block's figures are in `doc/slice.md`.

`make slice` places and routes the slice alone with the same scripts, as the block `adtally_slice` with pins CLK, RESET_B and Q0 to Q7, and sign-off extracts it against the hierarchical schematic `cells/adtally_slice.cdl`. The counting bench drives the extracted slice with 264 CLK pulses, asserts RESET_B once the count reaches 11111111 and then gives nine more pulses. Every one of the 266 samples must equal the count that Icarus gives on the Verilog models and the binary count upward, at tt and at ss with -40 C and 125 C (rows `counting_tt` and `counting_ss`). The bench and its two planted faults, bit 5's CLK and bit 0's RESET_B left open, are described in `doc/slice.md`.

## Sign-off

The project is signed off by the machine's `signoff` command, which the project needs but does not ship. `make signoff` runs `signoff run signoff/adtally.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row with its reason, and `make pending` prints that list. While it holds a row, no release is cut.

The specification's limits (kind, kit, the tt and ss corners and the toggle bit's area) are locked. They live in `signoff/adtally.limits.toml`, an exact copy of the specification's locked file, which `signoff/adtally.toml` includes and never overrides. You must not edit the copy. A change to a limit comes only through the specification's lock, and `signoff run` checks that the copy still equals it. Everything that follows the implementation, such as the cells, benches, corner Liberty files and views, goes in `signoff/adtally.toml`. The toggle bit's area row stays open in `signoff/pending` as `adtally:spec:tbit_area` until a layout meets it. The row reads the drawing's bounding box, while the kit's Liberty areas that it was set from are cell outlines, so a goal in `signoff/adtally.toml` also bounds sign-off's outline figure `adtally_tbit_1.area_um2` at 29.0 um2, and it stays open as `adtally:goals:adtally_tbit_1.area_um2` until the cell is 17 sites or fewer.

`make extract` writes the extracted netlists (`build/extracted/CELL.spice`) that every simulation of the library uses, including the kit cell used for comparison.
