Made by `ocflop bench-search --kit sky130 --against b5925dc --jobs 2 --folder build/bs26-sky130 --report /tmp/runs/corner_cost_sky130.md` at commit b6031ba on 2026-12-21.

| tree | constraint points | search decks | search transients | transients a point | CPU s a point | bench sweep transients | whole run CPU s |
|---|---|---|---|---|---|---|---|
| b5925dc | 321 | 31 | 2610 | 8.13 | 1.80 | 174 | 721 |
| b6031ba | 321 | 35 | 2642 | 8.23 | 2.07 | 174 | 810 |

Constraint entries against the data committed at b5925dc, in ps:

| table | largest move | at index_1, index_2 |
|---|---|---|
| hold_rising fall_constraint | +0.000 | 0.01, 0.01 |
| hold_rising rise_constraint | +0.000 | 0.01, 0.01 |
| setup_rising fall_constraint | +0.000 | 0.01, 0.01 |
| setup_rising rise_constraint | +0.000 | 0.01, 0.01 |

Every entry lies within 0.5 ps of b5925dc.
