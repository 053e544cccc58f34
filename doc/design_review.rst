Design review
=============

The plan was taken through concrete cases before design work started, some of them with
ngspice runs: normal operation, limits and errors, and the budgets. R11 came later, from a signoff
run on the kit's own tables. Each finding below keeps the case that showed it, the fix in the plan
and what covers it in this repository. Where the part is not built yet, the row of
``signoff/pending`` that tracks it is named.

.. list-table:: First review
   :header-rows: 1
   :widths: 4 18 26 6 26 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Searches whose correct result is "Q holds" were scored the wrong way round.
     - ``dfrtp_4`` removal at tt with D = 1. Q stays reset from a 175 ps release on, but a search
       that counts "no switch" as a fail lands near 104 ps, which STA would accept although the
       reset is lost.
     - high
     - Each constraint takes its correct result from the ``ff`` group and has a declared pass
       side. A hold-type pass is Q within 10 % of its rail over the whole window, and recovery
       plus removal must be positive at every entry.
     - ``tests/test_bisect.py`` runs each step log through the search rules again and refuses a
       RESULT line whose status, widenings, halvings or bracket differ from it.
       ``tests/test_search_spice.py`` runs the search deck of ``sg13g2_dfrbp_1`` in ngspice
       twice. A DR-QR search predicted at 3000 ps, whose boundary near 120 ps lies below the
       sixth widening's reach (976 ps), fails by count. The DR-QF hold searched on tDC, with the
       pass side low, lands within 0.5 ps of the same search on its own axis with the pass side
       high (42.2 and −42.2 ps). The hold-type pass arrives with removal (pending row
       ``ocflop:arcs:RESET_B/removal_rising``).
   * - R2
     - A failed ``.measure`` inside a ``.control`` loop is silent and falls to the ``else``
       branch.
     - ``dfrtp_4`` DR-QR at tDC = 20 ps. Q never switches, ngspice reports ``out of interval``,
       exits with 0, and the comparison takes ``else``.
     - high
     - Every measured vector starts at a sentinel. Switching is decided only from measures that
       always succeed, any other missing measure aborts the deck with a token, and Python checks
       each step log again for order and straddle.
     - ``tests/test_spice.py``
   * - R3
     - The hull of 12 corners on the service box leaves rail sag at the temperature extremes
       unserved.
     - A request at 1.62 V and −55 °C on sky130 was refused for every seed tried.
     - high
     - A sampling box wider than the service region, and a design picked from 20 000 candidates
       by the depth of the service and held-out corners.
     - not built yet (pending rows ``ocflop:surrogate:sampling`` and ``ocflop:surrogate:hull``)
   * - R4
     - Grid midpoints and ``when`` splits were chosen per corner, so corners did not share
       entries.
     - A ``dfrtp_4`` fall transition interval is 2.0 % off at tt but 1.8 % at ss, so the
       midpoint exists at one corner and not the other.
     - high
     - One frozen structure per kit, decided at the nominal corner and committed in the kit file.
       Tables are keyed by index values, and a differing index set is an error.
     - The constraint grids are the first part, at the end of each kit file, written by ``ocflop
       midpoints --write-kit``. ``tests/test_kit.py`` reads them, refuses a garbled or repeated
       entry, an axis that repeats a value and a grid that drops a kit point, and holds the
       committed data to them. ``tests/test_refine.py`` writes a refined grid with unequal axes
       into a kit file and reads back the same axes through ``char``, and ``ocflop char`` holds
       every table it writes to the frozen index sets (``tests/test_char.py``). The delay,
       slew and power grids, ``when`` sets and side states are not frozen yet (pending row
       ``ocflop:surrogate:frozen_structure``).
   * - R5
     - The cost of a corner was 2.5 to 4 times the budget.
     - A ±20 ps warm start needs about 15.5 transients for each of the 327 sky130 constraint
       points.
     - high
     - Brackets come from a prediction (the bench sweep along a row, later the nominal value
       scaled by the delay ratio) with ±10 ps, about 7 transients a point.
     - the measured cost in the Performance table of ``README.md``
   * - R6
     - CI could not rebuild everything within 60 minutes on 2 cores.
     - The planned steps already added up to 57 minutes before prediction, data and mapping.
     - high
     - CI rebuilds a fixed sample of four cells and takes the rest from committed data.
       ``[[rebuilt]]`` holds the committed Liberty to the build.
     - ``.ci/run`` and its printed duration
   * - R7
     - The data runs did not fit a session, and the cache does not outlive one.
     - 16 sky130 corners at 30 core-minutes each come to 8 hours on 2 cores.
     - high
     - Data is committed one corner at a time.
     - not built yet (pending row ``ocflop:surrogate:corner_data``)
   * - R8
     - One Gaussian process over a whole kit cannot be fitted, and predict reran model selection
       on every call.
     - 33 750 training rows need about 64 GB.
     - high
     - One regressor per table, selected once by ``ocflop train`` and committed.
     - not built yet (pending row ``ocflop:surrogate:residual``)
   * - R9
     - A DC operating point cannot pick a flop's stored state, so leakage per state was wrong.
     - Two ``dfrtp_4`` states that differ only in Q share every input, and one ``.op`` answers
       both.
     - medium
     - Each state is set by a transient and checked against its ``when`` before the current is
       averaged.
     - not built yet (pending row ``ocflop:power:leakage_states``)
   * - R10
     - PDP and EDP used ``tpcq`` where the paper uses ``tccq``.
     - With ``tpcq`` the paper's Table 3 comes out 16 to 20 % high.
     - medium
     - PDP = average power × ``tccq``, EDP = PDP × ``tccq``.
     - not built yet (pending row ``ocflop:bench:pdp_edp``)
   * - R11
     - Plain sky130 netlists sit far from the kit's tables.
     - Against plain netlists the kit's ``tt_025C_1v80`` delays are slower by a median of 23 to
       36 %, against Magic's C-only extraction within 6 %.
     - high
     - Every sky130 cell is characterised on its extracted netlist and held to the 10 % bound.
       IHP stays plain with the 25 % bound.
     - signoff ``reference`` at each kit corner, on netlists from ``signoff extract``

