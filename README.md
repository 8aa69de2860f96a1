# applysigma

applysigma characterises ASAP7 standard cells at reduced supply with ngspice and writes Liberty that OpenSTA and Yosys read. It is a Tcl 8.6 package with a command line. Every table in a written library comes from the project's own ngspice runs on the kit's extracted transistor netlists, and shipped tables are never copied. Sigma data (LVF `ocv_sigma_*` tables) from propagation of variances follows in later steps.

## Set-up

The project runs on a machine of the `chip` kind: Debian 13 with Tcl 8.6 and tcllib (cmdline, json, tcltest), ngspice 45, Yosys, OpenSTA (`sta`), the ASAP7 kit in `$PDK_ROOT` and OpenROAD-flow-scripts in `$FLOW_HOME`. Tcl and tcllib are Debian packages (`tcl8.6`, `tcllib`), and every make target that runs Tcl installs them with apt-get where they are missing. Two commands do all the work on a fresh machine:

```
make sample   # characterise the CI sample at both corners into build/liberty/
make test     # the tcltest suite
```

The last line of `make test` is `N passed, N failed, N skipped`, and the command exits non-zero when any test fails or a test file stops with an error. A bare `make` only lists the targets, because `make lib` rewrites the committed files under liberty/.

The project needs `signoff`, the sign-off command of the machine, to judge the written libraries. Its last line decides, and only `SIGNOFF PASS` is signed off. `make check` joins the committed cell files, maps designs/cmp4.v onto each library and runs `signoff run signoff/asap7.toml`.

## Flow

| Target | What it does |
|---|---|
| `make lib` | characterises the cells of spec/cells.tcl at every corner of signoff/asap7.limits.toml into liberty/CORNER/, with run folders in build/runs/lib/ |
| `make sample` | characterises the CI sample afresh into build/liberty/CORNER/, with run folders in build/runs/sample/ |
| `make merge` | joins liberty/CORNER/header.lib and the cell files into build/lib/CORNER/applysigma_asap7_CORNER.lib |
| `make map` | maps designs/cmp4.v with `abc -liberty` onto each joined library; any Yosys or ABC error fails |
| `make check` | merge, map and `signoff run signoff/asap7.toml` |
| `make test` | tests/all.tcl |

`JOBS=N` sets the number of ngspice runs at once (default 2). `make lib JOBS=8` took 2 min 37 s of wall time and 9 min 42 s of CPU time for the three cells at both corners on an 8-core machine, in the run that reports/nominal-first-cells.md names. It was not timed on two cores, where that CPU time puts it near 5 minutes.

The command line is

```
applysigma characterise -corner NAME ?-cells LIST? ?-out DIR? ?-build DIR? ?-jobs N?
applysigma join -dir DIR -out FILE
applysigma report ?-signoff FILE?
```

`-jobs` takes a positive integer. Without `-build` the run folders go to build/runs/OUT, where OUT is the `-out` folder below the project with `_` for `/`, so two runs with different output folders never share a run folder. A failed command prints `applysigma:` with the message and then the Tcl stack. `join` stops, naming the file, on a header without `time_unit`, on a cell file that does not hold exactly the cell of its name, and on a table whose template the header does not define.

Each stage prints its progress and its ngspice decks, transients and CPU-seconds with the corner's name first.

## Use in OpenROAD-flow-scripts

The file to use is build/lib/tt_0p50v_25c/applysigma_asap7_tt_0p50v_25c.lib for the reduced-supply corner (made by `make merge`), or the tt_0p70v_25c one beside it. Its cells carry the kit's own names (INVx8_ASAP7_75t_R and so on), so the library replaces those cells of the kit rather than adding new ones. It must therefore be given in place of the kit's library list, for example `TC_NLDM_LIB_FILES=.../applysigma_asap7_tt_0p50v_25c.lib` with `CORNER=TC`, and not through `ADDITIONAL_LIBS`, where every such cell would be defined twice. Only the written cells are in it, so a design must map onto them alone until more cells are written.

## Method

