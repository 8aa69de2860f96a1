# Nominal tables of the first cells

Run: on the 8-core development machine on 2026-12-21, from the sources of the commit that adds this report. The command of `make lib` for each corner (`bin/applysigma characterise -corner CORNER -out liberty -build build -jobs 4`) ran with both corners side by side from an empty cache, through every stage: pin capacitance, grid search, side states, and tables with their refinement. Then `make sample`, `make map`, `signoff run signoff/asap7.toml`, `make histograms` and `make paths PATHS_REPORT=reports/paths.md`. The committed cell files, headers, grid files and states files under liberty/ are the ones this run wrote. signoff 1.6c ended in `SIGNOFF PASS asap7`: lock, rebuilt (10 of 10), liberty (134 of 134), logic (48 of 48), reference and arcs (2628 of 2628) passed.

Cells: INVx8, BUFx4, NAND2xp33, NAND3xp33, AOI222xp33, XOR2xp5 and FAx1, each in R, L and SL, at tt_0p70v_25c and tt_0p50v_25c. Every one was written at both corners, and none was left out. AOI222xp33 and FAx1 are written in several files at both corners, and every other cell in one.

## Errors against signoff's ngspice runs

From signoff's report.json, read by `bin/applysigma report`. The worst error is taken over the items whose ngspice figure is a single value. Where signoff gives a span of values over the side states and loads it simulated (FAx1's SN and CON with a load on the other output among them), the table is compared with the nearer end of the span. Every item passed.

| Corner | Flavour | On grid | Between points |
|---|---|---|---|
| tt_0p70v_25c | R | 3.19% (2.75 ps), FAx1 slew CI-CON@(A&!B) fall | 7.50% (1.63 ps), FAx1 slew A-CON@(!B&CI) fall, inside the 2 ps floor |
| tt_0p70v_25c | L | 3.15% (0.72 ps), NAND2xp33 delay A-Y fall | 2.55% (4.13 ps), AOI222xp33 delay C1-Y@(!A1&!B1&C2&!B2&!A2) rise |
| tt_0p70v_25c | SL | 2.39% (0.67 ps), XOR2xp5 delay A-Y@(B) fall | 3.29% (0.52 ps), AOI222xp33 delay B1-Y@(!A1&!C1&!C2&B2&!A2) rise |
| tt_0p50v_25c | R | 4.63% (1.93 ps), FAx1 slew CI-CON@(!A&B) fall | 4.31% (6.77 ps), FAx1 slew CI-CON@(!A&B) fall |
| tt_0p50v_25c | L | 4.87% (1.44 ps), FAx1 slew A-CON@(!B&CI) fall | 3.92% (2.16 ps), FAx1 slew A-CON@(!B&CI) rise |
| tt_0p50v_25c | SL | 4.98% (2.40 ps), FAx1 slew B-CON@(A&!CI) fall | 5.50% (0.55 ps), INVx8 delay A-Y rise, inside the 2 ps floor |

The median error against the kit's tables at tt_0p70v_25c (`kit_median_error_tt_0p70v_25c_plain_pct`) was 3.27% over 31,962 entries, against a bound of 25%, with FAx1_ASAP7_75t_R furthest at 4.97%. signoff compares the fastest-state groups with the kit's tables too. The reduced-supply corner has no kit tables. reports/histograms.md gives the error histograms of each flavour.

## Grid and states

| Corner | Slew index (ps) | Least input capacitance | Largest file |
|---|---|---|---|
| tt_0p70v_25c | 1.4, then 5 to 2560 (11 points) | 0.3285 fF | FAx1_ASAP7_75t_SL.CI.lib, 38,860 bytes |
| tt_0p50v_25c | 1.7, then 5 to 5120 (12 points) | 0.3017 fF | FAx1_ASAP7_75t_SL.B.lib, 43,101 bytes |