Second review
-------------

A second reading of the plan (issue 4) raised six cases. Each was checked with the shortest run
that shows it where a part exists to run. The rule each unbuilt part must follow is stated here
and in its pending row.

.. list-table:: Second review
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Case
     - What we ran, and the status
     - Rule for the part, and what covers it
   * - 1
     - The surrogate takes logs of delays and energies, which can be zero or negative.
     - Holds. One transient of the extracted ``sky130_fd_sc_hd__a21oi_2`` at ``tt_025C_1v80``,
       B1 rising with a 1.5 ns slew into 0.5 fF (A1 = A2 = 0), gave a B1 to Y delay of
       −35.9 ps. Not built yet.
     - The arc's shared parameters are fitted on clearly positive entries only, and delay and
       energy residuals are differences from a signed baseline per entry, as for constraints.
       A table whose entries change sign gets a test. Pending row
       ``ocflop:surrogate:nonpositive_targets``.
   * - 2
     - Leakage, pin capacitance and pulse width have no surrogate model and no held-out bound.
     - Holds for the plan. Not built yet (none of the three is predicted yet).
     - Log leakage per state is modelled against 1/T and VDD, capacitance and pulse width per
       entry, and all three join the held-out comparison with stated bounds. Pending row
       ``ocflop:surrogate:scalar_quantities``.
   * - 3
     - Input edges that leave the output unchanged get no internal power, so an idle clocked
       flop shows none.
     - Holds for the plan. Not built yet (no power is written yet).
     - Input-pin ``internal_power`` for both edges of each input, by state, with the output
       steady; the CLK part is taken off the CLK→Q energy; the tables join the frozen
       structure. Pending row ``ocflop:power:input_pin_internal_power``.
   * - 4
     - Constraint tables are never checked between their widely spaced slew points.
     - Holds. A fresh bisection at the centre of every cell of the four D tables, against
       bilinear interpolation of the committed nominal tables, was off by up to 12.2 ps on
       sky130 ``dfrtp_4`` and 16.9 ps on IHP ``dfrbp_1``, on the optimistic side too
       (``reports/sky130/constraint_midpoints.md``, ``reports/ihp/constraint_midpoints.md``).
       Fixed by the refined grids of R12 below.
     - Before freezing, the midpoints of constraint intervals are simulated at the nominal
       corner and a point is added where interpolation is off by more than 2 ps (R12).
   * - 5
     - No held-out corner lies above nominal VDD, so half of the service region is unproven.
     - Holds for the plan. Folded in: the locked limits of both kits now hold
       ``sunlit_brownout`` (0.90 ×, 125 °C), ``high_rail_cold`` (1.10 ×, −55 °C) and
       ``high_rail_hot`` (1.10 ×, 125 °C) as held-out corners. Not built yet (no held-out corner
       exists yet).
     - Direct held-out data at the three corners, held to the same bounds in ``ocflop proof
       heldout``. Pending rows ``sky130:liberty:CORNER/present`` and ``ihp:liberty:CORNER/present``
       for each, and ``ocflop:proof:heldout``.
   * - 6
     - The deck hash left out the cell netlist, so old data could pass as current.
     - Held for our first runner. Fixed: the cache key, and the hash kept with each data row,
       take the content of the netlist, the ``.spiceinit`` and every model file the deck loads.
     - ``tests/test_spice.py`` (a rewritten netlist or model file with the same size and time
       changes the hash), and ``ocflop data-check`` in ``.ci/run``, which holds every committed
       row's hash to the build

