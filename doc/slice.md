# Counter slice and routed block

The counter slice is one pixel's 8-bit ripple counter: eight `adtally_tbit_1`, one per row, with Q_N of bit k on CLK of bit k+1 and RESET_B shared. Each row holds a tap, the bit and a tap, and every other row is flipped about x, so neighbouring rows share a rail. The slice sits at the bottom of the test block `adtally_block`, whose netlist (`block/adtally_block.v`) adds one instance of each other logic row cell on block pins of its own.

You build the block with:

    make block

The target draws the cells if needed and then, through `block/route.sh`, writes the placement (`python -m adtally.block`) and the template's tracks (`adtally template --tracks --top-layer Metal4`), runs OpenROAD on `block/flow.tcl` with two threads, and merges the routed DEF with the cells' GDS (`block/merge.py`). It leaves `adtally_block.odb`, `adtally_block.def` and `adtally_block.gds` in `build/block/`. Sign-off judges the block with `signoff run signoff/adtally.toml --only routed`.

## Placement

| Item | Value |
|---|---|
| Site | `adtally_site`, 0.48 x 3.36 um |
| Core origin | (3.36, 3.36) um, on both the Metal1 and the Metal2 grid |
| Rows | 8 slice rows (bit 0 at the bottom), then one row with `inverter`, `flop` and `keeper` |
| Row contents | a tap at each end, the cells packed from the left, `adtally_fill_1` in every gap |
| Tracks | Metal1 and Metal3 at y = 0.42 j, Metal2 and Metal4 at x = 0.24 + 0.48 i |
| Signal routing | Metal2 to Metal4 |
| Power | Metal1 followpins on the rails, joined by one 0.26 um Metal2 strap each for VDD and VSS on the two tracks of the left tap column, which are the VDD and VSS block pins |
| Block pins | Q[7:0] on Metal2 tracks at the top edge, every other signal pin on Metal2 tracks at the bottom edge |

`python -m adtally.block` refuses a slice with more rows than the template's rows per pixel (16 at the default 55 um pitch), a pattern that names a cell the netlist lacks, a netlist cell that the pattern does not place, and a row whose taps would be more than 40 um apart. After filling, the flow counts the empty sites of each row from the database, prints them, and stops if any is left. After the power grid is built, it checks that every rail has a via of its own supply to a strap. LVS alone would pass a VSS rail left off its strap, because the substrate ties join every VSS rail. The flow also stops on any OpenROAD error and on any violation in the detailed router's report. The database and the DEF are written under temporary names and renamed only at the end, and the outputs of an earlier run are deleted first, so a failed run leaves none.

## Slice alone

`make slice` places and routes the slice on its own with the same scripts as the block, from the netlist `block/adtally_slice.v`, and merges it into `build/slice/adtally_slice.gds`. Its pins are CLK and RESET_B at the bottom edge and Q0 to Q7 at the top, all on Metal2 tracks. Sign-off lists it as the block `adtally_slice` (`row = false`) with the hierarchical schematic `cells/adtally_slice.cdl`, eight `adtally_tbit_1` chained Q_N to CLK. The taps are left out of the schematic, because their ties are only wires to LVS. The schematic holds 224 transistors (8 x 28), and `signoff extract signoff/adtally.toml adtally_slice` writes the slice's netlist with the wiring capacitance. The slice has no LEF of its own yet, because nothing places it as a macro.

The figures below come from `make slice` at commit 746f738.

| Item | Value |
|---|---|
| Die | 18.24 x 33.60 um, the core with a 3.36 um margin on every side |
| Core | 11.52 x 26.88 um, 8 rows of 24 sites (tap, bit, tap) |
| Detailed routing | 5.9 s wall on two threads, 0 violations after 3 iterations (13 after the first) |
| Whole route step of `make slice` | 6.6 s wall, 10.3 s CPU |

## Counting sequence

