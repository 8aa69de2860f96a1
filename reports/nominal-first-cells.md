# Nominal tables of the first cells

Run: `bash .ci/run` on a clean clone of commit 029aff5, 2026-12-19, on the 8-core development machine (`make sample JOBS=8`). The committed cell files under liberty/ were written by `make lib JOBS=8` from the same commit, and signoff's `rebuilt` check found the fresh sample equal to them.

Cells: INVx8_ASAP7_75t_R, BUFx4_ASAP7_75t_R and NAND2xp33_ASAP7_75t_R at tt_0p70v_25c and tt_0p50v_25c.

## Signoff

`signoff run signoff/asap7.toml` ended in `SIGNOFF OPEN asap7`: rebuilt, logic, arcs and reference passed, and liberty failed only on the 36 `present` items of the 18 cells not written yet, each on signoff/pending. The figures below are from its report.json, read by `bin/applysigma report`.

| Corner | Points | Worst error | Where |
|---|---|---|---|
| tt_0p70v_25c | on grid | 0.57% (0.11 ps) | BUFx4_ASAP7_75t_R slew A-Y rise, 19.88 ps against 19.99 ps |
| tt_0p70v_25c | between points | 2.78% (2.76 ps) | INVx8_ASAP7_75t_R slew A-Y rise, 96.59 ps against 99.36 ps |
| tt_0p50v_25c | on grid | 1.33% (16.34 ps) | NAND2xp33_ASAP7_75t_R slew A-Y rise, 1212 ps against 1228 ps |
| tt_0p50v_25c | between points | 2.49% (6.72 ps) | NAND2xp33_ASAP7_75t_R delay B-Y fall, 263.4 ps against 270.2 ps |

The median error against the kit's tables at tt_0p70v_25c (`kit_median_error_tt_0p70v_25c_plain_pct`) was 3.54%, against a bound of 25%. The reduced-supply corner has no kit tables and was not compared.

## Grid

| Corner | Slew index (ps) | Largest output transition |
|---|---|---|
| tt_0p70v_25c | 5 to 1280, 9 points | 870.4 ps |
| tt_0p50v_25c | 5 to 2560, 10 points | 1633 ps |

No arc needed a refinement pass. The largest between-point miss that characterisation itself found was 2.94% (NAND2xp33_ASAP7_75t_R B to Y falling at 0.70 V, 960 ps, 17.28 fF).

## Cost

| Corner | Decks | Transients | ngspice CPU-seconds |
|---|---|---|---|
| tt_0p70v_25c | 40 | 1800 | 245.5 |
| tt_0p50v_25c | 40 | 2008 | 239.5 |

The whole .ci/run took 3 minutes 5 seconds of wall time on 8 cores.