Third review
------------

The third reading (issues 7 and 8) found that the constraint grids must be refined to 2 ps, that
the data budget did not close at the first runs' cost of a constraint point, and that the CI
sample could not hold the IHP flop once the grids grow. R15 to R17 are rules for parts that are
not built yet.

.. list-table:: Third review
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Case
     - What we ran, and the status
     - Rule, and what covers it
   * - R12
     - The refinement threshold for constraint tables (5 % or 2 ps) was looser than the
       specification's 4 ps for setup and hold.
     - Holds. At IHP ``dfrbp_1`` DR-QR, constrained slew 1.8852 ns and CLK slew 0.26748 ns,
       interpolation gave 436.3 ps and a bisection 423.2 ps, under a 21.2 ps threshold. Fixed:
       ``ocflop midpoints`` grows every D table of both flops until interpolation lies within
       2 ps, up to 9 points an axis, and writes the grids into the kit files
       (``reports/sky130/constraint_midpoints.md``, ``reports/ihp/constraint_midpoints.md``).
       At ``da576fc`` it judged cell centres only, and three sky130 tables met it with 6 to 8
       points an axis. Since R18 it judges every edge midpoint on the grid lines as well; the
       grids of that rule and the tables it leaves out are under R18.
     - The refinement report with every round; ``tests/test_refine.py``; the CI off-grid gate
       (``ocflop offgrid`` in ``.ci/run``, ``tests/test_offgrid.py``), which bisects the worst
       centre, the worst edge midpoint of each axis and a point in the last interval of every
       table afresh and fails past 2 ps. The held-out proof at 4 ps is not built yet (pending row
       ``ocflop:proof:heldout``).
   * - R13
     - A constraint point took 10 to 11 transients, so 900 sky130 and 320 IHP points a corner
       would not fit the sessions.
     - Fixed. ``ocflop bench-search`` against ``6373c8e`` gives the transients and CPU a point
       of both kits (README, Performance). Predictions through the setup + hold window and the
       falling-edge offset, brackets by what the prediction rests on, one reference run a CLK
       slew, a 1 ns rest, an end once the outcome is due and sources changed with ``alter``.
     - The bisection stays at 0.5 ps with the convergence check by count, replayed in Python
       (``tests/test_bisect.py``, ``tests/test_search_spice.py``); ``tests/test_early_end.py``
       shows the early end gives the outcome of a full transient.
   * - R14
     - Whole cells in CI would not fit once the grids grow, and dropping ``dfrbp_1`` would empty
       the IHP constraint gate.
     - Fixed. CI simulates the entries of ``tests/cases/ci_points.toml`` and takes every other
       entry from the committed data. The list holds every delay, slew and capacitance entry of
       both flops and every constraint entry on the kits' own index points. The points that the
       refinement added come from the committed data, and the off-grid gate searches its own
       points afresh.
     - ``tests/test_points.py`` holds the list to its rule and to ``.ci/run``; ``ocflop
       data-check`` holds every fresh row to its committed row.
   * - R15
     - Signed targets broke the comparison without a baseline, and a baseline that scales
       energy by the delay ratio.
     - Holds for the plan. ``a21oi_2`` B1 at 1.5 ns into 0.5 fF gives −35.9 ps (second review,
       case 1), so a logarithm of the target fails. Not built yet.
     - The comparison fits measured ps or fJ, energies get a per-entry ``a·VDD² + b`` fitted on
       signed values, and nothing takes the logarithm of a value that can be negative. Pending
       rows ``ocflop:surrogate:nonpositive_targets`` and ``ocflop:surrogate:comparison``.
   * - R16
     - A 10 % leakage bound cannot be measured at the cold corners with ngspice's default
       ``gmin`` and ``abstol``.
     - Holds for the plan. The kit gives sky130 ``a21oi_2`` about 1 pA at 25 °C and 0.34 pA at
       −40 °C, under the 1 pA default ``abstol``. Not built yet.
     - Leakage decks set ``gmin`` and ``abstol`` to 1e-15, a second run at a tenfold lower
       ``gmin`` moves each state by less than 2 %, and a non-positive average is an error.
       Pending row ``ocflop:power:leakage_states``.
   * - R17
     - The physics baseline cannot carry temperature, and sky130 setup misses at the cold,
       sagging corner.
     - Holds for the plan, from the study the review quotes (178.0 ps measured against 184.9 ps
       predicted at ``eclipse_brownout``). We have run none of it here. Not built yet.
     - Setup that is positive at every training corner gets its own alpha-power fit, selection
       scores only folds whose left-out corner lies inside the hull of the rest, and the
       comparison of the three models stays in the report. Pending rows
       ``ocflop:surrogate:baseline``, ``ocflop:surrogate:residual`` and
       ``ocflop:proof:heldout``.

