# ocflop_vtscale

ocflop characterises flip-flops and gates of two open PDKs, sky130 (`sky130_fd_sc_hd`) and IHP
(`sg13g2_stdcell`), with ngspice and writes Liberty that OpenSTA and Yosys read. It is built for a
space electronics team whose rails sag and whose boards swing between eclipse cold and full sun.
The kits ship Liberty at a handful of corners, and those are not the corners the team needs.

Flops are measured with the method of the flip-flop timing paper. One sweep of the data-to-clock
time gives `tcQ` and `tDQ`, and from them setup, hold, `tccq` and `tpcq` by both the paper's
criterion and the 10 % push-out criterion. Every constraint is a bisection with a declared pass
side. Every table and pin capacitance in a written Liberty comes from our own ngspice runs, and
the few values that do not are these.

| in the written Liberty | where it comes from |
|---|---|
| index values of every table | the kit's own table of the same arc, with the points that the kit file adds to setup and hold tables (see Constraint grids) and to CLK→Q delay and slew tables (see Delay and slew grids) |
| `area` | the cell's `SIZE` in the kit's LEF, width times height |
| `max_transition` of an input pin | the largest slew index of the library's timing tables |
| `max_capacitance` of an output pin | the largest load index of the pin's delay tables, the least of them where the tables differ |
| the header (units, thresholds, `default_max_transition` and the other defaults, templates) | the kit's Liberty header, written back with the corner's `nom_voltage`, `nom_temperature`, operating conditions and voltage map, and a template named for its size for every refined table |
| pins, directions, `function`, `ff` and `pg_pin` groups | the kit's Liberty cell group |

The work lands in three releases.

| release | what it gives | commands |
|---|---|---|
| 1 flop bench | Liberty at a kit's nominal corner and its proof against the kit's own tables | `ocflop char`, `ocflop bench`, `ocflop proof kit` |
| 2 surrogate | Liberty at any supply and temperature of the service region from 12 simulated corners a kit, with the named corners `eclipse_cold`, `sunlit_hot` and `brownout` | `ocflop sample`, `ocflop train`, `ocflop predict`, `ocflop proof heldout`, `ocflop proof paths` |
| 3 inversion map | for every arc, the VDD where d(delay)/dT changes sign | `ocflop inversion` |

Release 1 is under way. What is not built yet is listed in `signoff/pending`.

## Getting started

On a fresh machine with the tools below, two commands cover it:

```sh
make demo    # creates the venv, installs, runs the IHP flop bench at typ_1p20V_25C into build/
make test    # creates the venv, installs, runs python -m pytest -q
```

The demo prints the flop bench table of `sg13g2_dfrbp_1` (tccq, tpcq, setup and hold by both
criteria) and writes the whole report with its plot to `build/demo/ihp/flopbench.md`. The
committed reports under `reports/` change only through `make bench`. The test command is
`python -m pytest -q` from the venv, which runs the unit tests and the tests marked `spice`.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| OpenSTA (`sta`) | reading our Liberty (`sta/read_check.tcl`) |
| Yosys | mapping `tests/cases/small_design.v` onto our flops |
| Magic | the C-only extraction of the sky130 cells, run through `signoff extract` |
| signoff | judging what we build (`signoff run signoff/sky130.toml`, `signoff run signoff/ihp.toml`) |

The kits are read from `$PDK_ROOT` (sky130A and ihp-sg13g2). Only a `SIGNOFF PASS` verdict is
signed off. `SIGNOFF OPEN` means every failure stands on `signoff/pending` with its reason, and CI
accepts it while the work is incomplete.

## Make targets

| target | what it does |
|---|---|
| `venv` | creates `.venv` and installs the package with its test extras |
| `demo` | runs the IHP flop bench into `build/demo/` and prints its table |
| `extract` | extracts the sky130 cells into `build/extracted/` with `signoff extract` |
| `char` | characterises both kits at their nominal corners into `build/liberty/` and `build/data/` |
| `bench` | runs the flop bench of both kits into `reports/` |
| `liberty` | copies `build/liberty/*/*.lib` into `liberty/` for committing |
| `signoff` | runs both signoff configurations |
| `clean` | removes `build/` |

The `ocflop` command itself has `char`, `bench`, `midpoints`, `judge`, `offgrid`,
`delay-grids`, `arcs-gate`, `time-step`, `capacitance`, `capacitance-match`, `data-check` and
`bench-search`. `delay-grids --write-kit` judges the CLK→Q delay and slew grids and writes them
into the kit file, and `arcs-gate` holds a built Liberty to signoff's simulations of its delay and
slew tables (see Delay and slew grids). `midpoints --write-kit`
places the constraint grids from line scans, judges them and writes them into the kit file.
`judge` judges the frozen grids again on a build's data, and `offgrid` checks a built Liberty's
constraint tables between their grid points (see Constraint grids). `time-step` judges the decks'
time step (see Time step), and `capacitance` and `capacitance-match` measure pin capacitance and
match it to a driver's delay (see Pin capacitance). `char --points LIST --committed DATA` simulates only the entries of a list and
takes every other entry from committed data, which is how CI builds. `bench-search` measures the
constraint searches against an earlier commit (see Performance).

`JOBS` sets the number of parallel ngspice processes (default 2), and `SKY130_CELLS` and
`IHP_CELLS` the cells that `char` covers. For example, `make char JOBS=4` characterises on four
cores. Ctrl-C ends the running ngspice processes at once. Finished decks stay in
`build/cache`, so a rerun resumes where the run stopped.

## Constraint searches

