Design review
=============

Before any design work the plan was reviewed against the requirements alone, apart from its making.
Concrete cases were worked through it at the worst corner with real loads and parasitics, its budgets
were recomputed, and only faults that a failing case shows were kept. Every later
change of the architecture was reviewed the same way. R1 to R15 come from the first review, S1 to S4
from four cases read from the plan, R16 to R20 from the review of the revised plan, L1 to L8 from the
review of the Liberty core, G1 to G8 from that of the grid, stage-file and template changes, T1 to T13
from that of the side-state search, the committed grid and the cache, V1 to V5 from the review of
the third revision, W1 to W16 from the review of step 4a (fastest-state groups, transitions at their
own state and cells in several files), X1 to X3 from the causes measured for step 4b (timed paths), X4
to X9 from the review of step 4b as built, X10 to X12 from its first runs, X13 from a written transition that missed a run of its own state, X14 from timed paths with side inputs held, and Y1 to Y7 from short paths into INVx8, FAx1's CON load and the review of leaving their cells out. The review of the X14 fix entered X4, X5, X12 and V2. Each row gives the fix as it stands, and a part that is not built names its row of
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1. ABC finds no two-input gate among the first six cells, and ``abc -liberty`` asserts on every
       design.
     - high
     - NAND2xp33 is written in R, L and SL, and every joined library must map a design.
     - ``make map`` in .ci/run fails on any Yosys or ABC error or when no cell is mapped.
   * - R2. The simulator setup was left open. NAND3xp33_SL, A falling, 0.50 V, 320 ps, 0.72 fF took
       35.48 ps at a fine fixed step and 32.45 ps with gear at the default trtol.
     - high
     - One setup in decks/options.sp, holding a light-load, long-slew point of each cell within 1% of a
       fine fixed step.
     - tests/ngspice.test ``ngspice-step-*``, each cell at the last slew (5120 ps) and first load of the
       0.50 V grid against a 0.5 ps fixed step. The 0.70 V grid is not run.
   * - R3. Timed paths met other side states than the tables. AOI222xp33_R, A1 falling, 5.76 fF, 0.50 V
       took 187 ps at the slowest side state and 122 ps with every side input low.
     - high
     - The chosen states are committed (S4), and the path benches drive them.
     - tests/nominal.test ``nominal-states-1``, tests/arcs.test ``arcs-states-2``,
       tests/paths.test ``paths-sides-1`` to ``paths-sides-4``, ``make paths`` in .ci/run.
   * - R4. The Monte Carlo gate on ``sqrt((early^2 + late^2)/2)`` cannot see swapped early and late, nor
       unsquared sensitivities in the variances it draws from.
     - high
     - Each monitor's sample sigma is gated on its stated sigma, and late and early on the
       semi-deviation ratio.
     - Not built: ``applysigma:monitors``, ``applysigma:montecarlo``.
   * - R5. OpenSTA 3.1.0 crashed when ``sta::set_pocv_mode normal`` followed any timing update.
     - high
     - The mode and quantile are set first, in an ``sta`` process of their own.
     - Not built: ``applysigma:path_sigma``.
   * - R6. The variance solve could clamp silently. With the vt sigma of RVT lowered by 10% it gave an L
       variance 6.1 times too large and EOT zero, at a worst residual of 2.8%.
     - high
     - Every variance strictly positive, residuals in tolerance, the least singular value above a floor,
       and DIBL and gate capacitance as monitors.
     - Not built: ``applysigma:variance``, ``applysigma:monitors``.
   * - R7. A swap inside the sigma code reaches the Liberty and its record alike, and NAND3xp33_R
       falling at 5.76 fF and 0.50 V moved +24.0 and -18.5 ps for PHIG of +20 and -20 mV.
     - high
     - A run at one sigma along the slow and the fast direction must match late and early within 10%, in
       order.
     - Not built: ``applysigma:sigma``, ``applysigma:fault:early_late``.
   * - R8. The CI sample had no partner for the merge fault (INVx8 only in R, NAND3xp33 only in SL).
     - high
     - INVx8 in SL joined the sample. After R20, NAND2xp33 in R and SL hosts the fault.
     - ``SAMPLE`` in the Makefile. Not built: ``applysigma:fault:merge_sigma``.
   * - R9. The reduced-supply corner ran past its grid. NAND3xp33_R at 0.50 V reaches 1.64 ns at
       46.08 fF against a last slew of 320 ps, where extrapolation was 32% high. The kit's
       ``default_max_transition`` is 320 in INVBUF and 4000 in SIMPLE TT.
     - high
     - Each corner's slew index doubles to cover its largest transition, and the limits follow its last
       point.
     - tests/grid.test ``grid-extend-1`` to ``grid-extend-5``, tests/cell.test ``cell-waveform-1``,
       tests/library.test ``library-limits-*``, tests/kit.test ``kit-header-2``.
   * - R10. The cache key left out the prepared netlist and any ``.spiceinit``, so results could go
       stale.
     - high
     - The key holds the ngspice release, the deck text and the digests of the readers, decks/ and every
       file the deck reads. ngspice runs with ``-n``.
     - tests/cache.test ``cache-miss-1`` (one changed netlist byte), ``cache-miss-3``, ``cache-miss-5``.
   * - R11. ngspice ignores OMP_NUM_THREADS. Two NAND3xp33 jobs on two cores took 630 s each, and about
       2 s with one thread.
     - medium
     - Every deck sets ``num_threads=1``, and two decks at once stay under 1.2 CPU-seconds a second.
     - tests/deck.test ``deck-templates-1``, tests/ngspice.test ``ngspice-threads-1``.
   * - R12. The study did not fit a session. All 16 sigma points of every arc in 200 samples cost
       47,100 CPU-s a flavour.
     - medium
     - Three Monte Carlo points an arc class, the card check at each arc's four corners and centre (V4),
       and transients stopped at a probed time.
     - tests/ngspice.test ``ngspice-window-1``. Not built: ``applysigma:montecarlo``,
       ``applysigma:cardqa``, ``applysigma:sigma_budget``.
   * - R13. CI did not fit 60 minutes on two cores, as the first sample cost about 4,550 CPU-s.
     - medium
     - Each stage prints its counts, and ``make budget`` fails past the Makefile's ``BUDGET``. The
       solver's hand case catches the unsquared fault.
     - ``make budget`` in .ci/run (28, 112 and 11,170 transients against 28, 112 and 12,000),
       tests/budget.test ``budget-check-1``. Not built: ``applysigma:fault:unsquared``.
   * - R14. Hashing the key in Tcl serialised the pool, at 1.35 s for bsimcmg.osdi on every job.
     - medium
     - File digests come from ``sha256sum``, once a pool run for each file.
     - tests/cache.test ``cache-program-1``. ``make lib JOBS=8`` on a full cache took 1 min 53 s.
   * - R15. A sigma grid of every second index point has no answer for an even count of points.
     - medium
     - Sigma starts on the nominal index and is refined along the axis that misses (V4).
     - Not built: ``applysigma:sigma_between``.
   * - S1. Global spread written as ``ocv_sigma`` is summed as independent. Along 16 inverters at 0.50 V
       the path sigma is about 11.3 cell sigmas, where OpenSTA reports 4.
     - high
     - Only local variation is written as ``ocv_sigma``, and global spread goes to boundary corners.
     - Not built: ``applysigma:local_variation``, ``applysigma:location_depth``.
   * - S2. Min paths use the slowest side state. AOI222xp33_R at 0.50 V, A1 falling, 40 ps, 5.76 fF took
       197.0 ps in the slowest state and 132.8 ps in the fastest.
     - high
     - Non-unate arcs are split by sense. A group at the fastest state is added where it is more than
       5% or 2 ps ahead at a grid corner, with both edges at its state (W6, W7).
     - tests/arcs.test ``arcs-groups-2``, tests/nominal.test ``nominal-choose-8``, tests/cell.test
       ``cell-6``, ``make lib`` at both corners, min paths of ``make paths``.
   * - S3. Sigma is never checked between its points. Read by value, the third points of a 2560 ps index
       leave a square-root growth interpolated 45% low.
     - medium
     - Sigma is propagated at every interval centre and refined to the bound of R20.
     - Not built: ``applysigma:sigma_between``.
   * - S4. CI runs neither the timed paths nor a sigma gate on most committed cells.
     - high
     - Committed states, paths in .ci/run, and every cell tied to a Monte Carlo report by file digest
       and input key.
     - ``make paths`` in .ci/run. Not built: ``applysigma:montecarlo_ci``.
   * - R16 and G2, one case. AOI222xp33 and FAx1 cannot fit a 50 KB file. AOI222xp33_R at 0.50 V on a
       10 x 8 grid needs about 93 KB with sigma, and FAx1's pin A after one refinement pass 117.8 KB
       (G2).
     - medium
     - Several files of one cell, by related pin, output pin and sense (V2), joined by ``make merge``.
     - tests/library.test ``library-size-*``, tests/cell.test ``cell-files-1`` to ``cell-files-4``,
       tests/edit.test ``edit-join-16`` to ``edit-join-26``.
   * - R17. OpenSTA 3.1 does not carry transition sigma into the next stage, so its path sigma of a
       NAND3xp33_R chain at 0.50 V comes out about 26% low.
     - high
     - The gated path sigma is built from the written tables along OpenSTA's path.
     - Not built: ``applysigma:path_sigma``.
   * - R18. A change of the vt_lin sigma of LVT PMOS reaches only L cells outside the sample, and left
       stale sigma.
     - high
     - The input key of every committed cell is recomputed in CI without simulating.
     - Not built: ``applysigma:input_key``, ``applysigma:montecarlo_ci``.
   * - R19. The local ioff gate missed tenfold, as a 100-fin device with a draw a fin has a tenth of the
       one-fin sigma.
     - high
     - In the local set the ioff device takes one draw at the one-fin sigma.
     - Not built: ``applysigma:monitors``.
   * - R20. Sigma refinement spent the Monte Carlo bound, and 5% or 0.1 ps cannot be met (delay sigma of
       NAND2xp33_R and INVx8_R at 0.50 V missed it at 3 to 11 of 177 centres).
     - medium
     - Refined to 15% or 0.3 ps at interval centres, with a setup of its own (V5). NAND2xp33 in R, L and
       SL replaces INVx8 in the CI sample.
     - Not built: ``applysigma:sigma_between``, ``applysigma:sigma_noise``, ``applysigma:sigma_sample``.
   * - L1. Merge could drop header groups of one name, such as the three ``normalized_driver_waveform``
       groups of 88 shipped files, with no change in report_dcalc.
     - high
     - Header nodes are keyed by kind, name, first value and place, and all are compared.
     - tests/edit.test ``edit-merge-18``, ``edit-merge-12``.
   * - L2. The peer shared applysigma's first parse, and an INVx1 cell_rise value of 999 for 305.864
       left report_dcalc unchanged.
     - medium
     - The peer reads the shipped files too, and libraries are compared through ``sta::write_liberty``.
     - tests/roundtrip.test ``roundtrip-peer-shipped-*``, tests/dcalc.test ``dcalc-9``.
   * - L3. OpenSTA's warnings carry the path, and three decimals hid a change from 11.5932 to 11.5934.
     - medium
     - Warnings are compared by number and count, and values are printed with six digits.
     - tests/dcalc.test ``dcalc-1``, ``dcalc-2``.
   * - L4. A bare ``-set`` date stops OpenSTA, and the kit's FF R file has other
       ``operating_conditions``.
     - medium
     - Set values are quoted as the field was or where they hold blanks. The FF set is refused by field.
     - tests/edit.test ``edit-merge-18``, ``edit-merge-15``.
   * - L5. A tokenizer of one ``regexp -all`` skips what no branch matches.
     - medium
     - None needed, because the pattern ends in ``\S`` and so leaves no character out.
     - tests/liberty.test ``liberty-4.12``, ``liberty-4.16``.
   * - L6. CRLF files read through gzip keep their carriage returns, and in text mode lose them.
     - low
     - Files are read in binary, and every rule takes an optional carriage return.
     - tests/liberty.test ``liberty-4.17``.
   * - L7. A split header lost the licence comment of 88 files, and a dictionary sort put BUFx10 after
       BUFx2.
     - low
     - header.lib and join keep the outer comments, and join sorts by byte order.
     - tests/edit.test ``edit-split-1``, ``edit-split-5``, ``edit-join-10``.
   * - L8. Written with %.6g, 2585 of the 10780 cell_rise values of SIMPLE RVT TT do not double exactly.
     - low
     - Scaled values take the shortest form that reads back as the same double.
     - tests/edit.test ``edit-scale-1``, ``edit-scale-8``.
   * - G1. The grid depends on the run's cells, as INVx8 sets the first slew (2.36 to 2.74 ps at 5 ps,
       0.18 fF, 0.50 V).
     - high
     - ``make lib`` searches the grid over every cell and commits it, and ``make sample`` reads it.
     - tests/nominal.test ``nominal-search-1``, and ``[[rebuilt]]`` in .ci/run.
   * - G3. Halving the load index down to 0.18 fF doubles INVx8's sigma grid, where one point at 0.30 fF
       interpolates the centre at 3.03 fF within 0.19 ps.
     - medium
     - One point at the least input capacitance and output transition, rounded down to two digits.
     - tests/grid.test ``grid-reach-1`` to ``grid-reach-3``, tests/library.test ``library-reach-*``.
   * - G4. Stages can read stale axes and states left by another run.
     - medium
     - Each stage reads back the file of the stage before in the same run folder.
     - tests/nominal.test ``nominal-tables-4``, ``nominal-grid-1``. Not built for sigma:
       ``applysigma:sigma``.
   * - G5. A header made from a sample lacks the other cells' templates, and OpenSTA drops a table
       without one.
     - medium
     - The grid file records a template for every committed table size, and headers are written from it.
     - tests/edit.test ``edit-join-6``, tests/library.test ``library-templates-*``, ``[[rebuilt]]``.
   * - G6. The limits are not in the input key, yet NAND2xp33_SL, A rising, 1920 ps, 8.64 fF is 0.96 of
       the bound.
     - low
     - The cache key needs none, as the bound only chooses the decks. The input key is to hold them.
     - Not built: ``applysigma:input_key``.
   * - G7. SL cell_fall tables at 0.50 V hold negative delays (NAND2xp33_SL, A rising, 2560 ps, 0.18 fF,
       -122.6 ps).
     - low
     - The 5% is taken of the magnitude.
     - tests/grid.test ``grid-ratio-3``, tests/liberty.test ``liberty-2.5``.
   * - G8. A lower slew at 0.50 V than at 0.70 V is physical (NAND2xp33_SL, 2560 ps, 0.18 fF, 252
       against 433 ps).
     - low
     - No such check is written. The grid fault was shown at short slews.
     - One OpenSTA run of the grid step, not a test.
   * - T1. One non-unate group holds both senses, 35% apart on XOR2xp5_R A to Y rising (0.70 V, 640 ps,
       23.04 fF) and 62% on FAx1_R A to SN (0.70 V, 5 ps, 0.72 fF).
     - high
     - One group a sense, each with a ``when`` that holds in exactly its states.
     - tests/arcs.test ``arcs-groups-3``, tests/cell.test ``cell-5``.
   * - T2. The slew index ends at 2560 ps at 0.70 V and 5120 ps at 0.50 V, and the files grow with it.
     - high
     - A cell of 50,000 bytes or more is left out and listed. The largest file, FAx1_ASAP7_75t_SL.B.lib
       at 0.50 V, has 43,101 bytes (reports/nominal-first-cells.md).
     - tests/library.test ``library-size-*``.
   * - T3. The transition is taken at the delay's state. FAx1_SL A to SN rising (0.70 V, 640 ps,
       0.72 fF) has a transition 2.25 ps shorter there than at another state.
     - medium
     - Step 4a takes the default group's transition at its own state (W2). AOI222xp33_SL A2 to Y
       falling (0.70 V, 10.69 ps, 0.513 fF) was 1.55 of the bound low before it.
     - tests/nominal.test ``nominal-choose-7``, tests/states.test ``states-offgrid-1``.
   * - T4. FAx1_R at 0.50 V with A, B and CI high found no operating point.
     - medium
     - Every bench sets a ``.nodeset`` on each output at its level before the edge, and gmin stays at the
       default (X13). A 1e15 ohm ``rshunt`` also found it, but one INVx8_L transient at 0.70 V took
       92 CPU-seconds with it against 0.55 without.
     - ``make lib`` runs every state of every arc at both corners; tests/nominal.test
       ``nominal-nodeset-1``, ``nominal-nodeset-2``.
   * - T5. The first line of ``ngspice -v`` names no release, and spinit loads code models no deck
       names.
     - medium
     - The key holds the release line and the digests of ngspice, spinit and its code models.
     - tests/cache.test ``cache-program-1``, ``cache-version-1``.
   * - T6. A digest kept for a whole process misses a netlist changed within it.
     - low
     - Digests are kept for one pool run.
     - tests/cache.test ``cache-miss-1``, ``cache-miss-3``.
   * - T7. A lock judged by a local pid fails across hosts, and a wait for a live lock has no end.
     - low
     - A lock holds host and pid, and a wait ends after a fixed count of polls.
     - tests/cache.test ``cache-lock-1`` to ``cache-lock-5``.
   * - T8. The state gap adds to refinement error (FAx1_L, A to SN falling, 0.50 V, 2560 ps, 0.72 fF,
       3.7 ps).
     - medium
     - Not changed. The gap is gated at the bound and reported.
     - signoff ``arcs`` in .ci/run.
   * - T9. No arc of the CI sample has more than one sensitising state.
     - low
     - Not changed. The choice is tested on unequal delays in both orders (W4).
     - tests/arcs.test ``arcs-slowest-1``, ``arcs-choice-1``, tests/nominal.test ``nominal-choose-1``.
   * - T10. With no floor, a 2 ps error on a 3.5 ps delay (INVx8_R, 0.70 V, 5 ps, 0.30 fF) plots as 57%.
     - low
     - Not changed. The report states the 2 ps floor.
     - reports/histograms.md.
   * - T11. The architecture puts ``default_max_transition`` of AO at 4000, where the kit's AO files
       hold 320.
     - low
     - The architecture is the specification's and is not edited here.
     - README.md, whose Liberty section still gives AO as 4000 and is wrong there.
   * - T12. Found in the first full run. Input coupling lifts XOR2xp5_R's output past 10% before its
       edge (0.50 V, 1.7 ps, 0.3 fF), and the first crossing gave 51.6 ps where the edge takes 29.3 ps.
     - high
     - Outputs are measured at their last crossing (``rise=LAST``, ``fall=LAST``).
     - ``make lib`` at both corners.
   * - T13. Found by signoff. FAx1's SN slows with a load on CON (B to SN falling at 0.50 V, 20 ps and
       11.52 fF, 205.6 to 588 ps), and its tables hold CON unloaded.
     - medium
     - Step 4b loads CON (V1).
     - As V1.
   * - V1. A fixed CON load fails signoff. FAx1_R at 0.50 V, A falling, 10 ps and 0.3 fF on SN takes
       57.6 ps with CON unloaded, 67.1 ps at 0.3 fF and 92.0 ps at one CI input (1.13 fF).
     - high
     - Every SN group is characterised with CON carrying the smaller of the point's own load and one
       CI input of the same cell (its greater edge, whole swing).
     - tests/nominal.test ``nominal-carry-1`` to ``nominal-carry-5``, signoff ``arcs`` on every FAx1
       cell of ``make lib``, chain2 (u5, CI to SN with CON driving one CI) in ``make paths``.
   * - V2. With sigma, FAx1's file for pin A holds five groups, 66.0 KB with 12 x 8 sigma tables.
     - medium
     - Split further by output pin and sense, about 27 KB a file. With a group for nearly every state,
       AOI222xp33's file for one pin holds up to ten groups, 48.7 KB without sigma at 0.50 V, and its one
       output and sense leave no further split for sigma tables.
     - tests/cell.test ``cell-files-4`` (FAx1_SL at 0.50 V with eight 12 x 8 sigma tables a group). Not
       built: ``applysigma:sigma``.
   * - V3. Charge over the whole swing leaves max paths of six chains 2.6 to 11.0% slow and slows min
       paths, the unsafe side for hold.
     - high
     - ``rise_capacitance_range`` holds the mean of charge to 50% and the whole swing at both ends, and
       ``fall_capacitance_range`` 0.4 of the way from the first to the second (X4, Y1).
     - tests/deck.test ``deck-pincap-5`` (a second simulation), tests/cell.test ``cell-8``, every path
       of ``make paths``.
   * - V4. Sigma of the old CI sample takes about 66,000 transients, and a card check at every sigma
       point about a million more.
     - medium
     - CI rebuilds only NAND2xp33_L's sigma and checks the rest by input key and at fixed points. Sigma
       starts on the nominal index and is pruned by term.
     - Not built: ``applysigma:sigma_sample``, ``applysigma:cardqa``, ``applysigma:sigma_budget``.
   * - V5. The floor check fails every arc or measures nothing, because the error control sets the step.
     - medium
     - Noise is taken from the perturbation differences at a tenth of ``reltol``, below a third of the
       sigma bound. It reached 1.34 of that at ``reltol`` 1e-4 and 0.30 at 1e-5, so sigma runs at 1e-5.
     - Not built, sigma step: ``applysigma:sigma_noise``.
   * - W1. A sense group of FAx1's SN allows its fastest state too, so a checker that ran the table at
       every allowed state would find it slow there by more than the bound.
     - high
     - Not changed. signoff holds a ``when`` group to the slowest state that its ``when`` allows, which
       is the sense group's own, and OpenSTA takes the least over the live groups for min paths.
     - signoff ``arcs`` on every FAx1 cell and corner of ``make lib``, 2628 of 2628 items passed in the run
       of reports/nominal-first-cells.md.
   * - W2. A transition taken from another state inside a ``when`` group is judged at the named state.
       AOI222xp33_SL A2 to Y falling at 0.70 V, 10.69 ps and 0.513 fF: 15.32 ps against 18.42 ps.
     - high
     - A fastest-state group takes delay and transition at its named state. Only the default group
       takes its transition at a state of its own. A state whose transition is past the groups' least
       by more than the bound gets a group.
     - tests/nominal.test ``nominal-choose-7``, ``nominal-choose-11``, tests/cell.test ``cell-6``.
   * - W3. States are compared at the four grid corners only, and the two failing transitions lie off
       them.
     - high
     - No state runs between the corners, because nine states of AOI222xp33 at every centre cost more
       than its tables. The two points are simulated at every state against the committed groups.
     - tests/states.test ``states-offgrid-1``, ``states-offgrid-2``.
   * - W4. The CI sample has no arc of more than one state, and the input key leaves out the package's
       own code.
     - high
     - The choice is tested in tcltest on unequal values in both orders, and ``make sample`` reads back
       liberty/CORNER/states.tcl. The input key is not built.
     - tests/nominal.test ``nominal-same-1``, tests/arcs.test ``arcs-choice-1``. Not built:
       ``applysigma:input_key``.
   * - W5. Transitions that cross between corners leave no single state within the bound, so a rule on
       one state would drop cells.
     - medium
     - The groups of an arc are judged together, by their greatest in max analysis and their least in
       min analysis, as OpenSTA takes them. A gap past the bound still leaves the cell out. In the run of
       reports/nominal-first-cells.md none was, the largest gap being 1.00.
     - tests/nominal.test ``nominal-choose-3``, ``nominal-choose-5``, ``make lib`` at both corners.
   * - W6. The rising and the falling output have different fastest states on most arcs, and a group of
       one edge loses the other edge once OpenSTA drops the default group under a true ``when``.
     - medium
     - One group for each distinct fastest state, both edges at its state. A group of one edge fails.
     - tests/nominal.test ``nominal-choose-8``, tests/cell.test ``cell-6``, ``cell-7``.
   * - W7. The base of the 5% rule is open. Slowest 100.0 ps against fastest 95.1 ps is 4.90% of the
       slowest and 5.15% of the fastest.
     - medium
     - The lead is taken over the bound at the faster delay, the run that the slower table would be
       judged by.
     - tests/arcs.test ``arcs-choice-5``, ``arcs-choice-6``, tests/nominal.test ``nominal-choose-9``,
       ``nominal-choose-10``.
   * - W8. The 2 ps floor adds up on min paths. Ten stages each 1.9 ps ahead in an unwritten state
       leave a min path 14.5% slow.
     - medium
     - Not changed. The timed paths measure it.
     - Min paths of ``make paths``.
   * - W9. A fastest-state group that misses refinement would drop silently and leave min paths on the
       slowest table.
     - medium
     - A miss in any group leaves the whole cell out and lists it.
     - tests/nominal.test ``nominal-report-1``.
   * - W10. What a part of a split cell holds is undefined, and a join in file order need not give the
       writer's order.
     - medium
     - CELL.lib holds every pin with its attributes and no timing group. A part holds only output pins
       with the timing groups its name says. The writer orders groups by related pin and sense, and the
       join appends parts in byte order of their names.
     - tests/cell.test ``cell-files-2``, tests/edit.test ``edit-join-16``, ``edit-join-20``,
       ``edit-join-26``.
   * - W11. 50 KB is shown on a 12 x 8 placeholder grid only, and refined grids may overflow a part of
       one sense.
     - medium
     - Not changed. A file that still does not fit leaves its cell out with its size. The largest file
       of the run of reports/nominal-first-cells.md is 43,059 bytes (FAx1_SL's part for B at 0.50 V).
     - tests/cell.test ``cell-files-4``, tests/library.test ``library-size-*``.
   * - W12. A stale part of a cell that is no longer split would be joined.
     - medium
     - Rebuilding a cell deletes all its old files first. Digests of a cell's files are not built.
     - ``make lib``. Not built: ``applysigma:input_key``.
   * - W13. A path bench drives one side vector a stage, while an edge may hold two states.
     - low
     - The bench drives the delay state, the one the path delay is judged by, and OpenSTA's stage
       slew then comes from the default group's transition state.
     - ``make paths``, whose report gives each stage's slew from OpenSTA beside the transistor run.
   * - W14. A held side state without a group leaves min analysis on the default group, which the
       README called safe.
     - medium
     - A state more than the bound ahead at a grid corner gets a group (X14).
     - README.md, ``make lib``.
   * - W15. The state of the transition sigma is open where the transition has a state of its own.
     - low
     - Not changed in step 4a.
     - Not built: ``applysigma:sigma``.
   * - W16. SN's states were chosen with CON unloaded: FAx1_L's CI to SN positive_unate at 0.50 V had no
       state group; min analysis was 1.12 bounds slow.
     - high
     - States and gaps use CON loaded as in the tables.
     - tests/written.test ``written-min-1``, ``written-min-2``.
   * - X1. OpenSTA 3.1.0 merges into an output's slew the slews of arcs from pins held constant by
       ``set_case_analysis`` and of ``when`` groups that the constants make false. An XOR2xp5 output
       carried 58.1 ps from its constant B input's arc against 33.6 ps from its live arc.
     - high
     - sta/paths.tcl disables every timing edge whose pin is constant or whose ``when`` is false, and the
       default group that OpenSTA flags once a ``when`` holds, with ``set_disable_timing`` on the edge of
       that instance, and leaves the library unchanged. ``report_dcalc`` of every live group shows that
       each stage's input slew is its driver's live slew.
     - tests/timing.test ``timing-21`` (designs/dead_arc.v at 0.50 V, the NAND2xp33 input at 15.98 ps
       with the handling and 32.80 ps without), ``timing-live-groups-1`` to ``timing-live-groups-9``,
       ``make paths`` in .ci/run.
   * - X2. Charge over the whole swing overstates what a driver sees up to its 50% point where the
       receiver draws its charge late (INVx8: 2.7 to 3.6 fF over the first half of the swing, 5.3 to
       5.9 fF over the second). AOI222xp33_R B2 into an INVx8 input at 0.50 V was 27% slow on its own stage.
     - high
     - As V3. The receiver bench of ``make paths`` measures the stage into the real input and into both
       capacitances, and the README states the limit with its figures.
     - tests/deck.test ``deck-pincap-5``, the receiver bench in reports/paths.md.
   * - X3. FAx1's SN was characterised with CON unloaded, and the CON to SN arc draws OpenSTA's Warning
       1212. A B to SN stage with CON driving two inputs (0.80 fF) at 0.50 V was timed 35.4 ps against
       42.4 ps.
     - high
     - As V1.
     - tests/nominal.test ``nominal-carry-1`` to ``nominal-carry-5``, chain2 in ``make paths``.
   * - X4. The stress chains stand partly outside the 10% gate, and the gated chains pass partly because
       each holds at most one weak cell into an INVx8 input. With the whole swing as the greater end of
       the range, weak cells into several INVx8 inputs came out up to 11.8% slow on max paths at 0.50 V
       (stress3).
     - high
     - Every path of every chain is held to its limit. Both ends of the rising range hold the mean of
       charge to 50% and the whole swing, because on the 144 paths of reports/paths.md at 9a48711 the
       old range left 17 past their limit and the mean none, and the falling range 0.4 of the way (Y1).
       The ranges still time NAND2xp33_SL into an INVx8_SL input with its output open 15.7% fast, and
       AOI222xp33_R into INVx8_R up to 11.7% slow (reports/paths.md).
     - ``make paths`` (reports/paths.md), the receiver bench, README.md.
   * - X5. The carried CON load times FAx1's SN wrong wherever CON's load differs from the table's. FAx1_R
       at 0.50 V, A falling, 10 ps and 0.3 fF on SN: 58.7 ps with CON open and 68.3 ps with CON at 0.3 fF,
       against 92.0 ps with CON into one CI. A CON left open is timed slow on max paths (stress4, 16.5%
       at 0.70 V), and a switching CON into one CI fast on min paths, where the fastest-state group holds
       CON open (stress6, 12.3% at 0.70 V; chain4's FAx1 stage 30.4% fast on its own, its path 9.8%).
     - medium
     - Every SN group holds CON at the smaller of SN's load and one CI. OpenSTA 3.1.0 times a 3-D table
       on ``related_out_total_output_net_capacitance`` as if CON were open and warns on a group related
       to CON, so a path whose FAx1 CON load is more than 5% off the table's is held to 20%, as the
       requirements allow a class. Such a stage alone came out 25.6% fast (sum1 at 0.70 V), and a CON open
       times min analysis slow (stress4 +12.0%).
     - ``make paths`` (chain6, stress4, stress6, sum1 to sum3), tests/paths.test ``paths-carried-1`` to
       ``paths-carried-3``, README.md.
   * - X6. Where the default group takes its transition at another state than its delay, the bench
       drives the delay state and OpenSTA carries the other state's slew (FAx1_R CI to SN positive,
       rising, 0.50 V: 129.1 ps against 111.6 ps).
     - medium
     - Not changed (W2, W13). The slower slew leaves max paths slow, on the safe side.
     - ``make paths``, whose stage table gives OpenSTA's slew beside the transistor run's.
   * - X7. The check could pass while OpenSTA 3.1.0 without the dead-arc handling times the library
       more than 10% off.
     - medium
     - ``make paths`` also times every path without the handling and reports both.
     - reports/paths.md.
   * - X8. The chain's operating point could settle with a net away from its logic level, and the
       nodesets reach no node inside a cell.
     - low
     - Every net of the path is read before the edge and must be within 10% of the supply of its
       logic level, or the run fails by name.
     - tests/paths.test ``paths-reader-2``.
   * - X9. Only whole paths are gated, so errors of opposite sign on two stages can cancel.
     - low
     - Not gated. The stage table of the worst path marks every stage more than 15% off.
     - reports/paths.md.
   * - X10. Found in the first runs. A whole chain's operating point failed with gmin and source
       stepping (chain2 at 0.50 V, stress1 at 0.70 V) where the cells off the path held their other
       inputs low and left stack nodes floating (``singular matrix`` at xr6.n_6_1, a NAND2xp33_R with B
       low).
     - high
     - Cells off the path hold their other inputs at the state their input capacitance was measured in,
       and every net has a ``.nodeset`` at its logic level. Every chain run of both corners converges,
       stress3's min path with its input falling at 0.50 V through ngspice's transient operating point
       (``optran``, 1 us in 100 ps steps).
     - tests/paths.test ``paths-receivers-1``, ``paths-receivers-2``, ``paths-levels-1``,
       ``paths-levels-2``, ``make paths``.
   * - X11. Found in the first runs. At 9 of 216 pin edges the charge to the 50% point is larger than
       over the whole swing (XOR2xp5 B rising, FAx1 A and CI rising, up to 8.6% at 0.70 V).
     - low
     - The range holds a weighted sum of the two at both ends, so their order does not matter.
     - tests/cell.test ``cell-9``.
   * - X12. Found in the first runs. At FAx1's fastest state a sense group and a full-state group both
       hold, and a first script disabled the one that allows more states.
     - medium
     - Every group whose ``when`` holds stays live, as OpenSTA uses the library (W1). A sense group
       stayed live beside a held state's group, and max analysis took the slower state, so a sense whose
       every state has a group is written without its sense group.
     - tests/timing.test ``timing-live-groups-1``, tests/cell.test ``cell-20``, tests/paths.test
       ``paths-groups-1``, ``paths-groups-2``.
   * - X13. FAx1_R at 0.70 V, CI to SN when ``(A * B)``: rise_transition 8% above its state's run
       (210.8 against 195.2 ps at 2560 ps, 0.32 fF).
     - medium
     - gmin back at its default; 1e-11 drew the transition out.
     - tests/written.test ``written-1``, ``written-2``.
   * - X14. Held side inputs and FAx1 CON into a CI: held1 +13.5% at 0.50 V, sum1 -27.7% at 0.70 V.
     - high
     - State groups past the bound, CON loaded in every SN group, mean range (X4, X5).
     - ``make paths``.
   * - Y1. A weak cell into an INVx8 driving five or six INVx8: +10.7% on INVx8_R at 0.70 V and
       INVx8_L at 0.50 V.
     - high
     - Falling range at w = 0.4: within +9.0%. INVx8_R stays out at 0.50 V, +12.1%
       (asap7:liberty:INVx8_ASAP7_75t_R/tt_0p50v_25c/present).
     - ``make paths`` weak5, weak6 chains.
   * - Y2. SN's error grows with CON's load: FAx1_L at 0.50 V, -19.4% with CON into two CI, -34.2%
       into one INVx8.
     - high
     - FAx1 left out at both corners in R, L and SL (asap7:liberty:FAx1_*/*/present).
     - ``make paths`` fork, fork3, sum_inv8 chains.
   * - Y3. A chain that holds a left-out cell gates nothing, so a written cell may lose its only gated
       path. At 0.50 V BUFx4_R, BUFx4_SL, NAND3xp33_R and XOR2xp5_R stood on no gated path.
     - high
     - chain7 holds them, and chain8 BUFx4_L, without INVx8_R or FAx1, and ``make paths`` fails when
       a written cell stands on no stage of a gated path.
     - tests/paths.test ``paths-left-3``, ``make paths``.
   * - Y4. With INVx8_R left out a design maps weak R cells onto INVx8_L and INVx8_SL, which no chain
       measured.
     - medium
     - The cross chains time NAND2xp33_R and AOI222xp33_R into both, within +6.7% at 0.50 V.
     - ``make paths`` cross chains.
   * - Y5. A weight for INVx8_R alone (0.25 at 0.50 V) holds every path of the probe but the forks, and the shared
       sweep leaves a window between w = 0.4125 and 0.4147 by linear interpolation.
     - medium
     - Not taken. No measurement gives INVx8_R its own weight, and a window narrower than the four
       digits of a written capacitance is no margin.
     - None.
   * - Y6. A receiver model that follows the receiver's load (CCS ``receiver_capacitance``) was not
       tried before leaving a cell out.
     - medium
     - Not tried. The dmp_ceff and ccs_ceff sources of OpenSTA on GitHub take a receiver's load as one
       constant capacitance. The 3.1.0 build's source and the prima calculator were not read.
     - None.
   * - Y7. A left-out row could stand after its cell stops missing, and a split cell's part files could
       bring it back into the written library.
     - medium
     - ``make paths`` fails on a left-out cell with no path past its limit, and ``join`` drops a left-out
       cell's parts with it.
     - tests/paths.test ``paths-left-2``, tests/edit.test ``edit-join-leave-3``.

tests/review.test fails when a row cites a pending row that signoff/pending does not hold, or a test id
that no test file defines.
