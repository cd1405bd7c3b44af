# BiCMOS column-bus driver at 1.2 V

`adtally_bnlatch_1` drives one bit of a pixel's counter onto its column-bus line while the pixel's read select (CLK) is high, and releases the line while CLK is low. `adtally_buskeep_1` holds a released line, once per line at the column foot. Their schematics are `cells/adtally_bnlatch_1.cdl` and `cells/adtally_buskeep_1.cdl`. Both are laid out now, and `doc/bnlatch_layout.md` gives the latch's block and its bench figures after extraction.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | read select: Q follows D while high, Q is released while low |
| D | input | bit to drive |
| Q | three-state output | column-bus line |
| Z (keeper) | inout | column-bus line |

## Driver circuit

The output stage follows the N type section of the BiCMOS TSPC latch ("A true single-phase clock BiCMOS latch", section 2 A, Latch operation). The pull-up is a PMOS-npn13G2 Darlington: MP1 and MP0 feed the base B1 of Q1, whose collector is VDD and whose emitter is Q. The pull-down is the quasi-complementary pair: MP8 feeds the base B2 of Q2 from Q, and Q2's collector is Q and its emitter VSS. Each npn13G2 has one emitter (0.07 x 0.9 um).

| Paper | Here | Role |
|---|---|---|
| M1 to M3 | MP1 with MP0, MN2, MN3 | N section on B1: B1 = !X while CLK is high, with X = !D |
| M4 to M6 | MP4, MN5, MN6 | N section on G: G = !X while CLK is high |
| M7 | MN7 | in place of Q1's base resistor; clamps B1 to Q while CLK is low, off while CLK is high |
| M8 | MP8 | Darlington feed of Q2 from Q, on while G is low |
| M9 | MN9 | in place of Q2's base resistor; clamps B2 to VSS while G is high, off during the fall |
| | MPU | completes the rise at VDD |
| | MND1, MND2 | complete the fall at VSS |

At 1.2 V the bipolar pair alone cannot write the line. Q1 stops one base-emitter voltage below VDD and Q2 stops where MP8 no longer feeds its base, and both levels lie on the wrong side of the keeper's switching point. With the completion devices MPU and MND2 taken out, `python -m adtally.busstudy bipolar` gives:

| Corner | Writing 1 over 0, Q reaches | Writing 0 over 1, Q reaches |
|---|---|---|
| tt, 1.20 V, 25 C | 0.443 V | 0.765 V |
| ss, 1.08 V, -40 C | 0.258 V | 0.824 V |

Each transition is therefore finished at the rail by a MOS path that the data and clock drive while CLK is high: MP1 with MPU from VDD to Q, and MND2 with MND1 from Q to VSS. The bipolar pair gives the first part of each edge and the MOS paths the rest.

## Release

While CLK is low the line belongs to another pixel, so every path that can drive Q is off, whatever was last written and whatever D does:

| Path to Q | Off while CLK is low because |
|---|---|
| Q1 | MN7 clamps B1 to Q, and MP0 (gate CLKB) cuts B1's feed |
| MP1 and MPU | MPU's gate is CLKB, and MP1's gate A = NAND(D, CLK) is high |
| Q2 | MN9 clamps B2 to VSS, because G = NAND(X, CLK) is high |
| MP8 | its gate G is at VDD |
| MND1 and MND2 | MND2's gate is CLK, and MND1's gate H = !G is low |

Both completion paths then have two devices off in series, which cuts their leakage. CLKB comes from one inverter in the cell, so the cell keeps a single clock pin. A, G and H are static gates that a low CLK forces, so D can change freely while the driver is released.

## Bus keeper

`adtally_buskeep_1` is two cross-coupled inverters. The sense inverter (MP1 0.55 um, MN1 0.42 um) reads the line. The feedback inverter (MP2 0.15/0.13 um, MN2 0.15/0.5 um) is weak enough that one driver overwrites it from the far end of a 256-pixel line at ss, 1.08 V, -40 C. Its hold current is the current it sources with the line at the lowest stated 1 (90 % of VDD) and sinks with the line at the highest stated 0 (10 % of VDD).

The release rule asks that 255 times the current through Q of a released driver, with Q forced to the opposite rail, stays below a quarter of the keeper's hold current in the same direction. The released driver is held with D at 1 and at 0, the two states left after writing 1 and writing 0. The figures come from `benches/bus_release.sp` (`signoff sim signoff/adtally.toml bus_release --schematic --at temp=-40,25,125`), and the ff point from `python -m adtally.busstudy release`, because sign-off has no ff corner.

| Corner | Released, Q at 0 (nA) | Released, Q at VDD (nA) | Keeper sinks (uA) | Keeper sources (uA) | Ratio |
|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | 0.032 | 0.018 | 10.7 | 14.7 | 0.003 |
| tt, 1.20 V, 125 C | 1.74 | 1.08 | 7.37 | 12.2 | 0.24 |
| ss, 1.08 V, 125 C | 0.53 | 0.22 | 5.28 | 7.72 | 0.10 |
| ff, 1.32 V, 125 C | 7.86 | 4.69 | 9.36 | 17.9 | 0.86 |

