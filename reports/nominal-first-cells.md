# Nominal tables of the first cells

Run: `bash .ci/run` on a clean clone of commit 656f90e, 2026-12-20, on the 8-core development machine (`make sample JOBS=8`), with an empty HOME and a read-only copy of the specification's folder beside it. It exited 0 after 3 min 45 s. The committed cell files under liberty/ were written by `make lib JOBS=8` from the same sources (2 min 37 s of wall time, 9 min 42 s of CPU time), and signoff's `rebuilt` check found the fresh sample equal to them (8 of 8 items).

Cells: INVx8_ASAP7_75t_R, BUFx4_ASAP7_75t_R and NAND2xp33_ASAP7_75t_R at tt_0p70v_25c and tt_0p50v_25c.

## Signoff

`signoff run signoff/asap7.toml` ended in `SIGNOFF OPEN asap7`: lock, rebuilt, logic, arcs (72 of 72) and reference passed, and liberty failed only on the 36 `present` items of the 18 cells not written yet, each on signoff/pending. The figures below are from its report.json, read by `bin/applysigma report`.

| Corner | Points | Worst error | Where |
|---|---|---|---|
| tt_0p70v_25c | on grid | 0.70% (0.08 ps) | BUFx4_ASAP7_75t_R slew A-Y rise, 10.79 ps against 10.87 ps |
| tt_0p70v_25c | between points | 2.14% (0.85 ps) | INVx8_ASAP7_75t_R slew A-Y rise, 38.86 ps against 39.71 ps |
| tt_0p50v_25c | on grid | 1.26% (15.37 ps) | NAND2xp33_ASAP7_75t_R slew B-Y rise, 1208 ps against 1223 ps |
| tt_0p50v_25c | between points | 2.13% (3.10 ps) | NAND2xp33_ASAP7_75t_R delay B-Y fall, 142.2 ps against 145.3 ps |

The median error against the kit's tables at tt_0p70v_25c (`kit_median_error_tt_0p70v_25c_plain_pct`) was 3.54%, against a bound of 25%. The reduced-supply corner has no kit tables and was not compared.

## Grid

Each load index reaches down to the smallest input capacitance of any cell, and the slew index down to the smallest output transition at its first point, by one point rounded down to two digits.

| Corner | Slew index (ps) | Output transitions | Least input capacitance | First load |
|---|---|---|---|---|
| tt_0p70v_25c | 1.7, then 5 to 1280 (10 points) | 1.774 to 870.4 ps | 0.3285 fF (NAND2xp33 A fall) | 0.32 fF |
| tt_0p50v_25c | 2.9, then 5 to 2560 (11 points) | 2.923 to 1633 ps | 0.3017 fF (NAND2xp33 A fall) | 0.3 fF |

Refinement added points only to INVx8, in its second pass: INVx8 ends at 12 x 9 at 0.70 V and 16 x 9 at 0.50 V, where a load of 3.03 fF was added between 0.3 and 5.76 fF. The largest between-point miss that characterisation itself found was 0.87 of the bound (INVx8_ASAP7_75t_R A to Y rising at 0.50 V, 4.37% at 1600 ps and 1.665 fF).

`report_dcalc` of OpenSTA on the libraries merged from these files, with INVx8_R driving one NAND2xp33_R input from a 5 ps input slew, gives an output slew of 2.40 ps at 0.70 V and 2.93 ps at 0.50 V. The review of the first step had found 6.07 ps at 0.70 V and 4.72 ps at 0.50 V for INVx8 in the mapped design on the earlier tables, extrapolated below their first load of 5.76 fF. That run was not repeated here.

## Cost

| Corner | Decks | Transients | ngspice CPU-seconds |
|---|---|---|---|
| tt_0p70v_25c | 66 | 2548 | 261.2 |
| tt_0p50v_25c | 58 | 2992 | 311.7 |
