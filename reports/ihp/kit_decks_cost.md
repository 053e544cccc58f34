Made by `ocflop bench-search --kit ihp-sg13g2 --against b5925dc --jobs 2 --folder build/bs26-ihp --report /tmp/runs/corner_cost_ihp.md` at commit b6031ba on 2026-12-21.

| tree | constraint points | search decks | search transients | transients a point | CPU s a point | bench sweep transients | whole run CPU s |
|---|---|---|---|---|---|---|---|
| b5925dc | 553 | 52 | 4844 | 8.76 | 4.30 | 174 | 2586 |
| b6031ba | 553 | 59 | 4919 | 8.90 | 3.65 | 174 | 2203 |

Constraint entries against the data committed at b5925dc, in ps:

| table | largest move | at index_1, index_2 |
|---|---|---|
| hold_rising fall_constraint | +0.000 | 0.0186, 0.0186 |
| hold_rising rise_constraint | +0.000 | 0.0186, 0.0186 |
| setup_rising fall_constraint | +0.000 | 0.0186, 0.0186 |
| setup_rising rise_constraint | +0.000 | 0.0186, 0.0186 |

Every entry lies within 0.5 ps of b5925dc.