The counting bench drives the extracted slice in ngspice with 264 CLK pulses and samples Q0 to Q7 0.5 ns before each rising edge. The pulses have a 5 ns period and 50 ps edges, and each Q carries 2 fF. RESET_B is low at power-up. Because Q_N of each bit clocks the next, the slice counts up, so the count reaches 11111111 after pulse 255. RESET_B is then asserted for 5 ns while CLK is low, which clears every bit from 1, and nine more pulses follow. There are 266 samples, one before the first pulse, one after each pulse and one after the reset.

Icarus runs the Verilog models (`block/adtally_slice.v` with `verilog/adtally_tbit_1.v`, specify delays on) on the same CLK and RESET_B, switched at the 50 % points of the ngspice edges, and prints the count at the same times. A level above 90 % of the supply reads 1 and one below 10 % reads 0. Anything between is undecided and counts as wrong. The sign-off rows `counting_tt` (tt, 25 C) and `counting_ss` (ss at -40 C and 125 C) allow no sample that differs from Icarus or from the binary count upward. The deck `benches/counting.sp` is written by `python -m adtally.counting --deck benches/counting.sp`, and the comparison runs after each ngspice run as the bench's post script.

| Condition | Samples unlike Icarus or the count | CPU time of the run |
|---|---|---|
| tt, 25 C | 0 of 266 | 136 s |
| ss, -40 C | 0 of 266 | about 125 s |
| ss, 125 C | 0 of 266 | about 125 s |

These figures come from `signoff sim signoff/adtally.toml counting --corner tt` and `--corner ss --at temp=-40,125` on the deck of 0ccad4b, and the whole `signoff run` of `.ci/run` at 1d69bfd found no wrong sample at any of the three either. Each run takes about 17,600 time points, because the deck holds the step at 0.1 ns or less. A 0.5 ns limit took half the points but counted wrongly at ss and -40 C (248 of 266 samples wrong), and it stopped with "timestep too small" at ss and 125 C, so do not raise it. The ss, -40 C run was repeated outside sign-off with a 25 ps limit on the same netlist. It gave the same count in every sample, and every sampled level within 0.82 mV of the 0.1 ns run.

Two faults are planted in copies of the project, and each must fail `counting_tt`. `tests/faults/slice_bit5_clk_open.patch` makes `block/route.sh` route the slice from a copy of its netlist in which bit 5's CLK is unconnected, and `tests/faults/slice_bit0_reset_open.patch` does the same to bit 0's RESET_B. The routed slice then draws no wire to the pin, so its gates float, while the schematic and the Verilog models that Icarus runs stay as they are. With bit 5's CLK open, 224 of the 266 samples were wrong. With bit 0's RESET_B open, 10 were, which are the sample after the reset at 11111111 and the nine after it, because bit 0 stays at 1 (`signoff sim signoff/adtally.toml counting --corner tt` in a patched copy of 9dbac5c, and the faults check of `.ci/run` at 1d69bfd gave the same counts).

In the whole `signoff run` of `.ci/run` at 1d69bfd each slice fault took 177 s, and the three counting runs 209 s to 267 s each, against 125 s to 136 s alone, because every core was busy. Note that `signoff run --only faults` has no spec results to compare with, so it first runs every spec row of the library one at a time as its clean baseline, which took 1438 s of wall time and 27 CPU-minutes at 0ccad4b.

## Slice area

The adtally row is the core of `make slice` at commit 746f738. The kit's figures are the areas in its typical Liberty. The kit has no tap cell, so its slice is eight sg13g2_dfrbp_1 with eight sg13g2_inv_1 in its 3.78 um rows.

| Slice | Row | Row width | Height of 8 rows | Area of 8 rows |
|---|---|---|---|---|
| adtally, `adtally_tbit_1` of 20 sites | tap, bit, tap (24 sites) | 11.52 um | 26.88 um | 309.66 um2 |
| kit, sg13g2_dfrbp_1 and sg13g2_inv_1 | 52.6176 um2 and 5.4432 um2 | 15.36 um | 30.24 um | 464.49 um2 |

The slice fits the default 55 um pitch. It takes 8 of the 16 rows (26.88 um of the 53.76 um that 16 rows take) and 11.52 um of the 55 um width, which leaves 8 rows for the hit-capture latch, its clear buffers and the bus drivers.

## Toggle bit area

