# BiCMOS N latch layout

`adtally_bnlatch_1` is a block (LEF `CLASS BLOCK`), 65 sites wide and three rows high: 31.20 x 10.08 um, 314.5 um2. Its recipe is `src/adtally/cells/adtally_bnlatch_1.py`, and it is drawn from `cells/adtally_bnlatch_1.cdl` on the klayout.db path. The 24 MOS devices stand in one row of gate columns on the left, and the two npn13G2 on the right. The block holds 2 npn13G2 emitters, so the kit's recommended 4,000 per chip (rule npn13G2.bR) allow 2,000 of them, as `adtally emitters cells/adtally_bnlatch_1.cdl` prints.

## Floorplan

The NMOS hang below a routing channel of nine Metal2 tracks (y = 2.94 um to 6.30 um, on the template's Metal1 grid), and the PMOS stand above it in an NWell that an N+ tie under the VDD rail holds. Each routed net runs along a track, or a stretch of one, and every device terminal reaches it on a Metal1 line in its own column, so no two Metal1 lines cross. Gate columns are 0.84 um apart, except beside Q's column, where the gates stand Cnt_f from Q's contacts (MN7 0.03 um farther, to keep Gat_d from MND2's wider strip) and their poly jogs back to pads on the column pitch. MPU is drawn as two fingers of 1.25 um on either side of that column, and the recipe checks that every device of the schematic is drawn once on the nets that the schematic gives it.

Both npn13G2 come from the kit's PCell library (SG13_dev) at their defaults and are flattened into the block with their pins and texts, because the kit's DRC deck knows the transistor by its `npn13G2` text and its emitter pin. Q1 (the pull-up) sits beside the MOS devices. Q2 stands beyond it, turned a quarter turn counterclockwise so that its collector strip faces Q1's emitter, and the two share one side of their substrate ring. Contacts along the bottom of the ring and up both of Q2's sides tie it to VSS, and a P+ tie under the VSS rail ties the substrate under the NMOS.

Q is kept small, because every released latch on a column line adds its Q to the line. MND2, MN7 and both MPU fingers share one short diffusion column, which a single Metal1 line joins across the channel. One Metal2 line at y = 7.14 um, above the channel's tracks, joins that column and MP8's drain and drops onto Q1's emitter, and a second runs from that emitter straight across to Q2's collector. The netlist of `signoff extract` gives Q 3.3 fF of wiring.

## Pins

| Pin | Layer | Where (um) | Metal2 access on the grid |
|---|---|---|---|
| D | Metal1 | x 0.575 to 1.825, on y = 4.62 | x = 0.72 and 1.20 |
| CLK | Metal1 | x 0.575 to 1.825, on y = 5.46 | x = 0.72 and 1.20 |
| Q | Metal1 and Metal2 | MP8's drain at x = 15.60, y 6.54 to 7.285, and Q's Metal2 | (15.60, 6.72) and (15.60, 7.14) |
| VDD | Metal1 | rail at y 8.52 to 8.78, x 0.31 to 30.89 | |
| VSS | Metal1 | rail at y 0.58 to 0.84, x 0.31 to 30.89 | |

OpenROAD's pin access (`python -m adtally.pinaccess lef/adtally_bnlatch_1.lef`) finds 3 on-grid points each for D and CLK and 10 for Q, upright and flipped.

## Placing the block

Place the block's origin on a multiple of 0.48 um in x and of 3.36 um in y, so its pins stay on the block's tracks. Its own wells, implants and diffusions keep the kit's spacings to what a row cell or fill draws at the block's edge, and its left and right sides carry the NWell bands of the rows beside it (0.62 um wide), so a neighbour's P+ Activ 0.195 um from its edge keeps its 0.31 um of NWell (rule NW.c). Those bands follow rows that start upright at the block's bottom edge. Place the block upright where the row at its bottom is upright (VSS at the bottom), and flipped about x where it is flipped. The bands on the left side join the block's own well, and those on the right join the rows' wells once the rows are placed.

`python -m adtally.neighbours` places the block both ways, with row cells against each side and rows of fill, taps and cells above and below, and runs the kit's DRC deck on the result. At 747f6f8 it found no violation.

## Benches after extraction

The bus rows of `signoff/adtally.toml` run on the netlists that `signoff extract` writes, for the latch and the keeper both. The worst figures below come from `signoff sim signoff/adtally.toml BENCH --corner tt` and `--corner ss` at 747f6f8, each at -40 C, 25 C and 125 C.

| Row | Limit | tt | ss |
|---|---|---|---|
| `bnlatch_write_50f` | 10 % | 0.001 % | 0.0004 % |
| `bnlatch_write_bus` | 10 % | 0.26 % | 0.38 % |
| `bus_hold` | 10 % | 0.35 % | 0.38 % |
| `bus_sharing_16` | 10 % | 0.59 % | 8.99 % (25 C) |
| `bus_release` | 1 | 0.24 | 0.10 |

This document gives no rise or fall time of the 256-pixel line after extraction. The driver table measured on the extracted netlists is not built yet and stands in `signoff/pending` as `plan:bench:driver_table`.

`bus_sharing_16` is the row with the least margin. It reads each pixel of the 16-pixel line 3.9 ns after that pixel's CLK rises, against 15 released latches that each add their Q to the line. Earlier drawings of this block missed it at ss and 25 C: with Q's diffusion at the full column pitch and 3.5 fF of Q wiring the row read 11.2 % (at 01e2ebb), and with the wiring cut to 3.3 fF it read 10.6 % (at 22494a0). Halving Q's diffusion brought it to 8.99 %, with ideal 30 ps edges on CLK and D; with CLK driven through a kit buffer the same read misses 10 % at ss and 25 C.