Fourth review
-------------

The fourth reading (issue 17) found with a testbench written apart from the project's code that
the sky130 D tables miss between their points where neither the refinement nor the off-grid gate
looked. R19 was built with issue 18 and R22 with issue 26. R20, R21 and R23 belong to the
surrogate and the budgets, and each stands on ``signoff/pending`` until its part is built.

.. list-table:: Fourth review
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Case
     - What we ran, and the status
     - Rule, and what covers it
   * - R18
     - Judging only cell centres misses saddles, which bend opposite ways along the two axes.
     - At ``f342348`` the refinement had every centre of the three sky130 tables in the Liberty
       within 2 ps, but the review's testbench found 36 of 131 midpoints of D intervals on CLK
       grid lines beyond it (hold, D falling, −3.10 ps at CLK 0.01 and D 1.25 ns). We did not
       run that testbench; its figures are the review's. Fixed. ``ocflop midpoints`` now
       bisects every centre and the midpoint of every interval on every grid line of both axes,
       an edge midpoint that misses splits its own interval, and a centre that misses while its
       edges pass splits the axis whose edges lie further off. Run again at ``d06b882``
       (``reports/sky130/constraint_midpoints.md``): hold, D rising, 8 x 9 (worst centre +1.25,
       worst edge midpoint −2.0 ps) and hold, D falling, 8 x 8 (−1.375 and −2.0 ps) meet the bound.
       Setup, D rising (edge midpoint +2.25 ps) and setup, D falling (centre +2.125 ps) miss at
       9 x 9 and are left out and listed on ``signoff/pending``, as are the four IHP tables until
       the next issue places points from line scans.
     - ``tests/test_refine.py``: a saddle a·x² − b·y² on unequal axes whose centres all pass and
       whose edge midpoints miss by 3 ps is refined, and so is the mirror bowl whose edges pass
       and whose centres miss; the axis a centre or an edge midpoint asks for, in either order.
       ``tests/test_offgrid.py``: the gate bisects the worst centre, the worst edge midpoint of
       each axis and the last-interval point, a midpoint just past 2 ps on either axis fails, and
       the worst midpoint of each axis is picked in either order. The CI gate (``ocflop offgrid``
       in ``.ci/run``). Planted faults ``refine_centres_only``,
       ``centre_split_on_the_nearer_axis`` and ``offgrid_midpoints_left_unjudged``.
   * - R19
     - Midpoint splits cannot meet 2 ps on IHP within 9 points an axis, and a per-axis placement
       does not bound centres.
     - The review's figures: midpoint splits at 9 x 9 left 2.1 to 3.4 ps, and its 1.5 ps per-axis
       placement of the IHP hold table (11 x 9) still put 6 centres past 2 ps. Fixed.
       ``ocflop midpoints`` now scans each D table at 0.1 ps along three lines an axis and places
       the grid from the scans in two dimensions, adding errors of one sign over the two slews,
       before it judges every centre and edge midpoint. Run at ``6e1d438`` on both flops
       (``reports/<kit>/constraint_midpoints.md``): every table met 2 ps in its first round, with
       no point moved or added. IHP setup 11 x 11 and 10 x 12, hold 13 x 13 and 11 x 13, worst
       centres −1.75 to +1.875 ps and worst edge midpoints −1.75 to +1.5 ps; sky130 9 x 9, 8 x 8,
       11 x 8 and 8 x 11. Placed per slew alone, the IHP hold table, D rising, takes 11 x 11 and
       leaves a cell 2.40 ps off on its scans. All eight tables are in the Liberty.
     - Scans at 0.1 ps on three lines an axis; the grid chosen in two dimensions within 1.5 ps
       with same-sign errors summed and the kit's points kept; a miss first moves a point, then
       adds the scanned slew where the scans bend most; at most 13 points an axis after the moves.
       ``tests/test_placement.py``: a line with a known optimum, a line just past 1.5 ps, the IHP
       hold scans (per axis a cell 2.40 ps off, in two dimensions none past 1.5 ps), and a scan
       with a missing, garbled or out-of-order entry, which fails. ``tests/test_refine.py``: a
       move before an add, kit points that never move, a point that moves only once, and the most
       points counted after the moves. ``tests/test_sta_paths.py``: OpenSTA times a two-flop path
       with its setup and hold checks on each kit's Liberty. Planted faults
       ``placement_bound_per_axis``, ``move_takes_a_kit_point``, ``scan_missing_value_accepted``
       and ``added_at_the_midpoint``. Issue 26 added tests for 21 changes to the placement, the
       judging rounds and the transient count that the fast suite had let through (a bend below
       interpolation, the order of misses, a move's bound, a centre's edges on either grid line,
       an edge exactly at the bound, an infinite scan value, a scan starting below the kit, the
       rank by entries and by combined error, ties, neighbouring moves and the report's
       columns), and ten more planted faults: ``largest_error_slew_signed``,
       ``worst_miss_by_signed_difference``, ``move_within_the_judged_bound``,
       ``centre_blind_to_its_lower_edge``, ``edge_at_the_bound_holds_its_centre``,
       ``scan_infinite_value_accepted``, ``scan_start_unchecked``,
       ``placement_fewest_points_first``, ``placement_combined_error_ignored`` and
       ``transients_without_references``.
   * - R20
     - The held-out off-grid error budget did not close.
     - The review's figures: 2 ps at the nominal corner stretches to about 2.6 ps at
       ``eclipse_brownout``, which with 0.5 ps of lattice leaves the surrogate 0.9 ps, while the
       feasibility study measured 2.44 ps (IHP setup) and 6.9 ps (sky130 setup) at held-out grid
       points. We have run no corner but the nominal one. Not built yet.
     - At a held-out corner, interpolation error plus surrogate error plus the 0.5 ps lattice
       must stay within 4 ps. The frozen grids are judged at the slowest training corner as well
       as at the nominal one, the surrogate's constraint target is 1.5 ps on interior folds before
       any held-out run, and a table that misses at a held-out corner is left out there and
       listed. Pending rows ``ocflop:surrogate:slow_corner_grids``,
       ``ocflop:surrogate:constraint_target`` and ``ocflop:proof:heldout``.
   * - R21
     - The budgets undercounted points and left out the new work.
     - The review's count: sky130 has 34 constraint searches across its three flops, about
       1,700 points at 50 a table, and the scans, judging rounds and held-out bisections had no
       budget row. This issue measured its own part: the scans and judging rounds of both flops
       in transients (``reports/<kit>/constraint_midpoints.md``, Cost) and a whole nominal
       corner against ``f342348`` (``reports/<kit>/corner_cost.md``).
     - Budgets are recounted from measured rates and per-table counts, with rows for scans,
       judging rounds and held-out points. The scan and enable flops and the held-out points are
       not measured yet. Pending row ``ocflop:surrogate:budget``.
   * - R22
     - CI could not re-search every kit point of every flop within 60 minutes once the scan and
       enable flops land.
     - The review's estimate: 430 kit points and 128 to 160 gate bisections, about 65 minutes
       of CI on 2 cores. Fixed in issue 26. The kit's points of a flop's D tables now run in a
       fixed partition of decks, and CI runs only the two sample decks: every kit point of setup,
       D rising, and the four corners of each other table (sky130 21 of 36 kit points, IHP 28 of
       64). The rest of the kit's points are searched after the sample in a whole build, each
       predicted from it, and CI takes them from the committed data. CI's time of each step on a
       clean clone, before and after, is in the README.
     - CI re-searches the four corner entries of every constraint table and every kit entry of
       one table a flop, and the gate's four points a table, in decks of about equal length; the
       committed rest is held by its deck hash and value. ``tests/test_char.py`` holds that the
       CI list runs the sample decks of a whole build byte for byte, and ``tests/test_points.py``
       that the list names the table the build searches whole.
   * - R23
     - A held-out result chose the training data.
     - Holds for the plan as it was written. No training or held-out corner has been run. Not
       built yet.
     - Two interior training corners run the whole frozen grid, and whether the regression
       fills the added points is decided there with those points left out of the fit, before any
       held-out run. Pending row ``ocflop:surrogate:whole_grid_training``.

