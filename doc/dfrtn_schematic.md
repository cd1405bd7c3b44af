# adtally_dfrtn_1 schematic

`adtally_dfrtn_1` is a positive-edge D flip-flop with an asynchronous low-true reset, built from the split-output TSPC flip-flop of the TSPC lecture notes ("D flip-flops from TSPC latches", page 153) with the reset of pages 154 and 155. It has 28 transistors and one clock pin. Q and Q_N come from static inverters, and every node that would float while the clock is stopped has a keeper. The schematic is `cells/adtally_dfrtn_1.cdl`.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | D is taken on the rising edge |
| D | input | data |
| RESET_B | input | clears Q to 0 while low, at either clock level |
| Q | output | stored value |
| Q_N | output | inverse of Q |

## Stages

The first stage is a p-type latch that is transparent while CLK is low. MP1 (gate D) and MP2 (gate CLK) pull XX up through the node X, and MN1 (gate D) pulls XX down, so XX follows the inverse of D while CLK is low. MN2, gated by Y, sits in series with MN1. Y is precharged high while CLK is low, so it does not disturb the stage then. After a 0 has been taken, Y is low, MN2 is off, and a rising D can no longer pull XX down while CLK is high.

The second stage gives two outputs. Y is the NAND of CLK and XX: MP5 precharges it while CLK is low, MP6 holds it high while XX is low, and MN6 with MN7 discharge it when CLK rises with XX high. YY is the full-swing inverse of XX, from MP7 and MN7. YY is the split output of this stage: it already holds the new value before the rising edge, so the third stage never sees the precharged Y fall at the edge, and Z does not glitch.

The third stage writes Z, the inverse of the stored value, while CLK is high. MP8 pulls Z up when Y falls, and MN8 with MN9 pull it down when CLK rises with YY high. QI, the inverse of Z from MP14 and MN14, is a copy of the stored value that only the cell loads. It gates the keepers of Z and drives Q_N (MP13, MN13). Q is a second inverse of Z (MP12, MN12), so a load on Q never reaches Z, QI or Q_N. A clock or reset pulse of the Liberty's width therefore leaves Z written and held at any load that the Liberty allows on Q, and CLK to Q_N does not depend on that load.

## Why the first stage is full-swing

In the split-output flip-flop of the lecture notes, X drives the PMOS of the second stage. X is pulled low only through the clock PMOS MP2, so it stops near the PMOS threshold. At ss, 1.08 V and -40 C that leaves the second stage too little gate drive to capture a 1. The study deck `benches/split_study.sp` builds that flip-flop without reset or keepers and sweeps its sizes. The table below is the output of `python -m adtally.splitstudy`, less its column of Q before the edge, which is 0.000 V at every point.

| Corner | VDD (V) | Temp (C) | MPA W (um) | MP2 W (um) | Low phase (ns) | X min (V) | Y at edge (V) | YY max after edge (V) | Q at edge + 1.9 ns (V) | Captured 1 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.08 | -40 | 0.55 | 0.55 | 2 | 0.551 | 0.148 | 0.169 | 0.000 | no |
| ss | 1.08 | -40 | 0.55 | 1.1 | 2 | 0.534 | 0.360 | 0.284 | 0.000 | no |
| ss | 1.08 | -40 | 1.1 | 0.55 | 2 | 0.571 | 0.249 | 0.234 | 0.000 | no |
| ss | 1.08 | -40 | 1.1 | 1.1 | 2 | 0.553 | 0.512 | 0.389 | 0.000 | no |
| ss | 1.08 | -40 | 2.2 | 0.55 | 2 | 0.588 | 0.233 | 0.250 | 0.000 | no |
| ss | 1.08 | -40 | 2.2 | 1.1 | 2 | 0.570 | 0.513 | 0.429 | 0.000 | no |
| ss | 1.08 | -40 | 2.2 | 0.55 | 10 | 0.522 | 1.080 | 0.562 | 0.000 | no |
| ss | 1.08 | -40 | 2.2 | 1.1 | 10 | 0.493 | 1.080 | 0.560 | 0.000 | no |
| tt | 1.2 | 25 | 0.55 | 0.55 | 2 | 0.425 | 1.200 | 0.779 | 1.200 | yes |

MPA is the second-stage PMOS gated by X. No size in the sweep captures a 1 at ss -40 C. A wider MPA loads X and leaves it higher, and even a 10 ns low phase, which brings Y to the rail, fails, because YY is charged only through an NMOS and stops near 0.56 V, too low to discharge Z. As a cross-check, `benches/split_threshold.sp` finds the level at which MP2 alone passes 100 nA x W/L at ss -40 C: 0.599 V, just above the 0.551 V that X reaches in 2 ns. `tests/test_split_study.py` repeats this comparison.

The split-output stage therefore cannot be sized to work at ss -40 C. In `adtally_dfrtn_1` the second stage takes only XX, which is full-swing, and Y is precharged by the clock. X remains the node between MP1 and MP2 and drives no gate. YY gets its own pull-up (MP7), so it is full-swing as well.

