Design review
=============

Before any design work the architecture was reviewed by readers who had no
part in it and were given only the requirements and the architecture.
Concrete cases were worked through it at the worst corner with real loads and
parasitics, its budgets were recomputed, and a fault was kept only where a
failing case shows it. Every later change to the architecture is reviewed the
same way.

Cases R1 to R15 come from the first review, S1 to S4 from four cases read from
the requirements and the architecture, and R16 to R20 from the review of the
revised architecture. Where a later case changed a fix, the row gives the fix
as it stands. A part that is not built yet names its row of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. Yosys cannot map onto the first six cells. ``abc -liberty``
       stopped at an assertion on every design, even ``y = ~(a&b&c)``, and a
       library of INVx8 and NAND3xp33 alone was refused ("only 2 cell
       classes"), because ABC finds no two-input gate among INVx8, BUFx4,
       NAND3xp33, AOI222xp33, XOR2xp5 and FAx1.
     - high
     - NAND2xp33 joins every flavour and the CI sample. A check maps
       designs/ onto each written library and fails on any Yosys or ABC
       error.
     - ``make map`` in .ci/run maps designs/cmp4.v onto the joined library of
       each corner and fails on an error or assertion in the Yosys log, or
       when no cell is mapped. NAND2xp33 in R is in spec/cells.tcl and the
       sample. L and SL are not built yet
       (``asap7:liberty:NAND2xp33_ASAP7_75t_L/*/present``,
       ``asap7:liberty:NAND2xp33_ASAP7_75t_SL/*/present``).
   * - R2. The simulator setup was left open. NAND3xp33_SL, A falling, at
       0.50 V, 320 ps and 0.72 fF gave 35.24 ps with the sign-off setup and
       35.48 ps with a fine fixed step, but 32.45 ps (2.8 ps low) with gear
       at the default trtol and a 25 ps step, and a wrong crossing with
       trapezoidal integration. The midpoint check compares the project's
       runs with each other and cannot see this.
     - high
     - One setup in decks/options.sp, at least as tight as the sign-off
       setup, and a test that holds a light-load, long-slew point of every
       cell within 1% of a fine fixed step.
     - Every deck includes decks/options.sp, and tests/deck.test
       ``templates-1`` checks each template for the include.
       tests/ngspice.test ``step-CELL`` holds the delay and transition at the
       last slew and the first load of the committed 0.50 V table of each
       cell of spec/cells.tcl (2560 ps and 0.3 fF) within 1% of a 0.05 ps
       fixed step.
   * - R3. Timed paths met other side states than the tables. AOI222xp33_R,
       A1 falling, 5.76 fF, 0.50 V took 187 ps at the slowest side state and
       122 ps with every side input low. One such stage in a 500 ps path
       puts STA 13% high.
     - high
     - The chosen state of every arc is recorded and committed in
       liberty/CORNER/states.tcl (S4). The path benches use chains whose side
       inputs are ports driven to that state, and an unreachable state fails
       by name.
     - Partly built. Characterisation writes the state of every arc edge to
       CORNER/states.tcl in its run folder and builds its decks from the file
       read back (tests/nominal.test ``states-1``, tests/arcs.test
       ``states-2`` to ``states-6``). The committed states, the path benches
       and the failure by name are not built yet (``applysigma:paths``).
   * - R4. The Monte Carlo gate could not see a swapped early and late or a
       wrong variance solve. The gated figure
       ``sqrt((early^2 + late^2)/2)`` is the same either way round, and the
       Monte Carlo draws from the solved variances, so unsquared
       sensitivities pass it.
     - high
     - Device benches run in every sample deck, and the sample sigma of each
       monitor is gated against its stated sigma, with ioff taken as a log.
       The late and early side is gated against the semi-deviation ratio at
       the most asymmetric point of each class.
     - Not built yet (``applysigma:monitors``, ``applysigma:montecarlo``).
   * - R5. The statistical mode of OpenSTA crashes when switched on after
       timing. On OpenSTA 3.1.0, ``sta::set_pocv_mode normal`` after any
       timing update ended in a segmentation fault or
       ``free(): invalid pointer``, with the kit's own INVx8 library too.
       ``report_dcalc`` prints one table under both labels, the late one with
       ``-max`` and the early one with ``-min``.
     - high
     - The mode and quantile are set first, in an ``sta`` process of their
       own, and early and late are read with ``-min`` and ``-max``.
     - Not built yet (``applysigma:path_sigma``).
   * - R6. The variance solve could clamp silently. With vt, idsat and ioff
       alone, the weighted matrix of the NMOS flavours had singular values
       1.48, 1.44, 1.41, 0.29, 0.08 and 0.01. With the stated vt sigma of RVT
       lowered by 10%, the solver returned an L variance 6.1 times too large
       and EOT exactly zero, with a worst residual of 2.8%, which any
       workable tolerance passes.
     - high
     - A solve is accepted only with every variance strictly positive,
       residuals within tolerance and the smallest singular value above a
       floor. DIBL and gate capacitance join the monitors. A consistent case
       must pass, and vt of RVT at 0.9 and idsat of RVT at 0.9 must fail
       loudly.
     - Not built yet (``applysigma:variance``, ``applysigma:monitors``).
   * - R7. No independent check caught a swap upstream of the writer. A
       patch that swaps the pair inside the sigma code reaches both the
       Liberty and its record, so comparing them finds nothing. The
       asymmetry is large, since NAND3xp33_R falling at 5.76 fF and 0.50 V
       moved +24.0 ps and -18.5 ps for PHIG of +20 and -20 mV.
     - high
     - A second simulation moves all parameters together along the slow and
       the fast direction at one sigma, and the two shifts must equal late
       and early within 10%, in order. The hand case of the solver uses
       sensitivities that are neither 0 nor 1, one of them negative.
     - Not built yet (``applysigma:sigma``,
       ``applysigma:fault:early_late``, and ``applysigma:variance`` for the
       hand case).
   * - R8. The CI sample could not host the merge fault. INVx8 was built
       only in R and NAND3xp33 only in SL, so a patch that writes the sigma
       of one flavour into another had no partner. It would either do
       nothing or crash, and neither is a catch.
     - high
     - NAND2xp33 in R and SL carries the merge fault (revised by R20 from
       INVx8 in SL).
     - Not built yet (``applysigma:fault:merge_sigma``,
       ``applysigma:merge``,
       ``asap7:liberty:NAND2xp33_ASAP7_75t_SL/*/present``).
   * - R9. The reduced-supply corner ran past its grid, and the maximum
       transition of the header was left to chance. NAND3xp33_R at 0.50 V
       has an output transition of 1.64 ns at 46.08 fF against a last slew
       index of 320 ps. Linear extrapolation from the last interval
       predicted 424.7 ps at 1280 ps of input slew where ngspice gave
       321.1 ps, 32% high. ``default_max_transition`` is 320 in the INVBUF
       file and 4000 in SIMPLE and AO.
     - high
     - The slew index of each corner is extended to cover its own largest
       output transition, and the driver waveform gains rows. max_transition
       and max_capacitance follow the last index, and the header is read as
       a named list of fields.
     - tests/grid.test ``greatest-1`` and ``extend-1`` to ``extend-5`` cover
       the extension, and tests/nominal.test ``search-1`` and ``search-4``
       the search that uses it. tests/library.test ``limits-CORNER`` holds
       max_transition, max_capacitance and default_max_transition of the
       committed files to the last index points. tests/kit.test
       ``header-1`` and ``header-2`` stop on a disagreeing header field and
       leave default_max_transition out. The added driver-waveform rows are
       written, but no test reads them back.
   * - R10. The cache could serve stale results. The key left out the
       prepared netlist that each deck includes and any ``.spiceinit``, so a
       fix to netlist preparation would have reused old results in developer
       builds while CI, with an empty cache, got different numbers.
     - high
     - The key holds the digest of every file the deck reads and the
       template and reader versions. ngspice runs with ``-n`` and loads the
       OSDI with ``pre_osdi``, and writers use their own temporary names. A
       test shows that one changed byte in an included netlist misses the
       cache.
     - Partly built. ngspice runs with ``-n`` (lib/applysigma/pool.tcl),
       every deck loads the OSDI with ``pre_osdi`` (``templates-1``), every
       file a run writes goes through one writer with a temporary name of
       its host, process and count, and .ci/run runs with an empty HOME.
       The cache, its key and the stale-key test are not built yet
       (``applysigma:cache``).
   * - R11. ngspice ignored the one-thread setting. Two NAND3xp33 jobs pinned
       to two cores with OMP_NUM_THREADS=1 took 630 s each, and about 2 s
       with ``set num_threads=1``. ngspice sets its own thread count (two)
       and does not read the variable, so two workers put four spinning
       threads on two cores.
     - medium
     - Every deck sets ``num_threads=1``, and a test runs two decks at once
       and fails above 1.2 CPU-seconds a second.
     - tests/deck.test ``templates-1`` and tests/ngspice.test ``threads-1``.
   * - R12. The full study did not fit a session. Measuring all 16
       sigma-grid points of every arc in each of 200 samples costs
       47,100 CPU-s a flavour, and the whole study 48 to 61 CPU-hours, which
       is 24 to 30 hours on two workers.
     - medium
     - The Monte Carlo measures three named points an arc class, the card
       check runs on the sigma grid and reuses the nominal and one-sigma
       runs, and transients stop at a time taken from a probe. Finger
       grouping and the pruning of transistors that stay off were added when
       the budget was measured again (0.15 s a transient for INVx8 at the
       largest slew and load, 0.07 s for NAND3xp33), which puts the study at
       27 to 41 CPU-hours.
     - Partly built. Every arc transient stops at a time from a probe of
       the slowest point of its arc, and tests/ngspice.test ``window-1`` fails a
       crossing outside the window. The Monte Carlo points and the card
       check are not built yet (``applysigma:montecarlo``,
       ``applysigma:cardqa``), nor are finger grouping and pruning
       (``applysigma:sigma_budget``).
   * - R13. CI did not fit 60 minutes on two cores. The first sample cost
       about 4,550 CPU-s (38 to 48 minutes on two workers) before tests,
       signoff and planted faults. The unsquared-sensitivity fault, caught by
       the Monte Carlo, would have simulated every sample deck again for
       another 34 minutes.
     - medium
     - The changes of R12 bring the sample to about 500 CPU-s, that fault is
       caught by the hand case of the solver through a ``command`` entry, and
       each stage prints its simulation count against a fixed budget of
       counts. The sigma work of the sample, measured again at about 15,500
       transients (16 minutes on two cores) plus 9 to 27 minutes of Monte
       Carlo, also needs finger grouping and pruning.
     - Partly built. ``bin/applysigma characterise``, run by ``make sample``
       in .ci/run, prints the decks, transients and CPU-seconds of each
       stage. The fixed budget is not stated yet (``applysigma:budget``), and
       the hand-case fault is not built yet
       (``applysigma:fault:unsquared``), nor are finger grouping and pruning
       (``applysigma:sigma_budget``).
   * - R14. Hashing the key in Tcl serialised the pool. The tcllib SHA-256
       here has no accelerator and hashes 0.55 MB/s, which is 1.35 s for
       bsimcmg.osdi on every job, hit or miss, and 10 to 13 s for a prepared
       flavour netlist.
     - medium
     - File digests come from ``sha256sum``, once a run for each file.
     - Not built yet (``applysigma:cache``).
   * - R15. A sigma grid of every second index point was not always
       possible. After refinement an index can have an even number of
       points, so "every second point, both ends included" has no answer.
     - medium
     - Sigma tables start from four points an axis, both ends and the points
       at one third and two thirds of the index by position (S3), and are
       refined between them (R20).
     - Not built yet (``applysigma:sigma``, ``applysigma:sigma_between``).
   * - S1. Global spread written as ``ocv_sigma``. OpenSTA adds cell sigmas
       as independent. Along 16 equal inverters at 0.50 V the 8 falls share
       the NMOS parameters and the 8 rises the PMOS ones, so the path sigma
       is about 11.3 cell sigmas, while OpenSTA reports 4. On NAND2xp33_R
       and INVx8_R at 0.50 V the global sigma is 1.0 to 4.9 times the local
       one.
     - high
     - Variation is split. Local parameters (L, TFIN and DELVTRAND as
       instance parameters of each transistor, one-fin variances scaled by
       1/nfin) are solved from stated local monitor sigmas and written as
       ``ocv_sigma``. Global parameters are reported for each arc now and
       carried by boundary-corner libraries in the later release.
       Propagation for each transistor matched a 200-sample Monte Carlo
       within 3% on four edges.
     - Not built yet (``applysigma:local_variation``, and
       ``applysigma:location_depth`` for the boundary corners).
   * - S2. Min paths use the slowest side state. AOI222xp33_R at 0.50 V, A1
       falling, 40 ps, 5.76 fF took 197.0 ps in the slowest state (A2 = B1 =
       C1 = 1) and 132.8 ps with A2 = 1 and the other side inputs low, a
       third faster, so a hold check on the slowest table is optimistic.
     - high
     - A second timing group with ``when`` and ``sdf_cond`` at the fastest
       state, with its own sigma, wherever that state is faster by more than
       5% or 2 ps. Non-unate arcs are split by sense, and timed min paths are
       driven to the fastest state.
     - Not built yet (``applysigma:fastest_state``, and
       ``applysigma:paths`` for the min paths). The cells written now have
       one sensitising state an arc, and characterisation stops on a cell
       with more, so their min and max tables are the same.
   * - S3. Sigma is never checked between its points. Read by value, the
       one-third and two-thirds points of a slew index that reaches 2560 ps
       are 640 and 1280 ps, so nearly every real slew falls in the first
       interval, where a square-root growth is interpolated 45% low.
     - medium
     - Sigma points are chosen by index position, sigma is propagated at
       every interval centre including the last and refined to the bound of
       R20, and Monte Carlo points are placed off the grid.
     - Not built yet (``applysigma:sigma_between``).
   * - S4. CI runs neither the timed paths nor a sigma gate on most
       committed cells, and the side states that the paths need are only
       under build/.
     - high
     - The states are committed in liberty/CORNER/states.tcl, the timed and
       statistical paths run in .ci/run, and every committed cell is tied to
       a committed Monte Carlo report by its file digest and its input key
       (R18). A missing or stale report fails.
     - Not built yet (``applysigma:paths``, ``applysigma:montecarlo_ci``).
   * - R16. AOI222xp33 and FAx1 could not fit a 50 KB file. AOI222xp33_R at
       0.50 V on a 10 x 8 grid needs twelve timing groups (slowest and
       fastest for six inputs), about 44.5 KB of nominal tables and 93 KB
       with 6 x 5 sigma tables. The fallback of fewer sigma points and then
       leaving the cell out would have dropped two required functions in
       every flavour.
     - medium
     - A large cell is written as several files of that one cell, one for
       each related pin. Each is a complete ``cell`` group under 50 KB that
       parses alone, and ``make merge`` joins them into one cell group.
     - Partly built. tests/library.test ``size-CORNER`` holds every
       committed cell file under 50 KB, and ``make merge`` joins the header
       and cell files of a corner. The files for each related pin and their
       join into one cell group are not built yet (``applysigma:cell_split``,
       where the review of the grid changes found that FAx1 needs one file a
       timing group).
   * - R17. The path sigma of OpenSTA cannot meet a path Monte Carlo. In a
       NAND3xp33_R chain at 0.50 V a DELVTRAND shift of -30 and +30 mV in
       stage 1 moved stage 1 by -5.61 and +7.64 ps and stage 2 a further
       -1.71 and +2.79 ps through the output slew. OpenSTA 3.1 does not
       carry transition sigma into the next stage (ten times the transition
       sigma left the 3-sigma arrival unchanged), so its path sigma comes
       out about 26% low against a 15% gate.
     - high
     - The gated path sigma is built from the written tables along the path
       that OpenSTA reports, with the slew term correlated. The OpenSTA
       figure is reported beside it with its shortfall, and the README
       states the limitation.
     - Not built yet (``applysigma:path_sigma``).
   * - R18. A change of the specification that reaches only cells outside
       the sample left stale sigma. Changing the local vt_lin sigma of LVT
       PMOS moves only the L cells. None was in the CI sample, and their
       digests still matched.
     - high
     - The input key of every committed cell is recorded and computed again
       in CI without simulating, and a mismatch fails. NAND2xp33 in L joins
       the sample.
     - Not built yet (``applysigma:input_key``, ``applysigma:montecarlo_ci``
       and ``asap7:liberty:NAND2xp33_ASAP7_75t_L/*/present``).
   * - R19. The gate on the local ioff monitor missed by a factor of ten.
       The 100-fin ioff device, with independent draws for each fin, varies
       with one tenth of the one-fin sigma, while its sensitivities were
       taken with the whole device moving.
     - high
     - In the local set the ioff device takes one draw at the one-fin sigma,
       as the specification states.
     - Not built yet (``applysigma:monitors``).
   * - R20. Sigma refinement spent the whole Monte Carlo bound. With
       interpolation allowed 15% at the points where the Monte Carlo judges
       and a sampling error of 5.0% on a standard deviation from 200
       samples, a point interpolated 12% low with a 3% method bias misses 47%
       of the time, and about 1,500 single-point comparisons would drop about
       ten arcs by chance. A tighter bound of 5% or 0.1 ps cannot be met.
       Propagation at every point and interval centre of the committed grids
       of NAND2xp33_R and INVx8_R at 0.50 V (26,915 transients) missed it in
       delay sigma at 3 to 11 of 177 centres (worst 11.1%) and in transition
       sigma at 25 to 44, mostly from a numerical floor of 0.46 ps at long
       slews with a maximum step of a twentieth of the window.
     - medium
     - Sigma tables are refined to 15% or 0.3 ps against propagation at
       interval centres. The Monte Carlo judges sigma propagated at its own
       points, pooled over each arc class, and the value of the written
       table there is reported without a gate. Sigma runs get their own
       numerical setup, whose floor, measured at the four grid corners of
       every arc, must stay below 0.1 ps. INVx8 leaves the CI sample, and
       NAND2xp33 joins it in R, L and SL.
     - Not built yet (``applysigma:sigma_between``,
       ``applysigma:montecarlo``). The Makefile sample still holds
       INVx8_ASAP7_75t_R (``applysigma:sample``), and NAND2xp33 in L and SL
       waits on ``asap7:liberty:NAND2xp33_ASAP7_75t_L/*/present`` and
       ``asap7:liberty:NAND2xp33_ASAP7_75t_SL/*/present``.

Review of the grid, stage file and template changes
---------------------------------------------------

The second step changed the architecture in four places: the load index
reaches down to the smallest input capacitance and the slew index down to the
smallest output transition, stages hand on their results through files,
each header defines every template of its cell files, and the refinement
bound is read from the locked limits and ranked by error over bound. A reader
given only the requirements and the architecture worked cases through these
changes with ngspice, OpenSTA and Yosys runs of its own at 0.50 V. G3 changed
the design before it was built.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1. The grid depends on the cells of the run. Output transitions at
       5 ps and 0.18 fF, 0.50 V, were 2.74, 2.36 and 2.50 ps for INVx8 in R,
       L and SL. A sample without INVx8 keeps 5 ps as its first slew while
       the full list reaches lower, and INVx8_SL's 2.5026 ps against a
       halving step of 2.5 ps flips to 2.4987 ps with a finer step, so a
       sample and a full run can write axes of different lengths.
     - high
     - The grid of a corner is taken from every cell of spec/cells.tcl,
       never from the cells a run writes. Each index reaches down by one
       point at the floor rounded down to two digits (G3), so a near tie
       moves one index value a little instead of adding an axis point.
       Committing the grid of each corner for sample runs to read is not
       built yet.
     - tests/nominal.test ``search-1`` and ``search-2``. ``[[rebuilt]]`` in
       .ci/run compares the fresh sample with the committed files. The
       committed grid is ``applysigma:grid_file``.
   * - G2. FAx1 cannot stay under 50 KB. With the grid at 12 x 9 and one
       refinement pass (NAND2xp33_SL, A rising, went from 12 x 8 to 14 x 11
       with every centre passing), one file of FAx1 for related pin A with
       fastest-state groups measured 117.8 KB in the writer's layout.
     - medium
     - One file a timing group, each about 20 KB for FAx1 at 14 x 11 with
       sigma, joined into one cell by ``make merge``.
     - Not built yet (``applysigma:cell_split``).
   * - G3. Halving the load index down to the smallest input capacitance
       adds points that interpolation does not need. INVx8 gained five load
       points (0.18 to 2.88 fF), which doubles its sigma grid from 70 to 144
       points (about 1,800 to 3,700 CPU-s a flavour). With one point at
       0.30 fF the centre at 3.03 fF interpolated within 0.19 ps in delay
       and 0.03 ps in transition.
     - medium
     - One point at the smallest input capacitance, and at the smallest
       output transition, each rounded down to two digits, and refinement
       adds midpoints where they are needed. In the run of
       reports/nominal-first-cells.md INVx8 at 0.50 V gained one load
       midpoint (3.03 fF) and ended at 16 x 9.
     - tests/grid.test ``floor2-1``, ``reach-1`` to ``reach-3``;
       tests/library.test ``reach-CORNER`` holds every committed table to
       the least committed input capacitance and output transition.
   * - G4. Stages can read stale axes and states. Sigma points chosen by
       position from an axes file of a 10-point sample run would start at
       5 ps while the committed table starts lower, and the sigma check
       covers only its own intervals. The states file carries nothing that
       ties it to the grid at whose corners the side-state search runs.
     - medium
     - Each stage of this step reads back the file that the stage before
       wrote in the same run folder. The sigma stage is to take its axes from
       each cell's own nominal Liberty, and the committed states file is to
       carry each cell's input key.
     - tests/nominal.test ``tables-1`` to ``tables-5``, ``grid-1``,
       ``grid-2``, ``capacitance-1``, ``states-1``. The sigma and path parts
       are not built yet (``applysigma:sigma``, ``applysigma:paths``).
   * - G5. The templates of a header depend on its folder. After refinement
       each arc has its own size (12 x 8, 14 x 11), so a header made from a
       sample's cells differs from the committed one, and a one-cell rebuild
       could lose the templates of the other cells. OpenSTA 3.1 reads a 3 x 3
       table under a 2 x 2 template with no warning, and a missing template
       loses the table with Warning 1253.
     - medium
     - The header is made from every cell file in the output folder, not
       from the cells of the run, so a one-cell rebuild keeps the other
       templates, and ``join`` stops on a missing template. A fixed set of
       templates was not taken, because ABC asserted on a table whose size
       differs from its template's in the first step. A sample that is a
       subset of the committed cells is not handled yet.
     - tests/cell.test ``header-1``, tests/edit.test ``join-6``,
       tests/library.test ``templates-CORNER``. The subset case is
       ``applysigma:sample_header``.
   * - G6. The limits file is not in the input key. On NAND2xp33_SL, A
       rising, 12 x 8, the centre at 1920 ps and 8.64 fF is 4.79% off (0.96
       of the bound), so a bound of 4.5% would refine it while every
       recorded key stays the same.
     - low
     - The digest of the ``[limits]`` entries that refinement reads joins
       the cache key and the input key.
     - Not built yet (``applysigma:cache``, ``applysigma:input_key``).
   * - G7. Negative delays. SL cell_fall tables at 0.50 V hold negative
       values (NAND2xp33_SL, A rising, -122.6 ps at 2560 ps and 0.18 fF). At
       the centre 1920 ps and 0.27 fF (-76.04 ps, 1.10 ps off) a signed 5%
       gives a ratio of 0.55 and the magnitude 0.29.
     - low
     - The 5% is taken of the magnitude, and the number readers accept a
       leading minus.
     - tests/grid.test ``ratio-3``, tests/liberty.test ``liberty-2.5``.
   * - G8. A lower slew at 0.50 V than at 0.70 V is physical at long input
       slews. At 2560 ps and 0.18 fF NAND2xp33_SL gives 252 ps at 0.50 V and
       433 ps at 0.70 V, so a check that the reduced-supply slew is never
       the smaller one would fail on correct tables.
     - low
     - No such check is written. The comparison that showed the fault of
       the grid was made at short slews (INVx8_R at 5 ps input slew driving
       one NAND2xp33 input: 2.40 ps at 0.70 V, 2.93 ps at 0.50 V, from
       OpenSTA on the merged libraries of this step).
     - The one OpenSTA run named in the fix, not a test.

Review of the Liberty core
--------------------------

The Liberty core added comment nodes for comments that stand inside a
statement, a strict rule for escapes, and the edit commands (subset, merge,
scale and split) with their rules for header fields. A reader given only the
requirements, the architecture and these choices worked cases through them on
the 106 shipped Liberty names, with OpenSTA 3.1, Yosys 0.69 and
liberty-parser 0.0.29. Every fix below was made before the step landed.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1. Merge could drop header groups of the same name. 88 of the 106
       files hold three ``normalized_driver_waveform (waveform_template_name)``
       groups and three ``voltage_map`` attributes, and every INVBUF cell
       names two of the waveforms. Deleting them changed no report_dcalc
       text, so no planned test would have seen the loss.
     - high
     - Header nodes are keyed by kind and name, a complex attribute also by
       its first value and a repeated group by its place among its
       namesakes, and every node of a named field is compared.
     - tests/edit.test ``merge-18`` (the kit's INVBUF in R and SL: three
       waveform groups, three ``voltage_map``, 74 cells read by OpenSTA
       without a warning) and ``merge-12``.
   * - L2. Both the identity test and the peer compare against applysigma's
       own first parse, so a fault there is on both sides. report_dcalc sees
       only the 2 x 2 window that the design interpolates in: INVx1
       cell_rise row 7 changed from 305.864 to 999 left its text identical.
     - medium
     - The peer also reads every shipped file of the fixed list and must
       agree with applysigma's tree of it. The dcalc run also writes both
       libraries back with OpenSTA's ``sta::write_liberty``, from the
       shipped files and from the copies, and the texts must be identical.
     - tests/roundtrip.test ``peer-shipped-*``, tests/dcalc.test ``dcalc-9``
       (the 999 edit fails through write_liberty while report_dcalc stays
       identical).
   * - L3. OpenSTA prints its read warnings with the path and line number
       (ten ``Warning 1212`` lines on SIMPLE RVT TT), and three decimals hid
       a change from 11.5932 to 11.5934.
     - medium
     - report_dcalc text is taken with ``sta::redirect_string_begin`` and
       printed with ``-digits 6``. Warnings are compared by number and
       count, and a report with no arc fails.
     - tests/dcalc.test ``dcalc-1`` and ``dcalc-2``.
   * - L4. A ``-set`` value written bare is unreadable: ``date : $Date: Mon
       Dec  7 13:53:54 2020 $;`` stops OpenSTA with error 164. The kit's FF
       set cannot be merged at all, because its R file (a link to the 250407
       file) has ``operating_conditions (FF_0.77_0)`` and no
       ``input_voltage`` group.
     - medium
     - A set value stays quoted where the field was quoted and is quoted
       where it is more than one bare word. Units and thresholds cannot be
       set. The FF set is refused with the differing field named, which is
       the intended result for headers that differ; a way to take the other
       header nodes from one chosen file is not built, because the project's
       own corners never need it.
     - tests/edit.test ``merge-18`` (a date with spaces, read by OpenSTA)
       and ``merge-15``.
   * - L5. A tokenizer made of one ``regexp -all`` skips what no branch
       matches, so ``area : 1\x;`` would lose its backslash, and an
       unterminated string would be reported at a later line.
     - medium
     - Found sound in this design: the token pattern ends in ``\S``, so
       every character that is not a blank is a token, and a string cannot
       run past its line end unless a backslash continues it.
     - tests/liberty.test ``liberty-4.12`` and ``liberty-4.16``.
   * - L6. A CRLF file keeps its carriage returns when read through gzip and
       loses them when read in text mode, so a continuation rule without
       ``\r`` treats the two differently.
     - low
     - Every file is read in binary, and blanks, continuations and
       continued strings take an optional carriage return.
     - tests/liberty.test ``liberty-4.17``.
   * - L7. A split header that holds only the library's children loses the
       licence comment that 88 files carry outside the library group, and
       a dictionary sort would put BUFx10 after BUFx2 where every shipped
       file has it before.
     - low
     - header.lib keeps the comments outside the library group and join
       keeps them. Join orders cells by name in byte order, as every
       shipped file does.
     - tests/edit.test ``split-1`` and ``split-5`` (the kit's INVBUF
       survives split and join).
   * - L8. Written with %.6g, 2585 of the 10780 cell_rise values of SIMPLE
       RVT TT do not double exactly (64.2117 gives 128.423), and a scale by
       1 rewrites -0.036930 as -0.03693.
     - low
     - A scaled value is written in the shortest form that reads back as
       the same double, and a value that the factor leaves unchanged keeps
       its text.
     - tests/edit.test ``scale-1`` (64.2117 doubles to 128.4234) and
       ``scale-8``.

Review of the side-state search, the grid file and the cache
------------------------------------------------------------

The third step characterises every first cell in R, L and SL. It chooses the
slowest side state of each arc at the grid's four corners, writes non-unate
arcs, commits each corner's grid so that the CI sample starts from it, and
keeps ngspice results in a cache. A reader given only the requirements and
the architecture, with the step's choices, worked cases through them with
ngspice runs of its own on the R, L and SL netlists at 0.70 V and 0.50 V
(runs kept outside the repository). T1, T2, T4, T5, T6 and T7 changed the
design before it was built.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1. One non-unate timing group with no ``when`` holds both senses, and
       the senses cross by far more than the bound. XOR2xp5_R at 0.70 V, A to
       Y rising, 640 ps and 23.04 fF: 266.2 ps with B = 0 (A rising) and
       358.8 ps with B = 1 (A falling), 35% apart; at 0.50 V 50% apart. FAx1
       A to SN differs by 62% (R, 0.70 V, 5 ps, 0.72 fF). The crossing gate
       would have left XOR2xp5 and FAx1 out of every library.
     - high
     - A non-unate arc is written as one group a sense, each with a
       ``when`` that holds in exactly that sense's states, and each edge of
       a group from its slowest state. Within a sense the widest gap at the
       four corners was 1.72% (FAx1_L, 0.50 V) in the reader's runs.
     - tests/arcs.test ``groups-1`` to ``groups-3``, tests/cell.test
       ``cell-5``, tests/nominal.test ``choose-6``.
   * - T2. The corner's slew index is longer than planned. FAx1_R's SN
       transition at 46.08 fF reaches 1323 ps at 0.70 V and 3156 ps at
       5120 ps at 0.50 V, so the doubling ends at 2560 ps at 0.70 V and
       5120 ps at 0.50 V, and every cell's tables gain a row. Scaled from the
       architecture's 38.7 KB at 7 x 7, AOI222xp33 would reach 60 to 64 KB.
     - high
     - The size limit is checked on the written text of each cell (under
       50,000 bytes), and a cell past it is left out and listed with its
       size. With this writer's four-digit rows the largest file is
       FAx1_ASAP7_75t_SL at 0.50 V, 42,437 bytes, and AOI222xp33 stays under
       28.2 KB, so every cell fits until the fastest-state groups come
       (``applysigma:cell_split``).
     - tests/library.test ``size-*`` on every committed file; the
       characterise run's refinement.txt gives each cell's size.
   * - T3. The transition is taken at the delay's slowest state, and no gate
       looks at the transitions of the other states. FAx1_SL at 0.70 V, A to
       SN rising, 640 ps and 0.72 fF: the delay's slowest state gives
       31.37 ps and another state 33.62 ps (7.2%, 2.25 ps).
     - medium
     - Not changed. A timing group stands for one state, so delay and
       transition are taken from that one state. The spread of the other
       states' transitions over the chosen one's is computed from the corner
       runs and reported for every arc edge; the widest was 2.97 of the
       bound (AOI222xp33_L C1 to Y falling, 0.70 V), and signoff passed
       every slew item.
     - tests/nominal.test ``choose-7``; refinement.txt of each run;
       reports/nominal-first-cells.md.
   * - T4. FAx1_R at 0.50 V with A, B and CI high found no operating point
       (gmin and source stepping failed), so the state search could not run
       that state.
     - medium
     - decks/options.sp sets ``gmin=1e-11``, ten times the default. A
       1e15 ohm ``rshunt`` from every node was tried first and also found
       the operating point, but it made one INVx8_L transient at 0.70 V take
       92 CPU-seconds instead of 0.55 and stalled the first full run.
     - ``make lib`` runs every state of every arc at both corners.
   * - T5. The first line of ``ngspice -v`` is a row of asterisks, so a key
       holding it would not change with the ngspice release, and ngspice
       reads spinit and seven code models that no deck line names.
     - medium
     - The key holds the line that names ``ngspice-N`` and the digests of the
       ngspice program, its spinit and every code model that spinit loads.
     - tests/cache.test ``program-1`` and ``version-1``.
   * - T6. A digest kept for a whole process misses a byte changed in an
       included netlist within one process, so the stale-key test could not
       pass.
     - low
     - Digests are kept for one pool run.
     - tests/cache.test ``miss-1`` and ``miss-3`` (one changed byte in an
       included and in a nested netlist, in one process).
   * - T7. A lock judged by a local pid fails with jobs on several hosts,
       and a wait for a live lock has no end.
     - low
     - A lock holds its host and pid, and only a lock of this host whose
       process is gone is taken over, by renaming it aside first. A wait
       for any other lock ends after a fixed count of polls, and the job
       fails naming the lock and its holder.
     - tests/cache.test ``lock-1`` to ``lock-5``.
   * - T8. The state gap and the refinement error add. FAx1_L at 0.50 V, A
       to SN falling: another state is 3.7 ps slower at 2560 ps and 0.72 fF
       (218.77 against 215.08 ps), on top of an interpolation error that
       refinement passed up to 5% against the chosen state.
     - medium
     - Not changed. The gap is gated at the bound and reported for every
       arc edge beside its refinement error. signoff's ``arcs`` check judges
       each table against the slowest state at its own points.
     - signoff ``arcs``; refinement.txt and reports/ give every gap.
   * - T9. Every arc of the CI sample (INVx8, NAND2xp33, NAND3xp33) has one
       sensitising state, so CI never runs the state choice on a real arc
       with several states.
     - low
     - Not changed. The sample is the one that the requirements name. The
       choice is tested on cases with unequal delays in both orders, and
       every committed state was chosen by ``make lib``.
     - tests/arcs.test ``slowest-*``, tests/nominal.test ``choose-*``.
   * - T10. Relative errors plotted with no floor make a 2 ps error on a
       3.5 ps delay (INVx8_R, 0.70 V, 5 ps, 0.30 fF) look like 57%.
     - low
     - Not changed. The histograms show relative error as asked, and the
       report states the 2 ps floor of the bound.
     - reports/histograms.md.
   * - T11. The architecture gives ``default_max_transition`` as 4000 in the
       AO family, where the shipped AO TT files hold 320, and names another
       CI sample than the requirements.
     - low
     - The README gives the shipped values and the requirements' sample.
       The architecture is the specification's and is not edited here.
     - README.md.
   * - T12. Found in the first full run, not by the reader. At a fast input
       edge the coupling from the input lifts the output of XOR2xp5 and of
       FAx1's SN past 10% of the supply before its own edge: XOR2xp5_R at
       0.50 V, B rising with A low, 1.7 ps and 0.3 fF, reached 0.049 V at
       12 ps. Measured at the first crossing, the transition jumped from
       51.6 ps at a 1.7 ps input slew to 29.4 ps at 2.5 ps, three passes of
       refinement could not follow the step, and XOR2xp5 and FAx1 were left
       out of the 0.50 V library in every flavour.
     - high
     - The output is measured at its last crossing of each threshold
       (``rise=LAST``, ``fall=LAST``), which gives 29.3 ps at 1.7 ps, the
       edge itself.
     - ``make lib`` at both corners; the step stands in the first run's
       log, which is not committed.
   * - T13. Found in signoff's spans, not by the reader. signoff loads both
       outputs of FAx1, and SN, whose gate is driven from the carry node,
       slows with a load on CON: B to SN falling with A high or CI high, at
       0.50 V, 20 ps and 11.52 fF, spans 205.6 to 588 ps in signoff's runs.
       The tables of SN are taken with CON unloaded, which is the fast end
       of that span, so a max path through a loaded CON and then SN is
       optimistic. The kit carries this with a CON to SN arc, which OpenSTA
       warns on and the requirements leave out.
     - medium
     - Not changed in this step. Every item passed signoff's ``arcs``
       check. The README states the limitation.
     - signoff ``arcs``; README.md.