Fifth review
------------

The fifth reading (issue 27) came from three studies at ``b5925dc``: a testbench written apart
from the project's code, the off-grid gate's 16 points a kit searched again at a 1 ps step, and
a reading of both written libraries against the kits' own. It gave the plan a time-step rule, a
definition of pin capacitance and a side-state rule for the scan and enable flops. R24, R25 and
R27 were built with issue 27. R26 and R28 belong to the scan flop and stand on
``signoff/pending`` until it is built.

.. list-table:: Fifth review
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Case
     - What we ran, and the status
     - Rule, and what covers it
   * - R24
     - A time-step check on search results can never pass, because the results sit on the 0.5 ps
       lattice and only move by whole steps of it.
     - Every search now reports its tcQ crossing, interpolated between the simulated ends of its
       final bracket. ``ocflop time-step`` ran the four corner entries of every D table and the
       gate's 16 points of each kit at 4.9991 ps and at a fifth of it. The crossings moved by up
       to 0.364 ps on sky130 and 0.722 ps on IHP (hold, D rising, at the slowest CLK edge), so
       both kits' searches were halved to 2.4996 ps, where they moved by at most 0.095 and
       0.165 ps. The CLK→Q delays and slews kept 1.9993 ps (worst 0.042 and 0.105 ps).
     - A deck kind keeps its step while a fifth of it moves every crossing by at most 0.25 ps
       (delays and slews 0.5 % or 0.25 ps), at most two halvings. ``reports/<kit>/time_step.md``
       and the kit files' ``[steps]``. ``tests/test_bisect.py`` tests the crossing on given
       bracket ends, outside the bracket, with a missing end and with the ends in both orders;
       ``tests/test_search_spice.py`` holds a crossing to a second search bisected to 1/64 ps;
       ``tests/test_timestep.py`` tests the limits just past each bound.
   * - R25
     - The budgets costed IHP at a step that the new rule might reject.
     - The rule rejected 4.9991 ps on both kits. ``ocflop bench-search`` ran a whole nominal
       corner at 4.9991 and at 2.4996 ps side by side (``reports/<kit>/step_cost.md``): a
       constraint point takes the same transients and 1.83 (sky130) and 1.89 (IHP) times the
       CPU time.
     - Budgets are recounted from the measured cost ratio. Pending row
       ``ocflop:surrogate:budget`` keeps the rows that have not been measured.
   * - R26
     - A constraint table that mixes side states entry by entry puts a step into the table.
     - Not built. The scan flop is issue 29.
     - States within 0.5 ps at every kit point use one named state everywhere, otherwise a
       ``when`` split. Pending row ``ocflop:arcs:sky130_fd_sc_hd__sdfxtp_1/side_states``.
   * - R27
     - Two named capacitance states did not exist, and a definition chosen per corner could jump.
     - Each input edge is measured in its named state, checked on the outputs, and the choice of
       figure is frozen per pin and edge in the kit file. In every edge of both flops the charge
       over the input's own ramp is nearer the kit inverter's delay than the whole-swing charge,
       and it lies within a factor of 1.21 (sky130 CLK falling) and 1.09 (IHP) of the whole
       swing, so signoff's ``differs`` is not needed. Neither figure reproduces the inverter's
       delay within 2 % on 4 of 6 sky130 edges (up to 3.9 %) and on every IHP edge (up to 9.3 %).
     - ``reports/<kit>/capacitance.md``. ``tests/test_capacitance.py`` tests a case just past the
       2 % match, both figures in both orders, a missing charge measure and a state that cannot be
       set, and a spice test measures a plain 2 fF capacitor within 0.19 %. The misses stand on
       ``signoff/pending`` as ``ocflop:capacitance:CELL/PIN`` with their measured errors.
   * - R28
     - The time-step check needed gate points that new cells do not have yet.
     - Not built. The scan flop is issue 29.
     - Kit corner entries first, gate points again once the scan flop's judging report exists.
       Pending row ``ocflop:char:sky130_fd_sc_hd__sdfxtp_1/time_step``.

