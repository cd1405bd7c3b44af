# Counter slice and routed block

The counter slice is one pixel's 8-bit ripple counter: eight `adtally_tbit_1`, one per row, with Q_N of bit k on CLK of bit k+1 and RESET_B shared. Each row holds a tap, the bit and a tap, and every other row is flipped about x, so neighbouring rows share a rail. The slice sits at the bottom of the test block `adtally_block`, whose netlist (`block/adtally_block.v`) adds one instance of each other logic row cell on block pins of its own.

You build the block with:

    make block

The target draws the cells if needed, writes the placement (`python -m adtally.block`) and the template's tracks (`adtally template --tracks --top-layer Metal4`), runs OpenROAD on `block/flow.tcl` with two threads, and merges the routed DEF with the cells' GDS (`block/merge.py`). It leaves `adtally_block.odb`, `adtally_block.def` and `adtally_block.gds` in `build/block/`. Sign-off judges the block with `signoff run signoff/adtally.toml --only routed`.

## Placement

| Item | Value |
|---|---|
| Site | `adtally_site`, 0.48 x 3.36 um |
| Core origin | (3.36, 3.36) um, on both the Metal1 and the Metal2 grid |
| Rows | 8 slice rows (bit 0 at the bottom), then one row with `inverter` and `flop` |
| Row contents | a tap at each end, the cells packed from the left, `adtally_fill_1` in every gap |
| Tracks | Metal1 and Metal3 at y = 0.42 j, Metal2 and Metal4 at x = 0.24 + 0.48 i |
| Signal routing | Metal2 to Metal4 |
| Power | Metal1 followpins on the rails, joined by one 0.26 um Metal2 strap each for VDD and VSS on the two tracks of the left tap column, which are the VDD and VSS block pins |
| Block pins | Q[7:0] on Metal2 tracks at the top edge, every other signal pin on Metal2 tracks at the bottom edge |

`python -m adtally.block` refuses a slice with more rows than the template's rows per pixel (16 at the default 55 um pitch), a pattern that names a cell the netlist lacks, a netlist cell that the pattern does not place, and a row whose taps would be more than 40 um apart. After filling, the flow counts the empty sites of each row from the database, prints them, and stops if any is left. After the power grid is built, it checks that every rail has a via of its own supply to a strap. LVS alone would pass a VSS rail left off its strap, because the substrate ties join every VSS rail. The flow also stops on any OpenROAD error and on any violation in the detailed router's report. The database and the DEF are written under temporary names and renamed only at the end, and the outputs of an earlier run are deleted first, so a failed run leaves none.

## Slice area

The kit's figures are the areas in its typical Liberty. The kit has no tap cell, so its slice is eight sg13g2_dfrbp_1 with eight sg13g2_inv_1 in its 3.78 um rows.

| Slice | Row | Row width | Height of 8 rows | Area of 8 rows |
|---|---|---|---|---|
| adtally, stand-in toggle bit of 19 sites | tap, bit, tap (23 sites) | 11.04 um | 26.88 um | 296.76 um2 |
| adtally, toggle bit of 21 sites | tap, bit, tap (25 sites) | 12.00 um | 26.88 um | 322.56 um2 |
| kit, sg13g2_dfrbp_1 and sg13g2_inv_1 | 52.6176 um2 and 5.4432 um2 | 15.36 um | 30.24 um | 464.49 um2 |

The slice fits the default 55 um pitch. It takes 8 of the 16 rows (26.88 um of the 53.76 um that 16 rows take) and at most 12 um of the 55 um width, which leaves 8 rows for the hit-capture latch, its clear buffers and the bus drivers.

## Routed block

The figures below come from `make block` at commit 8a3a40c on branch `block`. The toggle bit's layout was not built yet, so that run used a stand-in made in `build/` only: the flip-flop's GDS and LEF renamed to `adtally_tbit_1`, with D turned into an obstruction in the LEF and its label removed. The real cell replaces it in `build/lef` and `build/gds` with no change to the scripts, and will change the block's width by up to 2 sites and its routing. Two runs gave the same DEF.

| Item | Value |
|---|---|
| Die | 19.20 x 36.96 um (709.6 um2) |
| Core | 12.48 x 30.24 um, 9 rows of 26 sites |
| Instances | 10 cells, 18 taps and 24 fills |
| Empty sites after filling | 0 in every row |
| Rails with a via to their strap | 10 of 10 |
| Detailed routing | 8.0 s wall, 0 violations after 6 iterations (12 after the first) |
| Whole `make block` | 9.3 s wall, 13.2 s CPU |

Run at the same commit, `signoff run signoff/adtally.toml --only routed -v` found no DRC violation in the merged GDS and judged the placed flip-flop, inverter, tap and fill as now drawn. Its LVS item stays open until `adtally_tbit_1` is listed in the library's cells. A copy of the configuration that lists the stand-in with its own schematic (the flip-flop's with D left as an inner net) passed LVS of the block, with 236 devices matched. The check also reports `adtally_buskeep_1`, which has a schematic but no layout yet, so the block cannot place it.
