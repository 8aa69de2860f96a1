# Nominal tables of the first cells

Run: on the 8-core development machine on 2026-12-21, from the sources of the commit that adds this report. The command of `make lib` for each corner (`bin/applysigma characterise -corner CORNER -out liberty -build build -jobs 4`) ran with both corners side by side through every stage: pin capacitance, grid search, side states, and tables with their refinement. The cache held no entry of the current benches at its start, because the benches' digest had changed since the run before, so every job ran except those of one key within the run. The cell writer was then changed (a sense whose every state has a state group gets no sense group), and the same command ran again for each corner from the cache, with no ngspice job, to write the files committed then. Then `make sample`, `make map`, `signoff run signoff/asap7.toml`, `make histograms` and `make paths PATHS_REPORT=reports/paths.md`. signoff 1.6c ended in `SIGNOFF PASS asap7`: lock, rebuilt (10 of 10), liberty (134 of 134), logic (48 of 48), reference and arcs (4324 of 4324) passed.

On 2026-12-22, with SN's side states run with CON loaded as in its tables, FAx1 in R, L and SL was characterised again at both corners, side by side, from an empty cache: `bin/applysigma characterise -corner CORNER -cells "FAx1_ASAP7_75t_R FAx1_ASAP7_75t_L FAx1_ASAP7_75t_SL" -out liberty -grid liberty/CORNER/grid.tcl -build build -jobs 4`. It changed FAx1_ASAP7_75t_L.CI.lib at 0.50 V, which gained the state group `(!A * B)` of CI to SN positive_unate, and the states files, and wrote every other FAx1 file and both header.lib files byte for byte as they were. The pin capacitances, grid search and side states of all 21 cells were then run at both corners with the same sources by a script that calls the characteriser's stages (kept outside the project). The indices came out as committed, with the largest output transition at 3327.269 ps at 0.50 V and 1667.185 ps at 0.70 V (as liberty/CORNER/grid.tcl has held them since the run of `make lib` below), and every other cell chose the states it has. The figures of states, leads and gaps below come from that script's side states. Then `make map` and `bin/applysigma paths -jobs 4 -report reports/paths.md`, and after `make sample`, `signoff run signoff/asap7.toml` and `make histograms`: signoff 1.6c ended in `SIGNOFF OPEN asap7` with lock, rebuilt (10 of 10), logic (39 of 39), reference and arcs (3703 of 3703) passed and liberty open on the five rows of signoff/pending. Later on 2026-12-22, once FAx1 was left out at both corners in every flavour (under Timed paths in the README), `make paths PATHS_REPORT=reports/paths.md`, `make sample`, `make check` and `make histograms` ran again on the same cell files: signoff 1.6c ended in `SIGNOFF OPEN asap7` with lock, rebuilt (10 of 10), logic (35 of 35), reference and arcs (3393 of 3393) passed and liberty open on the seven rows of signoff/pending.

Later on 2026-12-22, with the falling capacitance range moved to 0.4 of the way from the charge to 50% to the whole swing (README, Method), the command of `make lib` ran again for each corner, side by side with four jobs each, from a cache that held only the CI sample's runs. It took 1 h 6 min and 15,301 ngspice CPU-seconds at 0.70 V and 1 h 9 min and 15,818 at 0.50 V. Against the files before, only the `fall_capacitance_range` of every input pin changed, and the largest output transition that each grid.tcl records; every table, group, states file and header.lib came out byte for byte as it was. The committed files under liberty/ are the ones this run wrote. Then `make paths PATHS_REPORT=reports/paths.md`, `make sample`, `make check` and `make histograms` ran: signoff 1.6c ended in `SIGNOFF OPEN asap7` with lock, rebuilt (10 of 10), logic (35 of 35), reference and arcs (3393 of 3393) passed and liberty open on the seven rows of signoff/pending. The errors below and reports/histograms.md come from that last run, and are the same as those of the run before it.

Cells: INVx8, BUFx4, NAND2xp33, NAND3xp33, AOI222xp33, XOR2xp5 and FAx1, each in R, L and SL, at tt_0p70v_25c and tt_0p50v_25c. The characteriser wrote every one at both corners. `make merge` leaves INVx8_R out of the written library at 0.50 V and FAx1 in R, L and SL out at both corners, as signoff/pending lists them (under Timed paths in the README). AOI222xp33 and FAx1 are written in several files at both corners, and every other cell in one.

## Errors against signoff's ngspice runs

