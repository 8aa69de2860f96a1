# applysigma

applysigma characterises ASAP7 standard cells at reduced supply with ngspice and writes Liberty that OpenSTA and Yosys read. It is a Tcl 8.6 package with a command line. Every table in a written library comes from the project's own ngspice runs on the kit's extracted transistor netlists; shipped tables are never copied. Sigma data (LVF `ocv_sigma_*` tables) from propagation of variances follows in later steps.

## Set-up

On a machine of the `chip` kind (Debian 13 with ngspice 45, Yosys, OpenSTA, the ASAP7 kit in `$PDK_ROOT` and OpenROAD-flow-scripts in `$FLOW_HOME`), two commands do all the work:

```
make lib     # characterise every cell of spec/cells.tcl at both corners into liberty/
make test    # the tcltest suite; its last line is "N passed, N failed"
```

The project needs `signoff`, the sign-off command of the machine, to judge the written libraries. Only a last line of `SIGNOFF PASS` is signed off. `make check` joins the committed cell files, maps designs/cmp4.v onto each library and runs `signoff run signoff/asap7.toml`.

## Flow

| Target | What it does |
|---|---|
| `make lib` | characterises the cells of spec/cells.tcl at every corner of signoff/asap7.limits.toml into liberty/CORNER/ |
| `make sample` | characterises the CI sample afresh into build/liberty/CORNER/ |
| `make merge` | joins liberty/CORNER/header.lib and the cell files into build/lib/CORNER/applysigma_asap7_CORNER.lib |
| `make map` | maps designs/cmp4.v with `abc -liberty` onto each joined library; any Yosys or ABC error fails |
| `make check` | merge, map and `signoff run signoff/asap7.toml` |
| `make test` | tests/all.tcl |

`JOBS=N` sets the number of ngspice runs at once (default 2). The command line is `bin/applysigma characterise -corner NAME ?-cells LIST? ?-out DIR? ?-jobs N?` and `bin/applysigma join -dir DIR -out FILE`.

## Method

Each cell is read from the kit's extracted netlist (`$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp`) with its parasitic subcircuits. Every transistor is renamed with a leading `N`, as ngspice needs for an OSDI device, and its `W` is dropped because BSIM-CMG takes the fin count. The prepared copies go to build/kit/. Models come from `models/ngspice/7nm_TT.pm` through `models/osdi/bsimcmg.osdi`, loaded with `pre_osdi`.

The header of each corner takes a named list of fields from the shipped TT libraries of the cells' file families: units, thresholds, `slew_derate_from_library`, templates and the normalized driver waveform. The families and flavours must agree on every field, or the run stops and names the field. The operating point (`nom_voltage`, `voltage_map`, `operating_conditions`) is the corner's own from the locked limits file, never the shipped 0.7 V, and `default_max_transition` is the corner's last slew index.

| Deck | Measures |
|---|---|
| decks/arc.sp | delay and output transition of one arc edge at many slew and load points, in one `.control` loop |
| decks/pincap.sp | input capacitance, as charge over swing |
| decks/options.sp | the one numerical setup: gear, `reltol=1e-4`, `chgtol=1e-16`, `trtol=0.15`, KLU, a maximum step of a twentieth of the window |

The extracted netlists hold resistors down to 1e-5 ohm. Preparation raises every resistor below 0.05 ohm to 0.05 ohm, as the netlist that signoff simulates has them, because with the original values KLU found BUFx4 singular at its operating point and one BUFx4 transient took a million Newton iterations. ngspice always runs with `-n` and one thread (`set num_threads=1` in each deck).

The input edge is the library's normalized driver waveform scaled to each slew. Delays use the 50% thresholds and transitions the 10% and 90% points. Each arc is characterised at its sensitising side state, found from the Liberty function and recorded in build/CORNER/states.tcl. The slew index of each corner is the kit's, doubled until it covers the largest output transition of any cell at that corner, with matching driver-waveform rows. The stop time of every transient follows from a probe of its arc's slowest point, and a crossing outside the window fails the job.

After a table is built, the interval centres along each axis and the centres of the grid's cells are simulated and compared with bilinear interpolation. Where the error exceeds 5% or 2 ps, the midpoint is added to that axis, for at most three passes. An arc that still misses leaves its cell out of the written library, and the cell stands on signoff/pending with its error. Values have four significant digits, and each committed cell file must stay under 50 KB.

## Sign-off and open items

signoff/asap7.toml includes the locked signoff/asap7.limits.toml (a copy of the specification's lock, never edited here), names all 21 cells of the library (seven functions in R, L and SL) and compares the committed cell files with a fresh characterisation through `[[rebuilt]]`. signoff/pending lists every figure not met and every part of the requirements not built yet. `.ci/run` installs what it uses, runs the tests, characterises the sample afresh, maps the design, runs signoff whole and prints signoff/pending.