Every setup and hold entry is a bisection to 0.5 ps inside an ngspice deck, and Python runs
each step log through the search rules again before it takes the result
(`ocflop/measure/bisect.py`). The kit's own points of a flop's four D tables run in a fixed set
of decks. Two sample decks come first. One holds every kit point of setup, D rising (`DR-QR`),
and the other the four corner points of each of the other three tables. A sample deck runs its
tables entry by entry over the grid, so that each entry is predicted from what the deck has
already found.

| table | sample deck | predicted from |
|---|---|---|
| setup, D rising (`DR-QR`) | whole | its own finished neighbours |
| hold, D rising (`DR-QF`) | corners | its own finished corners |
| setup, D falling (`DF-QF`) | corners | its own finished corners |
| hold, D falling (`DF-QR`) | corners | the setup + hold window of D falling at the finished corners, less this entry's setup |

The first entry of each table comes from the flop bench's coarse sweep. After that, one finished
neighbour is carried over, two in a row give a straight line and three around a corner give a
plane. The window changes far less across a table than setup or hold do, which is why `DF-QR`
costs less than the others at the table's edges. The bracket is the prediction plus and minus a
half width that follows what the prediction rests on.

The rest of the kit's points (5 a table on sky130, 12 on IHP) are searched after the sample, in
decks of up to ten, each bracketed around a prediction from the sample. Hold, D rising, takes
the bilinear surface through the corners of its setup + hold window, less the setup that
`DR-QR` found there, and setup, D falling, does the same with its offset from `DR-QR`. Hold, D
falling, goes through its window with setup, D falling, as predicted. Worked out with
`char.sample_prediction` on the data committed at `840b6ca`, these predictions lie a median of
4 to 27 ps from the searched values, where the bilinear surface through a table's own corners
lies 40 to 66 ps off. The points that the frozen structure
adds come last, bracketed by bilinear
interpolation of the table's kit points, in decks of up to ten. Every group of decks is split
into decks of about equal length, and the longest start first.

