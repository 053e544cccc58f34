Made by `ocflop bench-search --kit sky130 --against f342348 --jobs 2 --folder build/bs-grid --report build/bs-grid.md` at commit 89fb526 on 2026-12-21.

| tree | constraint points | search decks | search transients | transients a point | CPU s a point | bench sweep transients | whole run CPU s |
|---|---|---|---|---|---|---|---|
| f342348 | 154 | 15 | 1295 | 8.41 | 3.82 | 174 | 878 |
| 89fb526 | 136 | 14 | 1119 | 8.23 | 3.82 | 174 | 827 |

Constraint entries against the data committed at f342348, in ps:

| table | largest move | at index_1, index_2 |
|---|---|---|
| hold_rising fall_constraint | +0.000 | 0.01, 0.01 |
| hold_rising rise_constraint | +0.000 | 0.01, 0.01 |

Every entry lies within 0.5 ps of f342348.