From signoff's report.json of the last run of 2026-12-22, read by `bin/applysigma report`. signoff judges the written library, so the cells left out are not in these figures. Every item of their files passed in the last signoff run that judged them: that of 2026-12-21 for INVx8_R at 0.50 V, FAx1_L and FAx1_SL at 0.70 V and FAx1_R and FAx1_SL at 0.50 V, and the first of 2026-12-22 for FAx1_R at 0.70 V and FAx1_L at 0.50 V. Their tables have not changed since; their falling capacitance ranges have, and no signoff run has judged them since. The worst error is taken over the items whose ngspice figure is a single value. Where signoff gives a span of values over the side states and loads it simulated (in this run AOI222xp33's items alone), the table is compared with the nearer end of the span. Every item passed.

| Corner | Flavour | On grid | Between points |
|---|---|---|---|
| tt_0p70v_25c | R | 0.87% (0.38 ps), NAND3xp33 slew A-Y rise | 2.67% (9.66 ps), XOR2xp5 slew A-Y@(B) fall |
| tt_0p70v_25c | L | 3.15% (0.72 ps), NAND2xp33 delay A-Y fall | 2.55% (4.13 ps), AOI222xp33 delay C1-Y@(!A1&!B1&C2&!B2&!A2) rise |
| tt_0p70v_25c | SL | 2.39% (0.67 ps), XOR2xp5 delay A-Y@(B) fall | 27.38% (0.43 ps), AOI222xp33 delay C1-Y@(A1&B1&C2&!B2&!A2) rise, inside the 2 ps floor (-1.989 ps against -1.562 ps) |
| tt_0p50v_25c | R | 1.26% (15.37 ps), NAND2xp33 slew B-Y rise | 2.93% (25.39 ps), AOI222xp33 delay C1-Y@(!A1&!B1&C2&B2&A2) rise |
| tt_0p50v_25c | L | 1.81% (1.40 ps), NAND3xp33 delay A-Y fall | 3.32% (7.09 ps), NAND2xp33 delay B-Y fall |
| tt_0p50v_25c | SL | 2.75% (2.25 ps), INVx8 delay A-Y fall | 5.50% (0.55 ps), INVx8 delay A-Y rise, inside the 2 ps floor |

The median error against the kit's tables at tt_0p70v_25c (`kit_median_error_tt_0p70v_25c_plain_pct`) was 2.71% over 41,846 entries, against a bound of 25%, with BUFx4_ASAP7_75t_R furthest at 3.97%. signoff compares the state groups with the kit's tables too. The reduced-supply corner has no kit tables. reports/histograms.md gives the error histograms of each flavour.

## Grid and states

| Corner | Slew index (ps) | Least input capacitance | Largest file |
|---|---|---|---|
| tt_0p70v_25c | 1.4, then 5 to 2560 (11 points) | 0.3285 fF | AOI222xp33_ASAP7_75t_SL.A2.lib, 46,923 bytes |
| tt_0p50v_25c | 1.7, then 5 to 5120 (12 points) | 0.3017 fF | AOI222xp33_ASAP7_75t_SL.A2.lib, 48,743 bytes |