| prediction | half width |
|---|---|
| first entry, from the bench sweep | 4 ps |
| one neighbour | 16 ps, or 4 ps through the window |
| two in a row | 8 ps |
| plane through three | 2 ps |
| handed in for a single point (the rest of the kit's points, added points, bench search, off-grid gate) | 8 ps |
| from the scans (refined points) | 2 ps |

Each half width is a power of two times the resolution, so a bracket that straddles needs
exactly log2(2h / 0.5 ps) halvings. The widths were chosen by replaying the search rules on the
tables committed at `6373c8e`. They set the cost, not the result, because every bracket that
misses widens by doubling, at most six times, as before.

A prediction that comes from outside the deck (the bench sweep, or an interpolation handed in)
is rounded to a multiple of 0.5 ps. Every half width is 0.5 ps times a power of two, and later
predictions in a deck are sums and differences of finished entries, so every step of every
search lies on the same 0.5 ps lattice. A search then ends on the lattice cell that holds the
boundary, whatever it was predicted from, and two runs that bracket the same point differently
give the same value. `tests/test_bisect.py` shows this for every half width and both pass sides.
The refinement, `char` and the off-grid gate rely on it (see Constraint grids).

Every transient has the same shape. The flop is reset, stores its first value on a fast clock
edge at 0.5 ns, and D takes its level for the test at 1.24 ns. The test edge comes 1 ns later, or
later still when D's ramp has to start earlier, so D and the stored state always rest 1 ns before
anything moves. The transient ends 0.3 ns after the later of the clock threshold plus the
push-out limit and the end of D's ramp, when the outcome is decided. `tests/test_early_end.py`
runs a setup and two hold searches once so and once with 3 ns more, and gets the same steps. The
sources change with `alter` between transients, so no `reset` parses the netlist and the models
again, which matters most for the large sky130 model set. One reference run for each CLK slew
captures 1 and then 0 and gives `tccq` of both Q edges to every entry with that slew.

Note that the rest before the test edge moves the result. The flops' stacked transistors leave
internal nodes that leak, so the state keeps changing for nanoseconds after the storing edges.
In `reports/ihp/search_cost.md`, the hold boundaries of `dfrbp_1` at slow edges come out 0.05
to 0.38 ps lower for every nanosecond of extra rest, between a rest of 1 ns and one of 2.5 to
5.8 ns.
The decks before this design rested between 1.6 and 6 ns, depending on the prediction and on
D's ramp. The rest is now 1 ns at every entry and corner.

### Time step

The largest time step of a transient moves the result, and a search result sits on the 0.5 ps
lattice, so it shows a move only when it crosses a lattice line. Each search therefore also
reports its tcQ crossing: the time where tcQ meets its pass limit (1.10 × `tccq`), interpolated
linearly between the two simulated ends of the final bracket. Both ends must have captured, the
pass end at or below the limit and the fail end above it, or the search fails. The data file
keeps the crossing beside each setup and hold value (column `crossing`, in ns, not written to
Liberty), and `ocflop data-check` holds it to 0.1 ps of the committed one. In
`tests/test_search_spice.py` the crossing of a 0.5 ps bracket lies 0.001 ps from a second search
of the same IHP point bisected to 1/64 ps.

`ocflop time-step --kit KIT --lib LIB --report-in REPORT` runs the four corner entries of every
D table of the Liberty and the off-grid gate's points of the judging report at the kit's search
step and at a fifth of it, and the corners of the CLK→Q delay and slew tables at the delay step
and a fifth. Each search brackets the written value by 8 ps at both steps. A step is kept while
every crossing moves by at most 0.25 ps, and every delay and slew by at most 0.5 % or 0.25 ps.
The kit file's `[steps]` table holds the kept steps, and every search and delay deck of the kit
runs at them.

The figures are those of `reports/<kit>/time_step.md`, which ran both steps at `d2ea795` on the
Liberty and judging reports built at the kept step.

| kit | step | constraint corners, worst / median (ps) | gate points, worst / median (ps) | result |
|---|---|---|---|---|
| sky130 | 4.9991 ps | +0.364 / 0.168 | +0.231 / 0.042 | fails |
| sky130 | 2.4996 ps | +0.090 / 0.042 | +0.095 / 0.015 | kept |
| IHP | 4.9991 ps | +0.722 / 0.075 | +0.462 / 0.093 | fails |
| IHP | 2.4996 ps | +0.165 / 0.018 | +0.127 / 0.021 | kept |

The CLK→Q delays and slews keep 1.9993 ps on both kits (worst −0.042 ps on sky130 and −0.105 ps
on IHP, both a `rise_transition` at the largest CLK slew and least load). At 4.9991 ps the IHP
hold crossings, D rising, came out up to 0.72 ps early, so a finer step moves them later, as the
review's 1 ps runs had found on IHP. One halving was enough on both kits. The searches took the
same transients at both steps (247 on sky130 and 248 on IHP), so the halving costs CPU time a
transient only (see Performance). The flop bench's sweeps stay at 4.9991 ps, because they only
seed the searches' brackets and draw the bench's curves, and every setup and hold value written
to Liberty comes from a search.

## Constraint grids

The kits' setup and hold tables have 3 or 4 slews an axis, and bilinear interpolation between
them missed a fresh bisection by up to 12.2 ps (sky130) and 16.9 ps (IHP), mostly at small
slews. The specification bounds setup and hold at 4 ps, and a slow corner stretches the same
shape by about 1.3, so every D table is refined at the nominal corner until interpolation lies
within 2 ps of a fresh bisection everywhere between its points.

Near a bilinear cell a smooth table behaves like a·x² + b·y² + c·x·y. Interpolation is exact for
the c·x·y part, so its error is a·x(h−x) + b·y(k−y). Where a and b share a sign, the worst point
is the cell centre. Where they differ, as in the sky130 hold tables, the centre's two terms cancel
and the worst point is the midpoint of an edge, on a grid line. So a round judges both.

Midpoint splits could not do this on IHP within 9 points an axis, and line scans showed why: the
tables bend smoothly, fastest below 0.5 ns, and need their points where they bend. So
`ocflop midpoints --kit KIT --write-kit` first scans each D table at 0.1 ps along three lines of
each slew, at the other slew's first, middle and last kit point. A line holds about 25 slews,
16 of them from the first kit point to 0.5 ns and the kit's own points among them. One deck
holds a line of the setup and the hold table of one D edge, and each search starts from bilinear
interpolation of the kit's points.

The grid is then placed from the scans in two dimensions, with both ends and the kit's points
kept. On a scanned line, an interval's error is how far linear interpolation between its ends
lies above and below the scans inside it, the worst of the three lines. A cell's error is the
error of its interval of one slew plus that of its interval of the other where the two have the
same sign, because at the centre of a cell that bends the same way along both slews the two
terms add. The placement keeps the smallest grid, by entries and then by points, whose every
cell lies within 1.5 ps of the scans. That leaves 0.5 ps of the 2 ps to the search lattice. It
shares the 1.5 ps out between the two slews in steps of 0.05 ps, separately for errors above and
below, and places each slew by dynamic programming over the scanned slews.

Every round then bisects every cell centre and the midpoint of every interval on every grid line
of both axes, and compares each with interpolation of the grid, as STA reads it. A point more
than 2 ps off mends an interval, the worst first. An edge midpoint mends its own interval. A
centre whose four edge midpoints pass mends its interval of the slew whose two edge midpoints lie
further off on average, or of the other slew when that one cannot. A centre with an edge that
misses waits for that edge. An interval is mended first by moving one of its two points to a
scanned slew inside it, chosen so that the two intervals that point then bounds lie least off on
the scans, and only when they stay within 1.5 ps. Kit points never move, and a point moves only
once. Otherwise the interval gains the scanned slew where the scans lie furthest from
interpolation (its midpoint when no scanned slew lies inside), while its axis holds fewer than
13 points, counted after the moves. The next round judges the new grid, every search bracketed
±2 ps around a prediction from the scans: the kit interpolation corrected along each slew by
what the scans found there. A table that still misses is left out of the written Liberty and
stands on `signoff/pending` by name with its worst centre and worst edge midpoint.
The placement's report, with the scans, the placement and every round, was committed as
`reports/<kit>/constraint_midpoints.md` at `8b95f50` (sky130) and `9e12960` (IHP), and lives on in
the history since the grids were judged again at the kept time step (below).

The grids are the first part of each kit's frozen structure. `--write-kit` writes them at the
end of the kit file, below a line that marks the generated part, as `[[structure.constraint]]`
entries keyed by the variable names, with the command and commit that made them. `ocflop char`
searches the kit's own points first (see Constraint searches), and then the added points in
decks of up to ten, each bracketed by bilinear interpolation of the kit's points. A refined table gets a template
named for its size in the kit's own style (`vio_8_7_1` on sky130, after the kit's `vio_3_3_1`),
which the writer adds to the header after the kit's last table template. `tests/test_kit.py`
holds the committed data to the frozen grids, and `char` holds every table it writes to the index
set of the frozen structure, so a table with a missing entry or a missing slew is refused. In `tests/test_liberty.py`, OpenSTA reports the setup and hold checks of such a
table between its points, which only match when each slew is read on the axis its template
names.

