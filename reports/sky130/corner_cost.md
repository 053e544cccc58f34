Made by `ocflop bench-search --kit sky130 --against 4c18313 --jobs 2 --folder build/bs9-sky130 --report build/bs9-sky130.md` at commit 4623987 on 2026-12-21.

| tree | constraint points | search decks | transients a point | CPU s a point | bench sweep transients | whole char CPU s |
|---|---|---|---|---|---|---|
| 4c18313 | 36 | 1 | 8.31 | 3.90 | 174 | 515 |
| 4623987 | 154 | 15 | 8.41 | 3.89 | 174 | 900 |

Constraint entries against the data committed at 4c18313, in ps:

| table | largest move | at index_1, index_2 |
|---|---|---|
| hold_rising fall_constraint | -0.470 | 1.5, 0.01 |
| hold_rising rise_constraint | -0.049 | 0.01, 0.5 |
| setup_rising rise_constraint | +0.303 | 1.5, 0.01 |

Every entry lies within 0.5 ps of 4c18313.
