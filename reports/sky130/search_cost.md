Made by `ocflop bench-search --kit sky130 --against 6373c8e --jobs 2 --folder build/bs-sky130 --report reports/sky130/search_cost.md` at commit 39a5958 on 2026-12-21.

| tree | constraint points | search decks | transients a point | CPU s a point | bench sweep transients | whole char CPU s |
|---|---|---|---|---|---|---|
| 6373c8e | 36 | 4 | 10.89 | 8.24 | 174 | 535 |
| 39a5958 | 36 | 1 | 8.31 | 2.96 | 174 | 366 |

Constraint entries against the data committed at 6373c8e, in ps:

| table | largest move | at index_1, index_2 |
|---|---|---|
| hold_rising fall_constraint | -0.250 | 0.5, 0.5 |
| hold_rising rise_constraint | +0.500 | 0.5, 0.5 |
| setup_rising fall_constraint | +0.375 | 1.5, 0.5 |
| setup_rising rise_constraint | +0.375 | 1.5, 0.5 |

Entries that moved by 0.5 ps or more, bisected again to 0.1 ps with this tree's rest of 1 ns before the test and with the rest that the decks of 6373c8e gave them. Each shift column bounds how far the boundary of that run lies from the committed search's.

| table | index_1, index_2 | committed | this tree | fine | shift between | earlier rest | fine | shift between |
|---|---|---|---|---|---|---|---|---|
| hold_rising rise_constraint | 0.5, 0.5 | -75.451 | -74.951 | -75.420 | -0.069 and +0.531 | 2.41 ns | -75.420 | -0.069 and +0.531 |