The placed grids (run at `6e1d438`, and written again from those cached runs at `8b95f50` and
`9e12960` with the per-slew placement added, all at the 4.9991 ps step) are below, as points of the CLK slew by points of the D slew for sky130
and of the D slew by the CLK slew for IHP (each kit's own order). The worst cell centre and the
worst edge midpoint are those of the last round, bisected at 0.5 ps.

| kit | table | kit points | placed points | rounds | worst centre (ps) | worst edge midpoint (ps) | in the Liberty |
|---|---|---|---|---|---|---|---|
| sky130 | setup, D rising | 3 x 3 | 9 x 9 | 1 | −1.125 | −1.5 | yes |
| sky130 | hold, D rising | 3 x 3 | 8 x 8 | 1 | +0.875 | +1.75 | yes |
| sky130 | setup, D falling | 3 x 3 | 11 x 8 | 1 | −1.5 | −1.5 | yes |
| sky130 | hold, D falling | 3 x 3 | 8 x 11 | 1 | −1.875 | −2.0 | yes |
| IHP | setup, D rising | 4 x 4 | 11 x 11 | 1 | +1.625 | −1.75 | yes |
| IHP | hold, D rising | 4 x 4 | 13 x 13 | 1 | +1.875 | −1.25 | yes |
| IHP | setup, D falling | 4 x 4 | 10 x 12 | 1 | −1.75 | −1.75 | yes |
| IHP | hold, D falling | 4 x 4 | 11 x 13 | 1 | +1.625 | +1.5 | yes |

Every placed grid met 2 ps in its first round, so no point was moved or added, and every D table
of both flops is in the Liberty. Placed per slew alone, each slew within 1.5 ps on its own, the
sky130 D falling tables and the IHP hold tables would leave a cell 2.37 to 2.55 ps off on the
scans, because the two slews bend the same way there. The two-dimensional placement gives those
tables the 11 x 8, 8 x 11, 13 x 13 and 11 x 13 grids above instead. The IHP D falling setup
table holds the scanned slew 1.2528 ns next to the kit point 1.263 ns, an interval of 0.01 ns,
because the scan slews above 0.5 ns are spaced evenly whatever the kit points are.

When the searches' step went from 4.9991 to 2.4996 ps (see Time step), both kits' data were
built again and `ocflop judge --kit KIT --data DATA --write-kit` judged the frozen grids on it:
every cell centre and grid-line midpoint, searched at the new step, against interpolation of the
new entries. On sky130 all four grids passed as they stood. On IHP one cell centre of hold, D
rising, lay +2.1 ps off, and that table already holds 13 points on each axis. The judge was run
again with that table scanned first (`--scan DR-QF`), and the refinement's rule moved its CLK
slew 0.11488 ns to the scanned slew 0.14697 ns, so that both intervals it bounds lie within
0.5 ps of the scans. The second round passed, and `char` built the IHP data again on the mended
grid. `reports/<kit>/constraint_midpoints.md` now holds these judging runs, and the kit files'
structure names them. The IHP run is the one that moved the slew, at `bc499c3` with the code
that `d2ea795` commits uncommitted beside it. The sky130 run was made again from the cache at
`c10e4f9` and gave the same report.

| kit | table | grid | rounds | worst centre (ps) | worst edge midpoint (ps) |
|---|---|---|---|---|---|
| sky130 | setup, D rising | 9 x 9 | 1 | −1.125 | +1.5 |
| sky130 | hold, D rising | 8 x 8 | 1 | +0.875 | +1.75 |
| sky130 | setup, D falling | 11 x 8 | 1 | +1.375 | −1.75 |
| sky130 | hold, D falling | 8 x 11 | 1 | −1.75 | −1.75 |
| IHP | setup, D rising | 11 x 11 | 1 | +1.125 | −1.75 |
| IHP | hold, D rising | 13 x 13, one CLK slew moved | 2 | +1.875 | +1.5 |
| IHP | setup, D falling | 10 x 12 | 1 | −1.75 | −1.75 |
| IHP | hold, D falling | 11 x 13 | 1 | +1.625 | −1.5 |

Because every search ends on the 0.5 ps lattice (see Constraint searches), the refinement,
`char` and the off-grid gate find the same value at the same point, so the differences in the
report are the ones that the written Liberty has.

The off-grid gate (`ocflop offgrid --kit KIT --lib LIB --report REPORT`) runs in CI on the built
Liberty of each kit. For every constraint table it bisects four points afresh: from the
committed report, the worst cell centre and the worst edge midpoint of each axis, and the point
two thirds along the last interval of both axes. It fails when bilinear interpolation of the
Liberty lies more than 2 ps from any of them, and it takes no waiver. It also fails when the
report does not match the Liberty's grids or values, and when either file is missing or garbled.

## Delay and slew grids

The four CLK→Q tables of a flop (`cell_rise`, `cell_fall`, `rise_transition`,
`fall_transition`) share one grid, and one transient at a (slew, load) point gives all four
entries. Every arc of a cell with two outputs is measured with the other output unloaded. This
matters on IHP `dfrbp_1`, where Q_N's inverter shares its input with Q's: 1 fF on Q_N makes
CLK→Q about 2 ps faster, and 51.9 fF makes CLK→Q fall 5.8 ps (2.0 %) faster.

The kits' 7 × 7 grids are judged between their points by `ocflop delay-grids`. Each round
simulates every cell centre and the midpoint of every interval on every grid line at the nominal
corner and compares it with bilinear interpolation in the index values, which is what OpenSTA
reads there. A point misses when it lies more than 1.5 % or 0.6 ps off, whichever is larger. That
is what the held-out bound of 5 % or 2 ps leaves once the surrogate takes its share and a slow
corner stretches the tables by about 1.3. An edge midpoint that misses adds the midpoint of its
interval. A centre that misses while its four edge midpoints pass adds the midpoint of its
interval of the axis whose edge midpoints lie further off. The next round judges the new grid,
and an axis holds at most 13 points. A table that still misses takes its whole timing group out
of the written Liberty, because OpenSTA reads a group without one of its tables as a zero slew,
and the arc is listed with its worst point. The judged grids are frozen in the kit files'
`[delay_grids]` tables with the worst centre and worst edge midpoint of each table, and
`reports/<kit>/delay_midpoints.md` keeps every judged point of every round.

The grids were judged at `314d2d4` and written into the kit files at `3539e1b`. Worst points are
the interpolated value less ngspice, ranked by their share of the allowance.

| kit | grid | points added | worst centre | worst edge midpoint | transients |
|---|---|---|---|---|---|
| sky130 `dfrtp_4` | 8 × 7 | CLK slew 1.0754 ns | `cell_fall` −10.17 ps (−1.32 %) | `fall_transition` −1.32 ps (−1.27 %) | 201 in 2 rounds |
| IHP `dfrbp_1` | 9 × 9 | CLK slews 0.9519 and 1.8852 ns, loads 6.6 and 12.2 fF | `rise_transition` +0.59 ps (+2.11 %) | `rise_transition` +0.60 ps (+2.12 %) | 294 in 3 rounds |

Before judging, IHP `rise_transition` lay up to 2.49 ps (4.25 %) above ngspice in the first load
interval (1 to 23.4 fF), which two added loads mend. On sky130 two centres of `cell_fall` in the
interval 0.65 to 1.5 ns of CLK slew missed by up to 1.57 %. A judged point of each kit is
simulated again by a deck written out in plain SPICE apart from our templates
(`tests/cases/hand_delay/`, run by `tests/test_hand_delay.py`): all four figures agree
within 0.06 ps, and a load moved to Q_N or a swapped edge lies far outside the test's 0.3 ps.

In CI, `ocflop arcs-gate` holds the built tables to the same allowance. It reads the `arcs`
items of signoff's `report.json`, where signoff simulates each delay and slew table at one grid
point and one point between points, and fails on a missing item or field. Two kinds of item are
simulated again at their point with our own deck, which prints signoff's figure beside ours. The
first is every item of a cell with two outputs, because signoff loads every output with the same
capacitance and our tables leave Q_N unloaded. The second is every slew, because signoff's arcs
transients take a largest step near 150 ps. At the sky130 grid point 23.05 ps, 53.35 fF its
CLK→Q fall slew is 124.18 ps, where the table (our deck at a 2 ps step) gives 123.44 ps and the
hand-written deck 123.45 ps at both a 1 ps and a 0.2 ps step. At the point between,
87.8 ps and 34.98 fF, it gives 104.50 ps against 104.03 ps from the hand-written deck at both
steps and 104.02 ps from ours, so the table's 102.70 ps is −1.33 ps (−1.28 %) from a converged
simulation and passes its 1.56 ps allowance, where signoff's figure would make it −1.80 ps and a
miss. An offset of 0.74 ps is larger than the smallest slew allowance, 0.60 ps at the table's
40.33 ps. Delays keep signoff's figure: there its offset is 0.5 ps at the same points, under a
tenth of the smallest delay allowance of `dfrtp_4` (5.56 ps at 370.35 ps). Both stand-ins are
listed on `signoff/pending` with their reasons. signoff's and our deck's figures come from
`signoff run` and `ocflop arcs-gate` on the CI build of `290b163`. The hand-written figures come
from `tests/cases/hand_delay/sky130_dfrtp_4.sp` run by ngspice with its point and its `tran`
step edited by `sed`; `tests/test_hand_delay.py` runs only the committed point at 1 ps.

## Pin capacitance

A driving cell's delay depends on the charge that the pin draws during the driver's own edge, so
each edge of each input is measured in a named state: CLK rising with D ≠ Q, so that the edge
captures, and CLK falling after it; RESET_B falling with Q = 1, so that Q is cleared, and rising
with CLK = 0 and D = 1; D rising and falling with CLK low and again with CLK high. The deck sets
each state with the other pins and checks it on Q (and Q_N) before it takes a value, and a state
that cannot be set is an error that names it. The pin is driven by a straight ramp at the kit
slew nearest 100 ps, and two figures are taken, each as charge over the swing: the edge figure
over the ramp itself, and the whole-swing figure from just before the edge until the cell has
settled. Each edge writes the larger figure of its states.

The kit's `inv_1` then drives the pin in each state, and copies of it drive plain capacitors, so
`ocflop capacitance --kit KIT --write-kit` finds which figure reproduces the inverter's 50 %
delay. The nearer one is written, and the choice is frozen per pin and edge in the kit file's
`[capacitance]` table, which `char` reads. `ocflop capacitance-match --kit KIT --pin PIN` runs the
match for one pin and fails on a miss. The figures of `reports/<kit>/capacitance.md`, each named
by its run, are below in fF.

| kit | pin | edge | edge figure | whole swing | written | kit's own | inverter delay, written figure against the pin |
|---|---|---|---|---|---|---|---|
| sky130 | CLK | rise | 1.922 | 2.071 | 1.922 | 1.87 | +2.84 % |
| sky130 | CLK | fall | 1.706 | 2.071 | 1.706 | 1.718 | +3.13 % |
| sky130 | RESET_B | fall | 3.760 | 3.913 | 3.760 | 3.484 | +1.29 % |
| sky130 | RESET_B | rise | 3.770 | 3.788 | 3.770 | 3.638 | +0.43 % |
| sky130 | D | rise | 2.146 | 2.152 | 2.146 | 2.006 | +3.86 % |
| sky130 | D | fall | 2.014 | 2.152 | 2.014 | 1.949 | +3.91 % |
| IHP | CLK | rise | 3.578 | 3.748 | 3.578 | 2.97 | +9.30 % |
| IHP | CLK | fall | 3.434 | 3.749 | 3.434 | 2.536 | +8.12 % |
| IHP | RESET_B | fall | 4.333 | 4.612 | 4.333 | 5.075 | +4.79 % |
| IHP | RESET_B | rise | 4.194 | 4.487 | 4.194 | 5.215 | +6.13 % |
| IHP | D | rise | 1.669 | 1.720 | 1.669 | 1.417 | +8.27 % |
| IHP | D | fall | 1.672 | 1.720 | 1.672 | 1.682 | +6.66 % |

The edge figure is the nearer one on every edge, and the rise and fall figures of a pin now
differ by up to 13 % (sky130 CLK). Both figures lie above what the inverter sees, though, and only
the two sky130 RESET_B edges come within 2 %. The misses stand on `signoff/pending` by pin with
their errors. Every written figure lies within a factor of 1.25 of the whole-swing charge (the
farthest is sky130 CLK falling, 0.824 of it), so signoff's own capacitance check (charge over the
swing, within a factor of 1.35) compares them as they are and no `differs` is declared. The
named-state and inverter decks keep the 1.9993 ps step: at a fifth of it no figure moved by more
than 0.11 % and no delay by more than 0.02 ps.