The grid search ran again and gave the same indices as the run before. Every state that liberty/CORNER/states.tcl held before was chosen again, and 244 group edges at each corner were added, the state groups of AOI222xp33's states between its fastest and its slowest. Against the files before, the tables of BUFx4, INVx8, NAND2xp33, NAND3xp33 and XOR2xp5 are identical and only their capacitance ranges changed, AOI222xp33 keeps every group it had and gains the new ones, and FAx1's state groups of SN changed with CON loaded. Refinement added points to 61 of 562 group edges at 0.70 V and to 61 of 558 at 0.50 V (tables larger than the grid's own indices). The largest between-point miss that characterisation found was 1.00 of the bound (FAx1_ASAP7_75t_SL CI to SN rising, positive sense, at 0.70 V, 2.02 ps at 2240 ps and 1.26 fF, in its default group and in the state group of the same state).

A state group was written for 203 states at 0.70 V and 201 at 0.50 V, on AOI222xp33 and FAx1 alone. The arcs of the other cells have one sensitising state each, or one a sense (XOR2xp5). The lead is the farthest that the fastest state's delay ran ahead of the default group's at one of the grid's four corners, over the bound at the faster delay:

| Corner | Cell | Groups | Largest lead |
|---|---|---|---|
| tt_0p70v_25c | AOI222xp33_ASAP7_75t_R | 50 | A1 to Y rise, 113.2 against 66.57 ps at the last slew and first load (14.00 of the bound) |
| tt_0p70v_25c | FAx1_ASAP7_75t_R | 15 | CI to SN-negative fall, 138.5 against 39.81 ps at the last slew and first load (49.37 of the bound) |
| tt_0p70v_25c | AOI222xp33_ASAP7_75t_L | 54 | A1 to Y rise, 116.4 against 49.86 ps at the last slew and first load (26.68 of the bound) |
| tt_0p70v_25c | FAx1_ASAP7_75t_L | 14 | CI to SN-negative rise, 237.8 against 29.94 ps at the last slew and first load (103.91 of the bound) |
| tt_0p70v_25c | AOI222xp33_ASAP7_75t_SL | 54 | A1 to Y rise, 120.3 against 23.99 ps at the last slew and first load (48.14 of the bound) |
| tt_0p70v_25c | FAx1_ASAP7_75t_SL | 16 | CI to SN-negative rise, 324.7 against -26.9 ps at the last slew and first load (175.81 of the bound) |
| tt_0p50v_25c | AOI222xp33_ASAP7_75t_R | 50 | A2 to Y rise, 649.2 against 420.5 ps at the first slew and last load (10.88 of the bound) |
| tt_0p50v_25c | FAx1_ASAP7_75t_R | 17 | CI to SN-negative rise, 1282 against 839.5 ps at the first slew and last load (10.54 of the bound) |
| tt_0p50v_25c | AOI222xp33_ASAP7_75t_L | 50 | A1 to Y rise, 191.8 against 118.3 ps at the last slew and first load (12.42 of the bound) |
| tt_0p50v_25c | FAx1_ASAP7_75t_L | 15 | CI to SN-negative fall, 205.8 against 56.12 ps at the last slew and first load (53.32 of the bound) |
| tt_0p50v_25c | AOI222xp33_ASAP7_75t_SL | 54 | B1 to Y rise, 111.9 against 34.52 ps at the last slew and first load (38.70 of the bound) |
| tt_0p50v_25c | FAx1_ASAP7_75t_SL | 15 | CI to SN-negative rise, 436.4 against 48.44 ps at the last slew and first load (160.17 of the bound) |

Of FAx1's 18 senses of SN at each corner, 16 have a state group for both of their states and are written without a sense group.

The default group's transition was taken at a state other than its delay's on 35 group edges at 0.70 V and 31 at 0.50 V, all of AOI222xp33's falling outputs and of FAx1. tests/states.test runs every state at the two off-grid points where the transition at the delay's state had been found low (AOI222xp33_SL A2 to Y falling at 0.70 V, 10.69 ps and 0.513 fF, and AOI222xp33_L B1 to Y falling at 0.50 V, 289.3 ps and 0.333 fF), and against these files both are within the bound.

Judged together as OpenSTA takes them, the groups of an arc left every state within the bound at the four corners. The largest gaps were 0.25 (delay, slow side), 0.99 (delay, fast side), 0.65 and 0.94 (transition) at 0.70 V, and 0.16, 0.95, 0.54 and 0.89 at 0.50 V.

## Cost

| Corner | Stage | Decks | Transients | ngspice CPU-seconds |
|---|---|---|---|---|
| tt_0p70v_25c | pincap | 108 | 108 | 19 |
| tt_0p70v_25c | grid probes and side states | 3,486 and 498 | 3,486 and 1,992 | 771 and 482 |
| tt_0p70v_25c | tables, passes 1 to 3 | 495, 58 and 1, 109 cache hits | 155,925, 6,738 and 126 | 30,731, 1,479 and 68 |
| tt_0p50v_25c | pincap | 108 | 108 | 17 |
| tt_0p50v_25c | grid probes and side states | 3,486 and 498 | 3,486 and 1,992 | 690 and 402 |
| tt_0p50v_25c | tables, passes 1 to 3 | 493, 56 and 4, 101 cache hits | 170,085, 8,542 and 516 | 31,670, 2,214 and 100 |

The cache hits are jobs of one key within the run. The corners took 2 h 27 min and 2 h 36 min with four jobs each, 33,550 and 35,092 ngspice CPU-seconds. The writing runs from the cache took under two minutes a corner. The CI sample was characterised again here and wrote files identical to the committed ones. `BUDGET` in the Makefile allows 28 pin-capacitance, 112 side-state and 12,000 table transients, and the sample's counts with `-cache none` are those of .ci/run.