## Keepers

Every node that can float while the clock is stopped, for either stored value, is held. A keeper is off whenever a device of its own stage drives the node the other way, either through a clock device or through the same data signal as that driver.

| Node | Floats when | Held by | Off while |
|---|---|---|---|
| XX high | CLK high, 0 stored, D high | MP3 (gate Y) | Y is high, that is while MN1 and MN2 can conduct |
| XX low | CLK high, 1 stored, D low | MN3 (CLK) with MN4 (YY) | CLK is low, when MP1 and MP2 drive XX |
| Y high | CLK high, 1 stored | MP6 (gate XX) | XX is high, that is while MN6 and MN7 can conduct |
| Y low | CLK high, 0 stored | driven by MN6 and MN7 while XX is held high | |
| YY | never | static inverter of XX (MP7, MN7) | |
| Z high | CLK low, 0 stored | MP10 (QI) with MP11 (CLK) | CLK is high, when MN8 and MN9 can conduct |
| Z low | CLK low, 1 stored | MN10 (QI) with MN11 (Y) | Y is low, that is while MP8 conducts |
| QI, Q, Q_N | never | static inverters | |

X, and the nodes inside the series stacks (between MN1 and MN2, MN3 and MN4, MN8 and MN9, MN10 and MN11, MP10 and MP11), drive no gate, so they are not held.

## Reset

RESET_B low turns on MP4, which pulls XX high, and turns off MN5, which cuts the pull-down of MN1 and MN2. With CLK high, XX high makes Y and YY low, and MP8 pulls Z high. With CLK low, MP9 pulls Z high directly. Q is then 0 and Q_N is 1. Released while CLK is high, the flip-flop stays cleared, because Y is low and MN2 keeps a rising D from pulling XX down. The next rising edge takes D.

Two keepers hold the other value while RESET_B falls, and the reset devices overdrive them: MN3 with MN4 against MP4 (CLK high, 1 stored), and MN10 with MN11 against MP9 (CLK low, 1 stored). The keeper is a stack of two devices and turns off once its node crosses, so the reset wins by ratio. At ss, 1.08 V and -40 C, with CLK high and 1 stored, XX crosses mid-rail 137 ps after RESET_B falls and Q 434 ps after it (a plain ngspice run on the schematic with 20 ps edges and 1 fF on Q and Q_N). The reset pulse width, recovery and removal are measured by the characterisation.

## Schematic proof

The bench `benches/dfrtn_proof.sp` takes a 1 and a 0, resets with CLK low and with CLK high, checks that the flip-flop stays cleared after RESET_B is released with CLK high, and holds each value for 1 ms with CLK stopped high and with CLK stopped low. D is held at the opposite value through every hold, and the time step is at most 1 us there. Each figure is the distance of Q and Q_N from the expected rails, in percent of the supply, and the sign-off limit is 10 %.

The table comes from `signoff sim signoff/adtally.toml dfrtn_proof --schematic --at temp=-40,25,125` at commit 3ff3fbe, and each figure is the worse of Q and Q_N.

| Check | tt 1.20 V 25 C | ss 1.08 V -40 C | ss 1.08 V 125 C |
|---|---|---|---|
| capture 1 | 4.5e-06 % | 9.6e-08 % | 5.4e-05 % |
| capture 0 | 5.2e-06 % | 3.1e-06 % | 4.3e-05 % |
| reset, CLK low | 3.8e-06 % | 1.4e-07 % | 3.8e-05 % |
| reset, CLK high | 1.4e-05 % | 3.1e-05 % | 9.0e-05 % |
| released with CLK high | 3.3e-06 % | 1.0e-07 % | 3.6e-05 % |
| hold 1 for 1 ms, CLK high | 0.00055 % | 0.00065 % | 0.00055 % |
| hold 0 for 1 ms, CLK high | 0.00038 % | 0.0013 % | 0.00065 % |
| hold 1 for 1 ms, CLK low | 0.0016 % | 0.0020 % | 0.0015 % |
| hold 0 for 1 ms, CLK low | 0.00027 % | 0.00019 % | 9.7e-05 % |
| capture 1 after the holds | 0.0047 % | 0.0030 % | 0.0056 % |

The same run also covers tt at -40 C and 125 C and ss at 25 C, where the worst figure is 0.0055 %. In `signoff run` the bench is four rows of the specification (`dfrtn_capture`, `dfrtn_reset`, `dfrtn_hold` at each corner's own temperature, and `dfrtn_cold` at -40 C), judged on the extracted netlist. The tests in `tests/test_dfrtn_proof.py` run the deck against ideal stand-in flip-flops whose output levels sit just inside and just outside the limit.

Not covered here: the clock-slew sweep and the retention bench with counts (`plan:bench:clock_slew` and `plan:bench:retention` in `signoff/pending`), and the fast hot corner (ff, 1.32 V, 125 C).