## Performance

`ocflop bench-search --kit KIT --against 6373c8e --jobs 2` runs `ocflop char` of the kit's flop
from an empty cache, first at `6373c8e` and then at the current commit, one after the other on
the same cores. Both trees are unpacked from their commits. ngspice runs behind a wrapper that
logs the CPU time of every deck. A constraint point is charged with its share of the search
decks, their model loads and reference runs included. The flop bench sweep that seeds the first
bracket of each table is the same at both commits and is counted apart. The figures below are
from `reports/sky130/search_cost.md` and `reports/ihp/search_cost.md`, both run at commit
`39a5958` at the same time, sky130 under `taskset -c 4,5` and IHP under `taskset -c 6,7`.

| kit | cell | commit | constraint points | search decks | transients a point | CPU s a point | whole `char` CPU s |
|---|---|---|---|---|---|---|---|
| sky130 | `sky130_fd_sc_hd__dfrtp_4` | `6373c8e` | 36 | 4 | 10.89 | 8.24 | 535 |
| sky130 | `sky130_fd_sc_hd__dfrtp_4` | `39a5958` | 36 | 1 | 8.31 | 2.96 | 366 |
| IHP | `sg13g2_dfrbp_1` | `6373c8e` | 64 | 4 | 10.31 | 15.81 | 1375 |
| IHP | `sg13g2_dfrbp_1` | `39a5958` | 64 | 1 | 8.41 | 6.89 | 925 |

