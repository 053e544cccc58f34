Made by `ocflop bench-search --kit sky130 --against f342348 --jobs 4 --folder build/bs18-sky130 --report reports/sky130/corner_cost.md` at commit 9dfca2d on 2026-12-21.

| tree | constraint points | search decks | search transients | transients a point | CPU s a point | bench sweep transients | whole run CPU s |
|---|---|---|---|---|---|---|---|
| f342348 | 154 | 15 | 1295 | 8.41 | 4.28 | 174 | 1000 |
| 9dfca2d | 321 | 31 | 2610 | 8.13 | 4.01 | 174 | 1618 |

Constraint entries against the data committed at f342348, in ps:

| table | largest move | at index_1, index_2 |
|---|---|---|
| hold_rising fall_constraint | +0.000 | 0.01, 0.01 |
| hold_rising rise_constraint | +0.000 | 0.01, 0.01 |
| setup_rising rise_constraint | +0.000 | 0.01, 0.01 |

Every entry lies within 0.5 ps of f342348.
