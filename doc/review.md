# Review findings and what covers them

Each finding of the design review (R1 to R15) is listed with the test or run that covers it in this repository today. A finding whose part is not built yet names the step that builds it, and its part stands on signoff/pending.

| Finding | Covered by | Status |
|---|---|---|
| R1 Yosys cannot map onto the first six cells | NAND2xp33 and BUFx4 in spec/cells.tcl; `make map` maps designs/cmp4.v onto each corner's library in .ci/run and fails on any Yosys or ABC error | built |
| R2 simulator setup left open | decks/options.sp; tests/ngspice.test `step-CELL` holds a light-load, long-slew point of each cell within 1% of a 0.05 ps fixed step | built |
| R3 timed paths met other side states | the chosen state of every arc is written to build/CORNER/states.tcl by arcs.tcl; the path benches come with the timed-path step | partly built |
| R4 Monte Carlo gate blind to a swap or a wrong solve | not built yet, Monte Carlo step | open |
| R5 OpenSTA statistical mode crashes after timing | not built yet, statistical path step | open |
| R6 variance solve could clamp silently | not built yet, variance step | open |
| R7 no independent check of a swap upstream of the writer | not built yet, sigma step | open |
| R8 CI sample could not host the merge fault | not built yet, flavour step (INVx8 in SL joins the sample) | open |
| R9 reduced-supply corner ran past its grid | nominal::grid extends the slew index per corner; tests/nominal.test `extend-*` and `greatest-1`; tests/library.test `limits-CORNER` holds max_transition, max_capacitance and default_max_transition to the last index points; kit::header reads the named fields and stops on a disagreement | built |
| R10 cache could serve stale results | ngspice runs with `-n` and loads the OSDI with `pre_osdi`, and results are renamed into place (pool.tcl); the cache and its stale-key test come in step 3 | partly built |
| R11 ngspice ignored the thread setting | every deck sets `num_threads=1`; tests/ngspice.test `threads-1` runs two decks at once and fails above 1.2 CPU-seconds a second | built |
| R12 full study did not fit a session | transients stop at a time from a probe of the arc's slowest point (nominal::window); the rest comes with the study | partly built |
| R13 CI did not fit 60 minutes | the characterise command prints decks, transients and CPU-seconds of each stage; the fixed budget of counts comes in step 3 | partly built |
| R14 hashing in Tcl serialised the pool | not built yet, cache step | open |
| R15 every second index point not always possible | not built yet, sigma step | open |