Against `6373c8e`, a sky130 point takes 0.76 times the transients and 0.36 times the CPU, and an
IHP point 0.82 times the transients and 0.44 times the CPU. The targets were 8.5 transients a
point and half the CPU. An earlier run of the same search code (commit `50b4547`) gave 0.36 and
0.49, so the IHP ratio moves by about a tenth with the load on the machine. An IHP transient
gains less than a sky130 one because its PSP models cost more per time point and less to load.

The largest move of each constraint table against the data committed at `6373c8e` is below, in
ps (positive is a larger value now).

| kit | setup, D rising | setup, D falling | hold, D rising | hold, D falling |
|---|---|---|---|---|
| sky130 | +0.375 | +0.375 | +0.500 | −0.250 |
| IHP | +0.188 | +0.375 | +0.937 | +1.250 |

A search that ends on a 0.5 ps bracket can land anywhere in that bracket, so the same boundary
may come out up to 0.5 ps apart. The benchmark bisects every entry that moved by 0.5 ps or more
again to 0.1 ps, once with the 1 ns rest and once with the rest that the decks of `6373c8e` gave
it. The one sky130 entry (hold, D rising, at 0.5 and 0.5 ns) is 0.500 ps apart in the data's six
digits, and the fine bisection puts its boundary between −0.07 and +0.53 ps of the committed
search's, so it has not moved beyond the resolution. The twelve IHP entries are all hold entries
at slow edges, which the earlier decks had rested 2.5 to 5.8 ns. With the 1 ns rest their
boundaries lie +0.5 to +1.5 ps from the committed ones. With the earlier rest, eleven of them
land within the resolution of the committed value, so the rest before the test explains their
move (see Constraint searches). The twelfth (hold, D rising, at 2.5074 and 0.0186 ns) is still
0.13 to 0.73 ps lower than the committed search. Its reference differs as well. In the step log
of `6373c8e` there, tcQ rises only 0.115 ps per ps near the limit, so the boundary moves about
ten times as far as `tccq` does (1.1 / 0.115), and the shared reference run gives `tccq` of the
falling edge 0.085 ps above that deck's own reference (160.244 against 160.159 ps).

### A whole nominal corner on the placed grids