The ff point is the tight one. Most of the current into a line held at 0 leaks through MP1, the top of the pull-up completion path: with MP1 cut to 0.15 um it falls from 7.9 nA to 2.0 nA at ff, 125 C, but that would also weaken the rise of the line. A stronger keeper would hold more but would also slow every write through the line's 7.25 kohm.

## Column-bus load

The bench load is the 20-section RC ladder that `adtally bus` writes from the technology LEF's Metal2 figures for a 0.20 um line over N pixels at the template's 55 um pitch. The pixel farthest from the foot drives. Every other pixel is a released `adtally_bnlatch_1` holding the opposite value, lumped per ladder node with a multiplier, and `adtally_buskeep_1` sits at the foot. The decks hold the ladder in a generated block, which `adtally bus --update benches/*.sp` renews.

| Pixels | Line length (um) | Line R (ohm) | Line C (pF) |
|---|---|---|---|
| 16 | 880 | 453 | 0.082 |
| 64 | 3520 | 1813 | 0.327 |
| 256 | 14080 | 7251 | 1.310 |

The released drivers add more than the line itself (see the last column of the driver table): about 9 fF each for `adtally_bnlatch_1` on the schematic netlists, so 2.3 pF at 256 pixels.

## Sign-off benches on the schematic

These rows of `signoff/adtally.toml` are met on the schematic at tt and ss, each at -40 C, 25 C and 125 C. The worst figures come from `signoff sim signoff/adtally.toml BENCH --schematic --at temp=-40,25,125`. Every `signoff run` now runs them on the extracted netlists, whose figures are in `doc/bnlatch_layout.md`.

| Row | Bench | What must hold | Worst on the schematic |
|---|---|---|---|
| `bnlatch_write_50f` | `benches/bnlatch_write.sp` | 1 over 0 and 0 over 1 into 50 fF and a keeper, Q and the keeper's inner node within 10 % of the rails, also 20 ns after release | 0.001 % (tt, 125 C) |
| `bnlatch_write_bus` | `benches/bnlatch_write.sp` | the same from the far pixel of the 256-pixel line, Q, the foot and the keeper's inner node | 0.37 % (ss, 125 C) |
| `bus_hold` | `benches/bnlatch_write.sp` | the 256-pixel line 20 ns after release, against 255 released pixels | 0.31 % (tt, 125 C) |
| `bus_sharing_16` | `benches/bus_sharing.sp` | each pixel of a 16-pixel line read in turn against 15 holding the opposite value, the foot after each read and after the next data change | 2.2 % (ss, 125 C) |
| `bus_release` | `benches/bus_release.sp` | the release rule above, at 125 C | 0.24 |

The writes of the 256-pixel line give the stretch rows `bus_rise`, `bus_fall` and `bus_supply` over the six conditions: 39.3 ns to 55.9 ns from CLK to 90 % at the foot, 33.6 ns to 45.5 ns to 10 %, and 24.1 uA to 29.2 uA of mean supply current over the two 100 ns writes.

## Driver table

The study drives the same ladder from the far pixel with three drivers: `adtally_bnlatch_1`, a doubled n-C2MOS three-state driver (`benches/study/adtally_c2mos_bus.cdl`) whose D gates are as wide as the BiCMOS cell's (2.36 um) and whose output stack uses the same MOS devices as the BiCMOS completion paths, and sg13g2_dlhq_1 followed by sg13g2_ebufn_2, enabled through sg13g2_inv_1 while CLK is high. The released pixels are the same driver, so each line carries its own driver's released capacitance. For each driver, line length, corner and temperature the study measures:

| Column | Definition |
|---|---|
| Swing at the foot | level after writing 1 less level after writing 0, at the end of each write (10 ns, 30 ns and 100 ns for 16, 64 and 256 pixels) |
| Rise to 90 %, fall to 10 % | from CLK at 50 % to the foot at the stated level; a line that never gets there within the write has no figure and stops the study |
| Write current | mean supply current of the line with all its drivers and the keeper over the two writes |
| Highest toggle rate | D toggled with CLK high, the foot passing the stated levels in every half period after the first cycle; the period is bisected five times between twice and half the sum of the two delays |
| Current at that rate | mean supply current while toggling at the highest rate |
| Released Q | charge into Q of one released driver swept from 10 % to 90 % of VDD, over that swing, averaged after writing 0 and after writing 1 |

The whole table, 54 points in 432 runs, is `doc/bicmos_driver_table.md`, written by `python -m adtally.busstudy table --out build/busstudy --workers 7 --markdown doc/bicmos_driver_table.md` in 37 minutes on 7 workers. It is measured on the schematic netlists; after extraction every released driver loads the line with more capacitance, so the drawn driver's line is slower, draws more current and toggles more slowly than the table gives. At tt, 25 C it gives:

| Pixels | Driver | Rise to 90 % (ns) | Fall to 10 % (ns) | Highest toggle rate (MHz) | Write current (uA) | Released Q (fF) |
|---|---|---|---|---|---|---|
| 16 | adtally_bnlatch_1 | 1.87 | 1.22 | 250 | 17.1 | 9.02 |
| 16 | doubled n-C2MOS | 1.16 | 0.871 | 414 | 10.5 | 2.93 |
| 16 | sg13g2_dlhq_1 with sg13g2_ebufn_2 | 1.22 | 0.957 | 386 | 14.2 | 4.93 |
| 256 | adtally_bnlatch_1 | 40.1 | 34.9 | 12.2 | 27.4 | 9.02 |
| 256 | doubled n-C2MOS | 22.9 | 19.9 | 21.5 | 15.4 | 2.93 |
| 256 | sg13g2_dlhq_1 with sg13g2_ebufn_2 | 24.8 | 23.7 | 19.8 | 19.0 | 4.93 |

At ss, 1.08 V, -40 C and 256 pixels the three give 53.7, 30.5 and 30.5 ns to 90 % and 8.93, 15.7 and 16.3 MHz. Every driver reaches the stated levels at every point of the table.

Two figures were checked against a second simulation. The 16-pixel write at tt, 25 C gives 1.869 ns rise, 1.219 ns fall and 17.13 uA at the study's 50 ps step, and 1.869 ns, 1.214 ns and 17.16 uA at 5 ps (`tests/test_busstudy.py`). The 256-pixel rise at tt, 25 C is 40.07 ns in the study and 40.07 ns in the sign-off row `bus_rise` run on the schematic, which comes from its own deck through `signoff`.

## Does BiCMOS pay at 1.2 V

No. At every point of the table, 16 to 256 pixels, tt and ss, -40 C to 125 C, `adtally_bnlatch_1` is the slowest of the three drivers on both edges, reaches the lowest toggle rate and draws the most current. At 256 pixels and tt, 25 C it needs 40.1 ns to bring the foot to 90 %, against 22.9 ns for the CMOS driver built from the same MOS devices.

Two effects add up. First, at 1.2 V the bipolar pair covers only the first part of each edge (Q1 stops at 0.44 V and Q2 at 0.77 V at tt), so the MOS paths carry most of the swing, through the same devices in both designs. Second, on the schematic netlists every released BiCMOS driver loads the line with about 9 fF, against 2.9 fF for the CMOS driver. Half of it is the two npn13G2 on Q: without them the released load at tt, 25 C falls from 9.02 fF to 4.56 fF (`python -m adtally.busstudy bipolar`), and MP8, MN7 and the base node B1 add the rest of the difference. On a 256-pixel line that is 2.3 pF of released drivers beside 1.31 pF of wire, 3.6 pF in all against 2.1 pF for the CMOS driver's line. The kit's latch with its three-state buffer lands close to the CMOS driver, within about 10 % on the toggle rate at every point.

The paper found its BiCMOS stage faster than CMOS for fan-outs above 2 and down to 1.5 V ("A true single-phase clock BiCMOS latch", section 2 B, Circuit performance). At 1.2 V, one base-emitter voltage is about two thirds of the supply, and the driver's own released capacitance is the load, so neither condition holds for a shared column line.

## Emitter budget and area

The kit recommends at most 4,000 npn13G2 emitters per chip (rule npn13G2.bR, read from the kit's DRC deck by `adtally.emitters.budget`). `adtally_bnlatch_1` has two, so a chip holds at most 2,000 drivers, as `adtally emitters cells/adtally_bnlatch_1.cdl` prints. With one driver per counter bit, that is 250 pixels of 8 bits, less than one 256-pixel column.

The kit's npn13G2 PCell at its defaults is 6.70 x 7.11 um (`python -m adtally.busstudy npn`), so the two transistors alone take 95.3 um2, three times a 30.6 um2 flip-flop of this library. Medipix3, in a 0.13 um process, fits 24 counter bits and their logic in 52 um by 21 um, about 45 um2 per bit ("Design Considerations for Area-Constrained In-Pixel Photon Counting in Medipix3", Summary). One BiCMOS driver per bit therefore costs more than twice a whole Medipix3 bit.

The driver a user should take is a CMOS three-state driver such as the doubled n-C2MOS stage of this study. It is faster and needs no emitters, and at about half a micrometre of row per transistor its 10 transistors take about 17 um2, an estimate for a driver that is not laid out. `adtally_bnlatch_1` as drawn is a block of 314.5 um2 with its two npn13G2. Put one driver per bit where a matrix can carry eight lines per column, or one per pixel behind a bit select where it cannot. One BiCMOS driver per column at the foot gains nothing, because the line inside the column still needs a driver in every pixel. The specification still names `adtally_bnlatch_1` as the column-bus driver, so it is built and signed off as specified, and this study is the evidence for changing that choice.

## Rerunning the study

`make study` runs the driver table (about 4 CPU-hours, spread over the cores), the bipolar levels and the PCell size. It writes `doc/bicmos_driver_table.md`, which is generated and must not be edited. The sign-off rows run in every `signoff run`. The 16-pixel write at tt, 25 C is repeated at a ten times finer step (5 ps) in `tests/test_busstudy.py`, and the two agree within 0.4 %.
