# Nominal tables of the first cells

Run: `make lib` (both corners side by side, four jobs each), then `make lib JOBS=8` again on the filled cache, `make sample`, `make check` and `make histograms`, on the 8-core development machine on 2026-12-20, from the sources of the commit that adds this report (parent 8b50c06). The committed cell files, headers and grid files under liberty/ are the ones that `make lib` wrote. signoff 1.6c ended in `SIGNOFF PASS asap7`: lock, rebuilt (10 of 10), liberty (134 of 134), logic (48 of 48), reference and arcs (1356 of 1356) passed.

Cells: INVx8, BUFx4, NAND2xp33, NAND3xp33, AOI222xp33, XOR2xp5 and FAx1, each in R, L and SL, at tt_0p70v_25c and tt_0p50v_25c. Every one was written at both corners, and none was left out.

## Errors against signoff's ngspice runs

From signoff's report.json, read by `bin/applysigma report`. The worst error is taken over the items whose ngspice figure is a single value. For 60 of the 104 items of each corner and flavour, signoff gives a span of values over the side states and loads it simulated (FAx1's SN with a load on CON among them), and the table is then compared with the nearer end of the span. Every item passed.

| Corner | Flavour | On grid | Between points |
|---|---|---|---|
| tt_0p70v_25c | R | 0.87% (0.38 ps), NAND3xp33 slew A-Y rise | 2.68% (9.71 ps), XOR2xp5 slew A-Y (B) fall |
| tt_0p70v_25c | L | 3.15% (0.72 ps), NAND2xp33 delay A-Y fall | 2.28% (0.42 ps), NAND2xp33 slew B-Y rise |
| tt_0p70v_25c | SL | 2.39% (0.67 ps), XOR2xp5 delay A-Y (B) fall | 2.09% (1.01 ps), BUFx4 delay A-Y rise |
| tt_0p50v_25c | R | 1.26% (15.37 ps), NAND2xp33 slew B-Y rise | 2.74% (9.29 ps), XOR2xp5 slew B-Y (A) fall |
| tt_0p50v_25c | L | 1.81% (1.40 ps), NAND3xp33 delay A-Y fall | 3.32% (7.09 ps), NAND2xp33 delay B-Y fall |
| tt_0p50v_25c | SL | 2.75% (2.25 ps), INVx8 delay A-Y fall | 5.50% (0.55 ps), INVx8 delay A-Y rise, inside the 2 ps floor |

The median error against the kit's tables at tt_0p70v_25c (`kit_median_error_tt_0p70v_25c_plain_pct`) was 3.19% over 15,652 entries, against a bound of 25%, with FAx1_ASAP7_75t_R furthest at 5.93%. The reduced-supply corner has no kit tables. reports/histograms.md gives the error histograms of each flavour.

## Grid and states

| Corner | Slew index (ps) | Least input capacitance | Largest cell file |
|---|---|---|---|
| tt_0p70v_25c | 1.4, then 5 to 2560 (11 points) | 0.3285 fF | FAx1_ASAP7_75t_SL, 38,268 bytes |
| tt_0p50v_25c | 1.7, then 5 to 5120 (12 points) | 0.3017 fF | FAx1_ASAP7_75t_SL, 42,437 bytes |

FAx1's SN transition at its last load sets the last slew at both corners. Refinement added points to 16 of 156 arc edges at 0.70 V and to 18 at 0.50 V, where 3 needed a third pass. The largest between-point miss that characterisation found was 1.00 of the bound (FAx1_ASAP7_75t_SL B to SN falling, negative sense, at 0.70 V, 1.99 ps at 1920 ps and 4.32 fF, under the 2 ps floor).

Of the arcs with several side states, the chosen state's largest gap, the farthest another state of its group ran ahead at one of the grid's four corners, was 0.46 of the bound at 0.70 V and 0.88 at 0.50 V (FAx1_ASAP7_75t_R B to SN rising, positive sense), so no arc was left out for crossing states. The transitions of other states ran up to 2.97 of the bound past the chosen state's (AOI222xp33_ASAP7_75t_L C1 to Y falling at 0.70 V). The transition is taken at the delay's state, and signoff passed every such slew item.

## Cost

| Corner | Stage | Decks | Transients | ngspice CPU-seconds |
|---|---|---|---|---|
| tt_0p70v_25c | pincap | 108 | 108 | 21 |
| tt_0p70v_25c | grid probes | 3,486 | 3,486 | 914 |
| tt_0p70v_25c | side states | 498 | 1,992 | 534 |
| tt_0p70v_25c | tables | 172 | 51,216 | 11,731 |
| tt_0p50v_25c | pincap | 108 | 108 | 18 |
| tt_0p50v_25c | grid probes | 3,486 | 3,486 | 851 |
| tt_0p50v_25c | side states | 498 | 1,992 | 475 |
| tt_0p50v_25c | tables | 177 | 57,590 | 12,403 |

In all, 119,978 transients and 26,947 ngspice CPU-seconds for both corners. The CI sample, run with `-cache none`, took 28 pin-capacitance, 112 side-state and 11,170 table transients and 1,090 ngspice CPU-seconds, and wrote files identical to the committed ones; `BUDGET` in the Makefile allows 28, 112 and 12,000.