Sixth review
------------

The sixth reading (issue 28) came from a second testbench written at review, with its own decks
and a 1 ps largest step, which drew 25 points a table from the CLK→Q delay and slew tables of
both flops at ``b5925dc``. One reviewer then worked cases through the plan with the rule below.
R29, R30, R31 (at the nominal corner) and R33 (delay and slew) were built with issue 28. R32 and
the power part of R33 belong to the power issue, and the slow-corner part of R31 to the
surrogate, and each stands on ``signoff/pending`` until its part is built.

.. list-table:: Sixth review
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Case
     - What we ran, and the status
     - Rule, and what covers it
   * - R29
     - The rule that refines delay, slew and power grids was planned but not built, and IHP
       ``dfrbp_1`` CLK→Q ``rise_transition`` lay up to 2.83 ps (6.1 %) under ngspice between
       the loads 1 and 23.4 fF.
     - ``ocflop delay-grids`` judged the CLK→Q grids of both flops at ``314d2d4``. In the first
       round IHP ``rise_transition`` missed at 13 of 120 points, worst +2.49 ps (+4.25 %), and
       two added loads (6.6 and 12.2 fF) and two CLK slews made a 9 × 9 grid whose worst point
       is +0.60 ps. sky130 ``cell_fall`` missed at two centres (−1.57 %), and one CLK slew
       (1.0754 ns) made an 8 × 7 grid, worst −10.17 ps (−1.32 %). 201 and 294 transients.
     - Every centre and edge midpoint of every delay and slew table is simulated and judged to
       1.5 % or 0.6 ps, a miss adds its interval's midpoint, at most 13 points an axis.
       ``reports/<kit>/delay_midpoints.md`` and the kit files' ``[delay_grids]``.
       ``tests/test_delaygrid.py`` tests a bend along load, the centre rule on both axes, misses
       just past each limit, a sign change, the 13-point cap, a garbled point and interpolation
       off the grid; ``tests/test_hand_delay.py`` runs a hand-written deck at one judged point a
       kit (within 0.06 ps). The planted fault ``delay_judged_in_log_load`` is caught.
   * - R30
     - Leaving one table out breaks its arc.
     - A delay grid that still misses makes ``char`` write none of the arc's rows, so the writer
       leaves the whole timing group out, and ``char`` names the arc with its worst points. No
       grid misses today.
     - ``tests/test_liberty.py`` writes a Liberty of each kit with the CLK→Q group left out.
       OpenSTA reads it with no warning, and our reader finds the constraint groups whole and no
       trace of the arc.
   * - R31
     - 2 % or 1 ps left the surrogate too little of the held-out bound at a slow corner.
     - The allowance is 1.5 % or 0.6 ps, judged at the nominal corner. Judging at the slowest
       training corner waits for ``ocflop sample``.
     - ``ocflop:surrogate:slow_corner_grids`` on ``signoff/pending``.
   * - R32
     - ``dfrbp_1`` energy would be counted twice by OpenSTA, once in Q's group and once in Q_N's.
     - Not built. Power is issue 20.
     - ``ocflop:power:internal_power`` on ``signoff/pending`` names the split.
   * - R33
     - A CI gate that simulated delay and slew between points repeated signoff's own work.
     - ``ocflop arcs-gate`` reads signoff's ``arcs`` items (``table_ps``, ``ngspice_ps``) and
       holds them to 1.5 % or 0.6 ps. signoff loads Q_N with Q's load, 2.0 % faster on IHP at
       51.9 fF, so for a two-output cell the gate simulates each item's point with our own deck.
       signoff's arcs transients take a largest step near 150 ps, and its sky130 CLK->Q fall slew
       lies 0.74 ps above the table and a hand-written deck at a grid point (123.44, 123.45 ps at
       1 ps and 0.2 ps steps), more than the smallest slew allowance, so every slew item is
       simulated with our deck as well. On the CI build of ``290b163`` signoff's figure would
       have failed the table between points by -1.80 ps against 1.57 ps; against the converged
       104.03 ps it is -1.33 ps against 1.56 ps. The power points of the gate wait for the power
       tables.
     - ``tests/test_arcgate.py`` tests limits just past each bound, the slowest side state in
       both orders, a missing item, field or report, garbled fields and text, and both
       stand-ins, each passing where signoff's figure would miss and missing where it would
       pass; a spice test simulates a grid point of each kit with the stand-in. Pending rows
       ``ocflop:arcs:sg13g2_dfrbp_1/CLK-Q/both_outputs_loaded`` (tool),
       ``ocflop:arcs:CLK-Q/slew_coarse_step`` (tool) and
       ``ocflop:power:internal_power``.
   * - R34
     - The CI sample build had no room for the new judging.
     - CI prints each step's time. The judging runs outside CI, which builds the frozen grids'
       delay entries afresh and reads the gate from signoff. A fresh clone of ``5367968`` passed
       CI in 1280 s on 2 cores, the arcs gate taking 21 s of it.
     - ``ocflop:surrogate:budget`` keeps the budget rows that are not measured.