Each cell is read from the kit's extracted netlist (`$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp`) with its parasitic subcircuits. Every transistor is renamed with a leading `N`, as ngspice needs for an OSDI device, and its `W` is dropped because BSIM-CMG takes the fin count. The prepared copies go to RUNS/kit/. Models come from `models/ngspice/7nm_TT.pm` through `models/osdi/bsimcmg.osdi`, loaded with `pre_osdi`.

The kit's Liberty is read from `$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_{INVBUF,SIMPLE,AO,OA,SEQ}_{RVT,LVT,SLVT}_TT_nldm_*.lib`, for pin directions, functions and the kit's index grids of each cell, and for a named list of header fields: units, thresholds, `slew_derate_from_library`, templates and the normalized driver waveform. The families and flavours must agree on every field, or the run stops and names the field. The operating point (`nom_voltage`, `voltage_map`, `operating_conditions`) is the corner's own from the locked limits file, never the shipped 0.7 V, and `default_max_transition` is the corner's last slew index. Cell areas come from the LEF at `$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_{R,L,SL}_1x_220121a.lef`.

| Deck | Measures |
|---|---|
| decks/arc.sp | delay and output transition of one arc edge at many slew and load points, in one `.control` loop |
| decks/pincap.sp | input capacitance, as charge over swing, with each output checked at the rail its function gives at the end |
| decks/options.sp | the one numerical setup: gear, `reltol=1e-4`, `chgtol=1e-16`, `trtol=0.15`, KLU, a maximum step of a twentieth of the window |

The extracted netlists hold resistors down to 1e-5 ohm. Preparation raises every resistor below 0.05 ohm to 0.05 ohm, values with SPICE scale factors included, as the netlist that signoff simulates has them, because with the original values KLU found BUFx4 singular at its operating point and one BUFx4 transient took a million Newton iterations. ngspice always runs with `-n` and one thread (`set num_threads=1` in each deck).

The input edge is the library's normalized driver waveform scaled to each slew. Delays use the 50% thresholds and transitions the 10% and 90% points. Each arc is characterised at its sensitising side state, found from the Liberty function. The stages hand their results on through files in the run folder, and each stage reads back the file of the one before:

| File | Holds |
|---|---|
| CORNER/states.tcl | the chosen side state and sense of every arc edge |
| CORNER/capacitance.tcl | the input capacitance of every pin and edge |
| CORNER/grid.tcl | the slew index, each output's load index and the probes |
| CORNER/nominal.tcl | the axes and the delay and transition rows of every arc edge, with its worst check point |
| CORNER/refinement.txt | one line an arc edge with its size and worst check point |

The index grid of a corner is taken from every cell of spec/cells.tcl, whatever cells a run writes. The load index of each output reaches down to the smallest input capacitance of any cell, and the slew index down to the smallest output transition at its first point, each by one point at that value rounded down to two digits. OpenSTA extrapolates outside a table, and in the design that Yosys maps every INVx8 drives 0.3 to 0.7 fF, far below the kit's first load of 5.76 fF. Upward, the slew index is doubled until it covers the largest output transition of any cell, with matching driver-waveform rows. The stop time of every transient follows from a probe of its arc's slowest point, and a crossing outside the window fails the job.

After a table is built, the interval centres along each axis and the centres of the grid's cells are simulated and compared with bilinear interpolation. Where the error exceeds the arc bound of the locked limits file (`arc_error_pct` or `arc_error_ps`, whichever is larger), the midpoint is added to that axis, for at most three passes. The worst point is the one with the largest error over its bound. An arc that still misses leaves its cell out of the written library, and the cell stands on signoff/pending with its error. Values have four significant digits, and each committed cell file must stay under 50 KB. Each corner's header.lib defines a template for every table size that its cell files use.

## Sign-off and open items

signoff/asap7.toml includes the locked signoff/asap7.limits.toml (a copy of the specification's lock, never edited here), names all 21 cells of the library (seven functions in R, L and SL) and compares the committed cell files with a fresh characterisation through `[[rebuilt]]`. signoff/pending lists every figure not met and every part of the requirements not built yet. `.ci/run` installs what it uses, runs the tests, characterises the sample afresh, maps the design, runs signoff whole and prints signoff/pending.