`ocflop bench-search --kit KIT --against f342348 --jobs 4` ran `ocflop char` of each kit's flop on
the grids of `f342348` and on the grids placed from line scans, one after the other, while other
runs used the other four cores (`reports/sky130/corner_cost.md` at `9dfca2d` and
`reports/ihp/corner_cost.md` at `a6c5f8a`).

| kit | commit | constraint points | search decks | transients a point | CPU s a point | whole run CPU s |
|---|---|---|---|---|---|---|
| sky130 | `f342348` | 154 | 15 | 8.41 | 4.28 | 1000 |
| sky130 | `9dfca2d` | 321 | 31 | 8.13 | 4.01 | 1618 |
| IHP | `f342348` | 0 | 0 | none | none | 227 |
| IHP | `a6c5f8a` | 553 | 52 | 8.76 | 7.53 | 4626 |

On sky130 a point takes 0.97 times the transients and 0.94 times the CPU, and the corner holds
2.1 times the points, because all four tables are in and the D falling ones grew to 11 x 8 and
8 x 11. The whole corner takes 1.62 times the CPU. Every kit point of the three tables that
`f342348` held came out the same, to the data's six digits. The IHP corner at `f342348` held no D table, so it ran only
the delay and capacitance decks. With the four tables back, the whole corner takes 20.4 times
that CPU, almost all of it in the 553 constraint points.

### The refinement, placed from line scans

`ocflop bench-search --kit sky130 --against 67e60c8 --refine --jobs 4` ran `ocflop midpoints` of
`dfrtp_4` with the midpoint rule of `67e60c8` and with the placement from line scans
(`a6c5f8a`), one after the other on cores 2 to 7 while other runs used the rest
(`reports/sky130/refine_cost.md`). Both start from the kit's 3 x 3 grids and an empty cache. The
scan decks count as searches.

| rule | searches | search decks | transients | CPU s a search | whole run CPU s |
|---|---|---|---|---|---|
| midpoint splits, at most 9 points an axis (`67e60c8`) | 1128 | 118 | 8690 | 3.09 | 3596 |
| placed from line scans, at most 13 (`a6c5f8a`) | 1684 | 125 | 11921 | 2.90 | 4992 |

The placement takes 1.49 times the searches, 1.37 times the transients and 1.40 times the CPU of
the searches, and gets all four tables within 2 ps, where the midpoint rule left two out. Each
refinement report has its own cost table by stage. On sky130 the scans are 540 searches and 5658
transients, and the one judging round 1108 searches and 5962 transients. On IHP the scans are
588 searches and 5988 transients, and the one round 1964 searches and 11744 transients. A scan
search at 0.1 ps takes 10.2 to 10.5 transients, and a judging search bracketed ±2 ps around the
scans' prediction about 5.4 on sky130 and 6.0 on IHP. The IHP refinement was not benchmarked
against the midpoint rule.

### The kit's points in a fixed partition of decks

`ocflop bench-search --kit KIT --against b5925dc --jobs 2` ran `ocflop char` of each kit's flop
with the kit's points in one deck (`b5925dc`) and in the sample and rest decks (`b6031ba`), one
after the other from an empty cache, sky130 under `taskset -c 4,5` and IHP under
`taskset -c 6,7`, while other runs used the other cores. The reports were written to a scratch folder
and copied to `reports/sky130/kit_decks_cost.md` and `reports/ihp/kit_decks_cost.md`. The split
by deck kind below is read from the same runs' CPU logs, grouped by deck name.

| kit | commit | kit points: decks | transients | CPU s | added points: transients | CPU s | constraint points: transients a point |
|---|---|---|---|---|---|---|---|
| sky130 | `b5925dc` | 1 | 301 | 58 | 2309 | 520 | 8.13 |
| sky130 | `b6031ba` | 5 | 332 | 83 | 2310 | 581 | 8.23 |
| IHP | `b5925dc` | 1 | 536 | 257 | 4308 | 2123 | 8.76 |
| IHP | `b6031ba` | 8 | 608 | 269 | 4311 | 1748 | 8.90 |

The kit's points take 1.10 (sky130) and 1.13 (IHP) times the transients, because the corner
deck predicts hold, D rising, and setup, D falling, from their own corners and the rest of the
points start from a wider bracket than a plane through three neighbours. Over the whole corner
that is 1.01 and 1.02 times the transients a constraint point. The CPU ratios a point (1.15 and
0.85) say little here: the added points took the same transients at both commits and still
took 1.12 and 0.82 times the CPU, so the load on the machine moved between the two runs by more
than the change. Every constraint entry came out as committed at `b5925dc`,
to the data's six digits.