The grid search ran again and gave the same indices as the run before, and every state chosen was the one that liberty/CORNER/states.tcl held before. Refinement added points to 34 of 318 group edges at 0.70 V and to 37 of 312 at 0.50 V (tables larger than the grid's own indices). The largest between-point miss that characterisation found was 1.00 of the bound (FAx1_ASAP7_75t_SL CI to SN rising, positive sense, at 0.70 V, 2.02 ps at 2240 ps and 1.26 fF, and FAx1_ASAP7_75t_SL A to SN rising in its fastest-state group at 0.50 V, 2.09 ps at 3840 ps and 2.16 fF).

Against the files of the commit before, whose benches ran with gmin at 1e-11, one group moved by more than 0.05 of the bound: FAx1_ASAP7_75t_R CI to SN when `(A * B)` at 0.70 V. Its rise_transition came out up to 12.9% shorter (from 60.06 to 53.18 ps at 320 ps and 0.32 fF, 2.59 of the bound), with 14 of its 88 entries moved by more than the bound, and its cell_rise moved by up to 0.16 of the bound. Every other entry, of 58,156 at 0.70 V and 63,340 at 0.50 V, moved by at most 0.05 of the bound. The entries were compared with the old tables interpolated at the new indices, by a script that is not committed.

A fastest-state group was written for 81 states at 0.70 V and 78 at 0.50 V, on AOI222xp33 and FAx1 alone. The arcs of the other cells have one sensitising state each, or one a sense (XOR2xp5). The lead is the farthest that the fastest state's delay ran ahead of the default group's at one of the grid's four corners, over the bound at the faster delay:

| Corner | Cell | Groups | Largest lead |
|---|---|---|---|
| tt_0p70v_25c | AOI222xp33_ASAP7_75t_R | 12 | A1 to Y rise, 113.2 against 66.57 ps at the last slew and first load (14.00 of the bound) |
| tt_0p70v_25c | FAx1_ASAP7_75t_R | 15 | CI to SN-negative fall, 138.5 against 39.81 ps at the last slew and first load (49.37 of the bound) |
| tt_0p70v_25c | AOI222xp33_ASAP7_75t_L | 12 | A1 to Y rise, 116.4 against 49.86 ps at the last slew and first load (26.68 of the bound) |
| tt_0p70v_25c | FAx1_ASAP7_75t_L | 14 | CI to SN-negative rise, 237.8 against 29.94 ps at the last slew and first load (103.91 of the bound) |
| tt_0p70v_25c | AOI222xp33_ASAP7_75t_SL | 12 | A1 to Y rise, 120.3 against 23.99 ps at the last slew and first load (48.14 of the bound) |
| tt_0p70v_25c | FAx1_ASAP7_75t_SL | 16 | CI to SN-negative rise, 324.7 against -26.9 ps at the last slew and first load (175.82 of the bound) |
| tt_0p50v_25c | AOI222xp33_ASAP7_75t_R | 8 | A2 to Y rise, 649.2 against 420.5 ps at the first slew and last load (10.88 of the bound) |
| tt_0p50v_25c | FAx1_ASAP7_75t_R | 17 | CI to SN-negative rise, 1282 against 840.2 ps at the first slew and last load (10.51 of the bound) |
| tt_0p50v_25c | AOI222xp33_ASAP7_75t_L | 12 | A1 to Y rise, 191.8 against 118.3 ps at the last slew and first load (12.42 of the bound) |
| tt_0p50v_25c | FAx1_ASAP7_75t_L | 14 | CI to SN-negative fall, 205.8 against 56.12 ps at the last slew and first load (53.32 of the bound) |
| tt_0p50v_25c | AOI222xp33_ASAP7_75t_SL | 12 | B1 to Y rise, 111.9 against 34.52 ps at the last slew and first load (38.70 of the bound) |
| tt_0p50v_25c | FAx1_ASAP7_75t_SL | 15 | CI to SN-negative rise, 436.4 against 48.44 ps at the last slew and first load (160.18 of the bound) |

AOI222xp33_R at 0.50 V, A1 falling, 40 ps and 5.76 fF reads 196.8 ps from the default group and 132.6 ps from the group at A2 = 1 with every other side input low.

The default group's transition was taken at a state other than its delay's on 34 group edges at 0.70 V and 30 at 0.50 V, all of AOI222xp33's falling outputs and of FAx1. AOI222xp33_ASAP7_75t_SL A2 to Y falling at 0.70 V, for one, takes its delay at A1 = 1 and every other side input low, and its transition at A1 = B1 = C1 = 1, 15.03 ps against 11.83 ps at that delay's state at 1.4 ps and 0.32 fF. tests/states.test runs every state at the two off-grid points where the transition at the delay's state had been found low (AOI222xp33_SL A2 to Y falling at 0.70 V, 10.69 ps and 0.513 fF, and AOI222xp33_L B1 to Y falling at 0.50 V, 289.3 ps and 0.333 fF). Against the files before this run they gave 1.55 and 1.86 of the bound, and against these files both are within it.

Judged together as OpenSTA takes them, the groups of an arc left every state within the bound at the four corners. The largest gaps were 0.41 (delay, slow side), 0.99 (delay, fast side, FAx1_ASAP7_75t_L A to CON falling), 0.81 and 0.99 (transition) at 0.70 V, and 0.36, 1.00, 0.73 and 0.95 at 0.50 V (FAx1_ASAP7_75t_L CI to SN rising, positive sense).

## Cost

| Corner | Stage | Decks | Transients | ngspice CPU-seconds |
|---|---|---|---|---|
| tt_0p70v_25c | pincap | 108 | 108 | 14 |
| tt_0p70v_25c | grid probes and side states | 3,486 and 498 | 3,486 and 1,992 | 628 and 381 |
| tt_0p70v_25c | tables, passes 1 and 2 | 319 and 38, 34 cache hits | 100,485 and 4,472 | 25,513 and 958 |
| tt_0p50v_25c | pincap | 108 | 108 | 14 |
| tt_0p50v_25c | grid probes and side states | 3,486 and 498 | 3,486 and 1,992 | 565 and 328 |
| tt_0p50v_25c | tables, passes 1 to 3 | 311, 41 and 3, 31 cache hits | 107,295, 6,644 and 358 | 23,996, 1,839 and 28 |

The cache hits are jobs of one key within the run, as the cache was empty at its start. The corners took 1 h 59 min and 1 h 58 min with four jobs each, 27,495 and 26,770 ngspice CPU-seconds. The CI sample was characterised again here and wrote files identical to the committed ones. `BUDGET` in the Makefile allows 28 pin-capacitance, 112 side-state and 12,000 table transients, and the sample's counts with `-cache none` are those of .ci/run.