`adtally_tbit_1` is 20 sites wide (9.60 x 3.36 um), 32.26 um2 inside its outline, against the 29.0 um2 of the locked row `tbit_area`, which allows 17 sites (27.42 um2). Sign-off judges that row at the cell's GDS bounding box, which also holds the NWell 0.31 um above the VDD edge and the half of the VSS rail below the row, so the row reads 36.48 um2 for this cell and would read 31.0 um2 for a 17-site one. A cell that the bounding box passes must be 15 sites or fewer. The row stays open in `signoff/pending`.

The cell draws its 28 devices in the flip-flop's column order, in 16 gate columns at the contacted pitch of 0.51 um, with the feedback from Q_N to the first stage on Metal2 along the second Metal1 track. The NMOS devices lie in three diffusion strips and the PMOS devices in four, the last of which holds only MP12 and MP13. The PMOS row therefore spans 17 contacted pitches (14 devices and 3 breaks), which with the pSD margin of 0.18 um to each cell edge (rule pSD.c) take 9.33 um, more than the 9.12 um of 19 sites. The QI inverter (MP14, MN14) costs that site, because without its column the same order spans 16 pitches and takes 8.82 um.

A 17-site cell is 8.16 um wide, which leaves room for 14 contacted pitches with the same margins. The 14 PMOS devices need at least three strips, because six of their nets (XX, YY, Z, QI, Q and Q_N) end an odd number of devices, and therefore at least 16 pitches (8.82 um). Placing MP1 with MP2 and MP10 with MP11 at the uncontacted poly pitch of 0.31 um saves only 0.40 um of the 0.66 um needed. A 17-site cell must therefore also drop PMOS devices, for example by sharing keepers between nodes.

## Routed block

The figures below come from `make block` at commit 746f738. The keeper (`adtally_buskeep_1`) sits beside the flip-flop, on a block pin of its own (`KEEP_Z`).

| Item | Value |
|---|---|
| Die | 21.60 x 36.96 um (798.3 um2) |
| Core | 14.88 x 30.24 um, 9 rows of 31 sites |
| Instances | 11 cells, 18 taps and 56 fills |
| Empty sites after filling | 0 in every row |
| Rails with a via to their strap | 10 of 10 |
| Detailed routing | 10.2 s wall, 0 violations after 6 iterations (15 after the first) |
| Whole route step of `make block` | 10.6 s wall, 16.7 s CPU |

The block's netlist holds 258 transistors: eight toggle bits and the flip-flop at 28 each, the keeper at 4 and the inverter at 2. `signoff run signoff/adtally.toml` at a2bdfb7 passed all 8 items of the routed check on this block, so the block places every row cell as now drawn and its merged GDS passes DRC and LVS.

## Carry wires

Each bit's Q_N drives the next bit's CLK through a routed wire. `python -m adtally.wires`, run by `make block` after OpenRCX has extracted the block with the kit platform's rules, lists the load of each wire beside its routed length times the technology LEF's capacitance per um. The run of `make block` at 746f738 gave:

| Net | Length (um) | LEF estimate (fF) | OpenRCX (fF) |
|---|---|---|---|
| q_n[0] | 7.26 | 0.67 | 1.21 |
| q_n[1] | 1.74 | 0.16 | 0.23 |
| q_n[2] | 7.74 | 0.71 | 0.84 |
| q_n[3] | 1.26 | 0.12 | 0.14 |
| q_n[4] | 8.58 | 0.79 | 1.36 |
| q_n[5] | 1.26 | 0.12 | 0.14 |
| q_n[6] | 9.42 | 0.88 | 1.08 |

OpenRCX adds the coupling to the neighbouring wires, which the LEF estimate leaves out, so it reads up to 82 % higher. The coupling is largest on q_n[0], which runs beside the flip-flop's D (0.47 fF), and on q_n[4], which runs beside RESET_B (0.52 fF). The largest carry wire, 1.36 fF on q_n[4], is well under the 5 fF of wire that the toggle bit's datasheet assumes when it gives Q_N's transition into the next bit (111 ps at most at tt and 172 ps at ss, against the CLK max_transition of 1.263 ns).