The refinement reads the kit's points from the same decks. `ocflop midpoints --kit sky130
--jobs 7`, run at `e10d146` with only the report's wording changed beside it and its report
written to a scratch folder, took the kit's points from the cache of the whole build and gave the
committed `reports/sky130/constraint_midpoints.md` line for line, but for that wording and its
cost table (the kit's points at 332 transients against 301, round 1 at 5964 against 5962). The
IHP refinement was not run again.

### Searches at the kept time step

`ocflop bench-search --kit KIT --against ce7e73b --jobs 2` ran `ocflop char` of each kit's flop
with the searches at 4.9991 ps (`ce7e73b`) and at 2.4996 ps (`bc499c3`), one after the other from
an empty cache, sky130 under `taskset -c 6,7` and then IHP on the same two cores, while other
runs used the other six. The reports were written to a scratch folder and copied to
`reports/<kit>/step_cost.md`.

| kit | commit | constraint points | search transients | transients a point | CPU s a point | whole run CPU s |
|---|---|---|---|---|---|---|
| sky130 | `ce7e73b` | 321 | 2642 | 8.23 | 1.79 | 702 |
| sky130 | `bc499c3` | 321 | 2642 | 8.23 | 3.27 | 1203 |
| IHP | `ce7e73b` | 553 | 4919 | 8.90 | 4.01 | 2415 |
| IHP | `bc499c3` | 553 | 4909 | 8.88 | 7.57 | 4396 |

The searches take the same transients at both steps, and each transient takes more CPU time. A
sky130 point costs 1.83 times as much, and an IHP point 1.89 times. A first sky130 pair, run the
same way while the other cores were busier, gave 1.69. Every budget that counts constraint points
takes this ratio. The `bc499c3` run of IHP holds the grids from before the judging moved one CLK
slew of hold, D rising, so both trees search the same 553 points. Against the data committed at
`ce7e73b`, 27 sky130 entries and 94 IHP entries moved by 0.5 ps or more, the most by 1.0 ps (IHP
hold, D rising, at the D slew 2.0055 ns and the CLK slew 0.0186 ns). Bisected again to 0.1 ps at
the new step, their boundaries lie −0.73 to +0.81 ps (sky130) and −0.66 to +1.19 ps (IHP) from
the committed searches, which is the step's own move plus the lattice.

## Repository

Generated files that we commit are kept apart from the code.

| path | contents |
|---|---|
| `liberty/<kit>/<corner>.lib` | Liberty, one file a corner (`liberty/sky130/tt_025C_1v80.lib`) |
| `data/<kit>/<corner>.csv.gz` | every measured table entry of a corner, with the deck hash of each row |
| `reports/<kit>/` | short reports and small plots, each naming the run that made it |
| `signoff/` | the configurations, the locked limits and the pending list |
| `build/` | everything else a run writes, never committed |

`ocflop data-check` holds every committed data row to the row that CI has just built. The
deck hash must be the same, and the value must agree within the search resolution (0.5 ps) for
times and within 0.1 % for pin capacitances, so a changed unit factor in the Python or an
edited value in the committed file fails even when the deck is unchanged.

CI simulates the entries listed in `tests/cases/ci_points.toml` afresh and takes every other
entry from the committed data. The list names, by the kit's own index values, every CLK->Q delay
and slew entry and every pin capacitance of each characterised flop. For the D tables it names
the table that the build searches whole (setup, D rising), so CI runs the two sample decks of
Constraint searches as a whole build does. That is every kit point of that table and the four
corner points of each other table, 21 of the 36 kit points on sky130 and 28 of the 64 on IHP.
`tests/test_points.py` holds the list to this rule, and `tests/test_char.py` holds that the
decks CI runs are the whole build's, byte for byte, so each fresh row carries its committed
row's deck hash. Rows that CI does not build again are trusted from the commit that made them.
These are the rest of the kit's points and the points that the refinement added, which `char`
searches in decks of their own after the sample. Note that a listed entry runs in the same deck
as in a whole build only when the list holds all of that deck's entries (a CLK slew with all its
loads, a sample deck whole). Otherwise its deck and deck hash differ from the committed row's,
and `ocflop data-check` reports the row.

CI (`.ci/run`) builds the listed entries at the nominal corners, runs the off-grid gate on both
built Liberty files, maps the test design with them, times a two-flop path with its setup and
hold checks on them, runs both signoff configurations whole and prints the pending list. It must
finish within 60 minutes on 2 cores, and it prints the time of each step at the end. Fresh
clones of `ce7e73b` (searches at 4.9991 ps) and `eb84a2b` (at 2.4996 ps) ran side by side, each
under two cores of its own (`taskset -c 0,1` and `taskset -c 2,3`) with a bare environment
(`env -i`, an empty HOME and only PATH kept), while a third clone used two more cores. Both
passed.

| step | `ce7e73b` (s) | `eb84a2b` (s) |
|---|---|---|
| install and tests | 281 | 343 |
| build sky130 | 104 | 122 |
| build IHP | 170 | 220 |
| data check, both kits | 2 | 2 |
| off-grid gate sky130 | 21 | 34 |
| off-grid gate IHP | 36 | 66 |
| mapping and paths | 2 | 2 |
| signoff sky130 | 88 | 115 |
| signoff IHP | 148 | 229 |
| in all | 852 | 1133 |

CI takes 1.33 times as long. The builds and the gate search at the halved step, and signoff
plants 23 faults on sky130 and 19 on IHP, against 19 and 15, and catches every one. The tests ran
717 and 815 cases, the new ones with the capacitance and crossing spice tests among them. The
gate's worst points were −2.00 ps (sky130) and +1.88 ps (IHP) at `ce7e73b`, and +1.75 and
+1.88 ps at `eb84a2b`. Both signoff runs ended `SIGNOFF OPEN`, with only the Liberty rows of the
cells not built yet and of the surrogate's corners open. Clones of `2815e2a` and `799b2e9`, which
only merge like code paths of this work, passed in 1134 s and 1330 s (the second beside another
CI run), and the commit after `799b2e9` changes the README only.

With the judged delay grids (sky130 CLK→Q 8 × 7, IHP 9 × 9) and the arcs gate, a fresh clone of
`5367968` passed in 1280 s under `taskset -c 2,3`, for its first 17 minutes beside another CI run
on cores 0 and 1: install and tests 399 s, builds 129 s and 290 s, data checks 4 s, off-grid gate
40 s and 68 s, mapping and paths 2 s, signoff 118 s and 209 s, arcs gate 15 s (sky130) and 6 s
(IHP). The commit after `5367968` changes the README only.
`.ci/run` takes `PDK_ROOT` from `/opt/pdk` when the caller sets none.
