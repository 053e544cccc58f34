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
| index values of every table | the kit's own table of the same arc |
| `area` | the cell's `SIZE` in the kit's LEF, width times height |
| `max_transition` of an input pin | the largest slew index of the library's timing tables |
| `max_capacitance` of an output pin | the largest load index of the pin's delay tables, the least of them where the tables differ |
| the header (units, thresholds, `default_max_transition` and the other defaults, templates) | the kit's Liberty header, written back with the corner's `nom_voltage`, `nom_temperature`, operating conditions and voltage map |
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

The `ocflop` command itself has `char`, `bench`, `midpoints` and `data-check`. `midpoints`
bisects at the centre of every cell of a committed constraint table and compares with bilinear
interpolation, which is how `reports/<kit>/constraint_midpoints.md` were made.

`JOBS` sets the number of parallel ngspice processes (default 2), and `SKY130_CELLS` and
`IHP_CELLS` the cells that `char` covers. For example, `make char JOBS=4` characterises on four
cores.

## Performance

Each corner below was run afresh (empty cache) on two cores, with `taskset -c 0,1` for sky130
and `taskset -c 2,3` for IHP at the same time, at commit `2245091`. The flop bench sweep that
seeds the constraint brackets is part of every `char` run and is counted in it.

| kit | cell | corner | decks, one model load each | transients | constraint points | transients a point | wall time on 2 cores | CPU time |
|---|---|---|---|---|---|---|---|---|
| sky130 | `sky130_fd_sc_hd__dfrtp_4` | `tt_025C_1v80` | 16 | 618 | 36 | 11.0 | 294 s | 559 s |
| IHP | `sg13g2_dfrbp_1` | `typ_1p20V_25C` | 16 | 886 | 64 | 10.3 | 853 s | 1640 s |

The commands were `ocflop --build build/time-sky130 char --kit sky130 --jobs 2` and
`ocflop --build build/time-ihp char --kit ihp-sg13g2 --jobs 2`. A constraint point is the
reference run for tccq plus its bisection steps. An earlier run of the same IHP decks took 693 s,
so the load on the machine moves these times by about a fifth.

Against the budgets of the plan (R5 in `doc/design_review.rst`) these runs are over. A point
takes 10 to 11 transients where 7 were planned, because neighbouring entries of the kits' coarse
constraint grids lie 40 to 300 ps apart and the bracket, centred on the plane through the finished
neighbours, still has to widen once or twice. A sky130 transient costs about 0.7 s, near the
planned 0.8 s, but an IHP one about 1.8 s against the planned 0.94 s, because the slowest IHP
edges (2.5 ns) stretch each transient to well over 10 ns. Scaled to the planned point counts, a
sky130 corner's constraints would take about 43 core-minutes (327 points) and an IHP corner's
about 34 (108 points), against 30 and 12 in the budget.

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
edited value in the committed file fails even when the deck is unchanged. Rows that CI does not build again are
trusted from the commit that made them and are listed here. At present CI builds every committed
row again (`dfrtp_4` and `dfrbp_1` at their nominal corners), so none is trusted.

CI (`.ci/run`) rebuilds a fixed sample at the nominal corners, maps the test design with the
built Liberty, runs both signoff configurations whole and prints the pending list. It must finish
within 60 minutes on 2 cores. A fresh clone of commit `2d4e3e6`, run under `taskset -c 0,1`
with a bare environment (`env -i`, an empty HOME and only PATH kept), passed in 1517 s. That was
about 5 minutes of tests, 5 for the sky130 flop and 10 for the IHP flop, and the two signoff runs
with their planted faults (2.5 minutes of them for the two IHP faults that run ngspice tests).
`.ci/run` takes `PDK_ROOT` from `/opt/pdk` when the caller sets none.
