Design review
=============

A second review worked four cases through the specification and the
architecture. The table keeps each case that held, its severity, the fix and
what covers it. Only the second case was simulated. The others rest on the
arithmetic of the case and on reading the architecture, because the parts they
concern (sigma tables, Monte Carlo, timed paths) are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 28 8 40 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Global spread written as ``ocv_sigma``. Along 16 equal inverters at
       0.50 V the 8 falls share the NMOS parameters and the 8 rises the PMOS
       ones, so the path sigma is about 11.3 s, while OpenSTA adds the cells
       as independent and reports 4 s.
     - high
     - Write only local variation, independent for each transistor, as
       ``ocv_sigma``; carry the global spread in shifted-corner libraries;
       gate OpenSTA's path sigma against a path Monte Carlo.
     - not built; signoff/pending ``applysigma:local_variation``
   * - Min paths use the slowest side state. AOI222xp33_R at 0.50 V, A1
       falling, 40 ps, 5.76 fF: 197.0 ps in the slowest state (A2 = B1 =
       C1 = 1) and 132.8 ps with A2 = 1 and the other side inputs low, a
       third faster, so a hold check on the slowest table is optimistic.
     - high
     - A second timing group for each arc at its fastest side state, with
       its own sigma, used for min paths. The cells written today have one
       sensitising state an arc, so their min and max tables are the same.
     - simulated with decks/arc.sp on the kit netlist; not built;
       signoff/pending ``applysigma:fastest_state``
   * - Sigma is never checked between its grid points. Read by value, the
       one-third and two-thirds points of a slew index that reaches 2560 ps
       are 640 and 1280 ps, so nearly every real slew falls in the first
       interval, where a square-root growth is interpolated 45% low.
     - medium
     - Choose sigma points by index position, simulate sigma at interval
       centres including the last and refine to 15% or 0.3 ps, and place
       Monte Carlo points off the grid.
     - not built; signoff/pending ``applysigma:sigma_between``
   * - CI runs neither the timed paths nor a sigma gate on most committed
       cells, and the side states that the paths need are only under build/.
     - high
     - Commit the chosen states, run the timed paths in .ci/run, and gate
       every committed cell on a committed Monte Carlo report tied to the
       digest of its cell file, failing when it is missing or stale.
     - not built; signoff/pending ``applysigma:paths`` and
       ``applysigma:montecarlo_ci``
